* Read access of the extracted column for the real-number model's comparison, fast mode
* One read of word 0 after a reset edge: column 0 reads a 1 over 15 words of 0 and column 1 a 0
* over 15 words of 1. Both hold latches start opposite to the read, so both outputs move.
.param period = 20n
.param mode_level = 0
.include $ROOT/benches/read_path.spice

.param first_edge = 2n
.param release = {first_edge + 0.25*period}
vclk clk_source 0 pulse(0 {supply} {first_edge} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+edge} {supply})
venable enable_source 0 pwl(0 0 {release} 0 {release+edge} {supply})
vwrite write_source 0 0
vaddress0 address0_source 0 0
vaddress1 address1_source 0 0
vaddress3 address3_source 0 0
vdata_in0 data_in0_source 0 0
vdata_in1 data_in1_source 0 0
vmode mode_source 0 {mode_level*supply}

.ic v(xcol0.xlatch.q)=0 v(xcol0.xlatch.qb)={supply} v(xcol1.xlatch.q)={supply} v(xcol1.xlatch.qb)=0

.save v(clk) v(data_out0) v(data_out1)
.tran 10p {first_edge + period + access_window} 0 20p

.meas tran one_rise trig v(clk) val={supply/2} rise=2 targ v(data_out0) val={supply/2} rise=1
.meas tran zero_fall trig v(clk) val={supply/2} rise=2 targ v(data_out1) val={supply/2} fall=1
.end
