* Read-bitline figures of one column for the real-number model: read-stack current, leakage,
* capacitance and vref. The including deck sets supply.
.include $ROOT/cells/column.spice

vsupply vdd 0 {supply}
xreference vref vdd vdd 0 reference

* Every word holds a 0, so each read stack is on below its access device, which is the worst
* leakage for a 1. rbl is held at the supply with rwl0 low first, because the leakage is a few nA
* and the charge that a step of rbl leaves on the cells takes over a nanosecond to die away. Then
* the rbl source steps through three levels with rwl0 high, and ramps rbl to 0 V for the
* capacitance.
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ precharge_n 0 vref 0 data_out rbl vdd vdd 0 column
cload data_out 0 10f
vprecharge precharge_n 0 {supply}
vrwl0 rwl0 0 pwl(0 0 2.0n 0 2.1n {supply} 3.65n {supply} 3.75n 0)
vrbl rbl 0 pwl(0 {supply} 2.6n {supply} 2.65n {supply/2} 3.1n {supply/2} 3.15n {supply/4} 3.6n {supply/4}
+ 3.75n {supply} 4.5n {supply} 5.5n 0 5.7n 0)

.save v(vref) i(vrbl)
.tran 5p 5.7n 0 10p

* i(vrbl) is the current out of rbl into the source
.meas tran leakage_early find i(vrbl) at=1.5n
.meas tran leakage_all find i(vrbl) at=1.95n
.meas tran read_full find i(vrbl) at=2.55n
.meas tran read_half find i(vrbl) at=3.05n
.meas tran read_quarter find i(vrbl) at=3.55n
.meas tran ramp_charge integ i(vrbl) from=4.5n to=5.5n
.meas tran vref_level avg v(vref) from=0 to=2.0n
.end
