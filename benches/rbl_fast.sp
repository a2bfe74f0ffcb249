* dingo-bank read-bitline signal and kick, fast mode at 50 MHz
.param supply = {vdd}
.param period = 20n
.param mode_level = 0
.include $ROOT/benches/read_path.spice
.include $ROOT/benches/read_sequence.spice

.save v(vdd) v(vref) v(rbl0) v(rbl1) v(sense_enable)
.tran 10p {7.5*period} 0 50p

.control
run
.include $ROOT/benches/read_signal.control
.endc
.end
