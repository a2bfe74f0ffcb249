* dingo-bank first accesses after power-up, low-voltage mode at 10 MHz
.param supply = {vdd_lv}
.param period = 100n
.param mode_level = 1
.param ramp = 100n
.param power_up_wait = 0.5u
.include $ROOT/benches/read_row.spice
.include $ROOT/benches/power_up_sequence.spice

.save v(vdd) v(clk) v(data_out0) v(data_out1) v(vref)
.tran 10p {first_access + 4*period + 1u} 0 10n

.control
run
.include $ROOT/benches/power_up_check.control
.endc
.end
