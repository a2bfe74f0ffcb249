* Read sequence of the access and rbl benches, one command a cycle after one cycle of reset
* read 0, read 1, write 2 with the inverse of its word, read 2, read 1
* data_in differs from the last written word at every read, so a data_q that loaded on reads
* would swing the write bitlines beside the floating rbl (second review S4).
.param s2 = {1.25*period} s3 = {2.25*period} s4 = {3.25*period} s5 = {4.25*period}
.param s6 = {5.25*period} s7 = {6.25*period}
* The first rising edge loads mode in reset. reset_n rises in that high phase, so the falling edge
* after it ends the reset and the next rising edge takes the first command.
.param release = {0.75*period}
vclk clk_source 0 pulse(0 {supply} {period/2} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+edge} {supply})
venable enable_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s7} {supply} {s7+edge} 0)
vwrite write_source 0 pwl(0 0 {s4} 0 {s4+edge} {supply} {s5} {supply} {s5+edge} 0)
vaddress0 address0_source 0 pwl(0 0 {s3} 0 {s3+edge} {supply} {s4} {supply} {s4+edge} 0 {s6} 0 {s6+edge} {supply})
vaddress1 address1_source 0 pwl(0 0 {s4} 0 {s4+edge} {supply} {s6} {supply} {s6+edge} 0)
vaddress3 address3_source 0 0
vdata_in0 data_in0_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply})
vdata_in1 data_in1_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s4} {supply} {s4+edge} 0 {s5} 0 {s5+edge} {supply})
vmode mode_source 0 {mode_level*supply}
