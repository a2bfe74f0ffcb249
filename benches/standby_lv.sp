* dingo-bank data through standby and the first reads after wake, low-voltage mode at 10 MHz
.param supply = {vdd_lv}
.param period = 100n
.param mode_level = 1
.param wake_wait = 500n
.param sleep_time = 250n
.include $ROOT/benches/read_row.spice
.include $ROOT/benches/standby_sequence.spice

.save v(vdd) v(sleep) v(clk) v(data_out0) v(data_out1) v(vref) v(ibias) v(vdd_switched)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
* A 1 ns step cap, as in standby_fast. With 10 ns the first reads after wake came out wrong.
.tran 10p {first_read + 2*period} 0 1n

.control
run
.include $ROOT/benches/standby_check.control
.endc
.end
