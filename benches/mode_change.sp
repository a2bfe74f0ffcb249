* dingo-bank first read after a change to low-voltage mode without reset
.param supply = {vdd_lv}
.param period = 100n
.include $ROOT/benches/read_path.spice

* Reset and a read in fast mode, an idle cycle in which mode goes to 1, then word 1 is read twice.
* The supply stays at vdd_lv throughout, where a 0 read with the fast tap is closest to failing.
.param s2 = {2.25*period} s3 = {3.25*period} s4 = {4.25*period} s6 = {6.25*period}
.param mode_change = {3.75*period}
* reset_n rises in the high phase before the first command
.param release = {1.75*period}
vclk clk_source 0 pulse(0 {supply} {period/2} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+edge} {supply})
venable enable_source 0 pwl(0 0 {s2} 0 {s2+edge} {supply} {s3} {supply} {s3+edge} 0 {s4} 0 {s4+edge} {supply} {s6} {supply} {s6+edge} 0)
vwrite write_source 0 0
vaddress0 address0_source 0 pwl(0 0 {s4} 0 {s4+edge} {supply})
vaddress1 address1_source 0 0
vaddress3 address3_source 0 0
vdata_in0 data_in0_source 0 0
vdata_in1 data_in1_source 0 0
vmode mode_source 0 pwl(0 0 {mode_change} 0 {mode_change+edge} {supply})

.save v(clk) v(sense_enable) v(data_out0) v(data_out1)
.tran 10p {6.5*period} 0 50p

* The first read after the change must fire sense_enable from tap 2, as the read after it does.
* Word 1 holds 0 in column 0 and 1 in column 1.
.meas tran first_sense trig v(clk) val={supply/2} rise=5 targ v(sense_enable) val={supply/2} td={4.5*period} rise=1
.meas tran later_sense trig v(clk) val={supply/2} rise=6 targ v(sense_enable) val={supply/2} td={5.5*period} rise=1
.meas tran zero_level find v(data_out0) at={5.4*period}
.meas tran one_level find v(data_out1) at={5.4*period}
.meas tran tap_error_ns param='1e9 * abs(first_sense - later_sense)'
.meas tran errors param='(zero_level > supply/2 ? 1 : 0) + (one_level < supply/2 ? 1 : 0)'
.end
