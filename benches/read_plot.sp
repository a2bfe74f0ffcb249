* dingo-bank read waveforms for the datasheet, fast mode at 50 MHz
* The stimulus and timing are those of the access bench. This deck adds the inner nodes and
* writes every saved waveform to read_plot.dat in its run folder for dingo/datasheet_plots.py.
.param supply = {vdd}
.param period = 20n
.param mode_level = 0
.include $ROOT/benches/read_path.spice
.include $ROOT/benches/read_sequence.spice

.save v(vdd) v(clk) v(rwl0) v(rwl1) v(rwl2) v(rbl0) v(rbl1) v(vref) v(sense_enable)
+ v(data_out0) v(data_out1)
.tran 10p {6.5*period} 0 20p

* The reads of words 1, 2 and 1 of the access bench, clock at the pin to data_out. The
* measures sit in the control block so that each is printed once.
.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_level find v(vdd) at=1n
let half = supply_level / 2
meas tran one_fall_a trig v(clk) val=$&half rise=3 targ v(data_out0) val=$&half td=50n fall=1
meas tran two_rise_a trig v(clk) val=$&half rise=3 targ v(data_out1) val=$&half td=50n rise=1
meas tran one_rise_b trig v(clk) val=$&half rise=5 targ v(data_out0) val=$&half td=90n rise=1
meas tran two_fall_b trig v(clk) val=$&half rise=5 targ v(data_out1) val=$&half td=90n fall=1
meas tran one_fall_c trig v(clk) val=$&half rise=6 targ v(data_out0) val=$&half td=110n fall=1
meas tran two_rise_c trig v(clk) val=$&half rise=6 targ v(data_out1) val=$&half td=110n rise=1
wrdata read_plot.dat v(clk) v(rwl0) v(rwl1) v(rwl2) v(rbl0) v(rbl1) v(vref) v(sense_enable) v(data_out0) v(data_out1)
.endc
.end
