* dingo-bank reset in the middle of a write, then the other words read back
.param supply = {vdd}
.param period = 20n
.include $ROOT/benches/read_path.spice

* Word 9 is written with the inverse of word 0, and reset_n falls half way through the write's
* high phase. Reset is held for two more cycles with the clock running, then words 0 and 1 are
* read. Word 0 holds 1 in column 0 and 0 in column 1, word 1 the inverse.
.param s2 = {2.25*period} s3 = {3.25*period} s5 = {5.25*period} s6 = {6.25*period}
.param s7 = {7.25*period} reset_fall = {2.75*period}
* reset_n rises in a high phase, so the falling edge after it ends the reset and the next
* rising edge takes the command waiting on the pins.
.param release = {1.75*period} second_release = {4.75*period}
vclk clk_source 0 pulse(0 {supply} {period/2} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+edge} {supply} {reset_fall} {supply} {reset_fall+edge} 0 {second_release} 0 {second_release+edge} {supply})
venable enable_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s3} {supply} {s3+edge} 0 {s5} 0 {s5+edge} {supply} {s7} {supply} {s7+edge} 0)
vwrite write_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s3} {supply} {s3+edge} 0)
vaddress0 address0_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s5} {supply} {s5+edge} 0 {s6} 0 {s6+edge} {supply})
vaddress1 address1_source 0 0
vaddress3 address3_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s5} {supply} {s5+edge} 0)
vdata_in0 data_in0_source 0 0
vdata_in1 data_in1_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply})
vmode mode_source 0 0

.save v(data_out0) v(data_out1)
* A 200 ps step cap, since the bench counts read errors only.
.tran 10p {7.5*period} 0 200p

.meas tran word0_bit0 find v(data_out0) at={6.4*period}
.meas tran word0_bit1 find v(data_out1) at={6.4*period}
.meas tran word1_bit0 find v(data_out0) at={7.4*period}
.meas tran word1_bit1 find v(data_out1) at={7.4*period}
.meas tran errors param='(word0_bit0 < supply/2 ? 1 : 0) + (word0_bit1 > supply/2 ? 1 : 0) + (word1_bit0 > supply/2 ? 1 : 0) + (word1_bit1 < supply/2 ? 1 : 0)'
.end
