* dingo-bank read-bitline signal and kick, low-voltage mode at 10 MHz
.param supply = {vdd_lv}
.param period = 100n
.param mode_level = 1
.include $ROOT/benches/read_path.spice
.include $ROOT/benches/read_sequence.spice

* Only the first read after reset is measured, so the run ends soon after it.
.save v(vdd) v(vref) v(rbl0) v(rbl1) v(sense_enable)
+ v(xcol0.wbl) v(xcol0.wblb) v(xcol1.wbl) v(xcol1.wblb)
.tran 10p {1.5*period+10n} 0 500p

.control
run
.include $ROOT/benches/read_signal.control
.endc
.end
