* dingo-bank idle and standby current from vdd, clock stopped after four writes in fast mode
.include $ROOT/cells/dingo_bank.spice
.include $ROOT/tests/cases/idle_fast.spice

vsupply vdd 0 {vdd}
* delay-line bias from its own rail, so that it stays out of the supply current
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Idle is averaged over 500 ns from 100 ns after the last access ends, and standby over 500 ns
* from 2 us after sleep rises. At 27 C the latch and write-driver nodes of the dead periphery
* discharge for microseconds and draw a falling current from vdd through the junctions of the
* column pfets, whose n-well stays on vdd: at tt, 27 C from vdd_lv it averaged 99 nA from 0.4 to
* 0.9 us and 28 nA from 2.0 to 2.5 us (extracted columns). The 27 C figure is still an upper
* bound. The hot corners settle within the first microsecond.
.param idle_start = {stimulus_stop + 100n}
.param sleep_start = {idle_start + 500n}
.param standby_start = {sleep_start + 2u}
.param standby_stop = {standby_start + 500n}
vsleep sleep_source 0 pwl(0 0 {sleep_start} 0 {sleep_start+100p} {vdd})
rsleep sleep_source sleep 300

xbank clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ data_out0 data_out1 data_out2 data_out3 data_out4 data_out5 data_out6 data_out7 data_out8 data_out9 data_out10 data_out11 data_out12 data_out13 data_out14 data_out15
+ mode sleep ibias vdd 0 dingo_bank supply={vdd}

* output loads
cload0 data_out0 0 10f
cload1 data_out1 0 10f
cload2 data_out2 0 10f
cload3 data_out3 0 10f
cload4 data_out4 0 10f
cload5 data_out5 0 10f
cload6 data_out6 0 10f
cload7 data_out7 0 10f
cload8 data_out8 0 10f
cload9 data_out9 0 10f
cload10 data_out10 0 10f
cload11 data_out11 0 10f
cload12 data_out12 0 10f
cload13 data_out13 0 10f
cload14 data_out14 0 10f
cload15 data_out15 0 10f

.save i(vsupply)
* Trapezoidal steps of 10 ns rang by 100 uA from point to point on precharge_n in standby at sf,
* 125 C, and the average took the ringing for 15 uA of current. Gear steps damp it.
.option klu bypass=1 method=gear
.tran 0.1n {standby_stop} 0 10n

.meas tran idle_average avg i(vsupply) from={idle_start} to={sleep_start}
.meas tran standby_average avg i(vsupply) from={standby_start} to={standby_stop}
.meas tran idle_ua param='-idle_average * 1e6'
.meas tran standby_ua param='-standby_average * 1e6'
.end
