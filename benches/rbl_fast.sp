* dingo-bank read-bitline signal and kick, fast mode at 50 MHz
.param supply = {vdd}
.param period = 20n
.param mode_level = 0
.include $ROOT/benches/read_path.spice
.include $ROOT/benches/read_sequence.spice

* Only the first read after reset is measured, so the run ends soon after it.
.save v(vdd) v(vref) v(rbl0) v(rbl1) v(sense_enable)
+ v(xcol0.wbl) v(xcol0.wblb) v(xcol1.wbl) v(xcol1.wblb)
* A 200 ps step cap. Against a 10 ps cap a 0 at fs, 125 C and 11 uA read 7 mV low with 200 ps and
* 27 mV low with 50 ps, and a 1 at sf, 125 C and 9 uA 4 and 14 mV low (extracted column), and
* 200 ps takes half the CPU time of 50 ps.
.tran 10p {1.5*period+10n} 0 200p

.control
run
.include $ROOT/benches/read_signal.control
.endc
.end
