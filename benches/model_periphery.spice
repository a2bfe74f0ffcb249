* Periphery delays of one read for the real-number model, with the load of 16 columns
* The including deck sets supply, period and mode_level.
.include $ROOT/cells/periphery.spice
.include $ROOT/cells/standby.spice

vsupply vdd 0 {supply}
.param ibias = 10u
vbias_rail bias_rail 0 {supply}
ibias_source bias_rail ibias {ibias}

xperiphery clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ mode sleep ibias
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable sense_enable vref
+ data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15
+ awake vdd vdd_switched 0 periphery supply={supply}

* standby block, its data_out clamps on ground with no column here
xstandby sleep awake ibias precharge_enable precharge_n
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd_switched 0 standby

* row of 16 columns
* Gate loads as in the read-path rig, one read access per read wordline, two write accesses per
* write wordline and each latch's devices on sense_enable, plus the drawn column's own wire on
* rwl0 and sense_enable (wire_rwl, wire_sense, read from the extracted netlist).
XRWL0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.4 ps=54.4 nf=1
XWWL0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.4 ps=54.4 nf=1
XSEN 0 sense_enable 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6 nf=1
XSEP vdd sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=9.74 as=9.74 pd=67.9 ps=67.9 nf=1
cwire_rwl0 rwl0 0 {16*wire_rwl}
cwire_sense sense_enable 0 {16*wire_sense}

* pins
* Reset at the first clock edge loads mode, and the second edge reads word 0.
.param edge = 1e-10
.param first_edge = 2n
.param release = {first_edge + 0.25*period}
vclk clk 0 pulse(0 {supply} {first_edge} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n 0 pwl(0 0 {release} 0 {release+edge} {supply})
venable enable 0 pwl(0 0 {release} 0 {release+edge} {supply})
vwrite write 0 0
vaddress0 address0 0 0
vaddress1 address1 0 0
vaddress2 address2 0 0
vaddress3 address3 0 0
vmode mode 0 {mode_level*supply}
vsleep sleep 0 0
rdata0 data_in0 0 1
rdata1 data_in1 0 1
rdata2 data_in2 0 1
rdata3 data_in3 0 1
rdata4 data_in4 0 1
rdata5 data_in5 0 1
rdata6 data_in6 0 1
rdata7 data_in7 0 1
rdata8 data_in8 0 1
rdata9 data_in9 0 1
rdata10 data_in10 0 1
rdata11 data_in11 0 1
rdata12 data_in12 0 1
rdata13 data_in13 0 1
rdata14 data_in14 0 1
rdata15 data_in15 0 1

.save v(clk) v(xperiphery.read_enable) v(xperiphery.sense_start) v(rwl0) v(sense_enable)
.option klu
.tran 10p {first_edge + period + tap_window} 0 20p

.meas tran clock_to_control trig v(clk) val={supply/2} rise=2 targ v(xperiphery.read_enable) val={supply/2} rise=1
.meas tran clock_to_sense_start trig v(clk) val={supply/2} rise=2 targ v(xperiphery.sense_start) val={supply/2} rise=1
.meas tran clock_to_wordline trig v(clk) val={supply/2} rise=2 targ v(rwl0) val={supply/2} rise=1
.meas tran clock_to_sense_enable trig v(clk) val={supply/2} rise=2 targ v(sense_enable) val={supply/2} rise=1
.end
