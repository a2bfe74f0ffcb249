* dingo-bank read-bitline signal and kick, low-voltage mode at 10 MHz
.param supply = {vdd_lv}
.param period = 100n
.param mode_level = 1
.include $ROOT/benches/read_path.spice
.include $ROOT/benches/read_sequence.spice

.save v(vdd) v(vref) v(rbl0) v(rbl1) v(sense_enable)
.tran 10p {7.5*period} 0 50p

.control
run
.include $ROOT/benches/read_signal.control
.endc
.end
