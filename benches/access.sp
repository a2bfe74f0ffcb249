* dingo-bank read access, clock at the macro pin to data_out, fast mode at 50 MHz
.param supply = {vdd}
.param period = 20n
.param mode_level = 0
.include $ROOT/benches/read_path.spice
.include $ROOT/benches/read_sequence.spice

.save v(clk) v(data_out0) v(data_out1)
* A 100 ps step cap. Against a 5 ps cap the access came out 19 ps longer with 100 ps, 10 ps with
* 50 ps and 17 ps with 20 ps (ss, -40 C, 9 uA, extracted column), and 100 ps takes a third of the
* CPU time of 20 ps.
.tran 10p {6.5*period} 0 100p

* Word 1 follows word 0 (column 1 reads a 1 right after a 0), word 2 is read after its write,
* and word 1 again after that write. A wrong bit leaves its measure without a crossing, which
* fails the run.
.meas tran one_fall_a trig v(clk) val={supply/2} rise=3 targ v(data_out0) val={supply/2} td={2.5*period} fall=1
.meas tran two_rise_a trig v(clk) val={supply/2} rise=3 targ v(data_out1) val={supply/2} td={2.5*period} rise=1
.meas tran one_rise_b trig v(clk) val={supply/2} rise=5 targ v(data_out0) val={supply/2} td={4.5*period} rise=1
.meas tran two_fall_b trig v(clk) val={supply/2} rise=5 targ v(data_out1) val={supply/2} td={4.5*period} fall=1
.meas tran one_fall_c trig v(clk) val={supply/2} rise=6 targ v(data_out0) val={supply/2} td={5.5*period} fall=1
.meas tran two_rise_c trig v(clk) val={supply/2} rise=6 targ v(data_out1) val={supply/2} td={5.5*period} rise=1
.meas tran access_ns param='1e9 * max(max(max(one_fall_a, two_rise_a), max(one_rise_b, two_fall_b)), max(one_fall_c, two_rise_c))'
.end
