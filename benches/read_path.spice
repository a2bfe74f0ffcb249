* Read path of one row: periphery, two columns and the load of the other fourteen
* The including deck sets supply and period. Word 0 of column 0 holds a 1 over 15
* words of 0, the worst leak for a 1, and word 0 of column 1 holds a 0 over 15 words of 1.
.include $ROOT/cells/periphery.spice
.include $ROOT/cells/column.spice

vsupply vdd 0 {supply}
* delay-line bias from its own rail, so that it stays out of the supply current
* A corner can move ibias with its params, which signoff writes again after the deck, so they
* override this default.
.param ibias = 10u
vbias_rail bias_rail 0 {supply}
ibias_source bias_rail ibias {ibias}

xperiphery clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ mode sleep ibias
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_n sense_enable vref
+ data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15
+ vdd 0 periphery supply={supply}

xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_n sense_enable vref data_q0 data_out0 rbl0 vdd vdd 0 column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_n sense_enable vref data_q1 data_out1 rbl1 vdd vdd 0 column
cload0 data_out0 0 10f
cload1 data_out1 0 10f

* rest of the row
* Gate loads of 14 more columns: one read access (1.68/0.15) per read wordline, two write
* accesses (0.84/0.3) per write wordline, and each latch's tail, feed and reset devices on
* sense_enable.
XRWL0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XRWL15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL7 0 wwl7 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL8 0 wwl8 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XWWL15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 w=23.52 l=0.3 ad=6.82 as=6.82 pd=47.6 ps=47.6 nf=1
XSEN 0 sense_enable 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.6 ps=112.6 nf=1
XSEP vdd sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=29.4 l=0.15 ad=8.53 as=8.53 pd=59.4 ps=59.4 nf=1

* pins, through the source impedance of a driving cell
* The including deck gives the sources behind clk, reset_n, enable, write, address0, address1,
* address3, data_in0, data_in1 and mode. The other inputs stay low, sleep among them.
.param edge = 1e-10
vlow low_source 0 0
rclk clk_source clk 300
rreset_n reset_n_source reset_n 300
renable enable_source enable 300
rwrite write_source write 300
raddress0 address0_source address0 300
raddress1 address1_source address1 300
raddress3 address3_source address3 300
rdata_in0 data_in0_source data_in0 300
rdata_in1 data_in1_source data_in1 300
rmode mode_source mode 300
rsleep low_source sleep 300
raddress2 low_source address2 300
rdata_in2 low_source data_in2 300
rdata_in3 low_source data_in3 300
rdata_in4 low_source data_in4 300
rdata_in5 low_source data_in5 300
rdata_in6 low_source data_in6 300
rdata_in7 low_source data_in7 300
rdata_in8 low_source data_in8 300
rdata_in9 low_source data_in9 300
rdata_in10 low_source data_in10 300
rdata_in11 low_source data_in11 300
rdata_in12 low_source data_in12 300
rdata_in13 low_source data_in13 300
rdata_in14 low_source data_in14 300
rdata_in15 low_source data_in15 300

* stored words
.ic v(xcol0.xcell0.q)={supply} v(xcol0.xcell0.qb)=0 v(xcol1.xcell0.q)=0 v(xcol1.xcell0.qb)={supply}
.ic v(xcol0.xcell1.q)=0 v(xcol0.xcell1.qb)={supply} v(xcol1.xcell1.q)={supply} v(xcol1.xcell1.qb)=0
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={supply} v(xcol1.xcell2.q)={supply} v(xcol1.xcell2.qb)=0
.ic v(xcol0.xcell3.q)=0 v(xcol0.xcell3.qb)={supply} v(xcol1.xcell3.q)={supply} v(xcol1.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={supply} v(xcol1.xcell4.q)={supply} v(xcol1.xcell4.qb)=0
.ic v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={supply} v(xcol1.xcell5.q)={supply} v(xcol1.xcell5.qb)=0
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={supply} v(xcol1.xcell6.q)={supply} v(xcol1.xcell6.qb)=0
.ic v(xcol0.xcell7.q)=0 v(xcol0.xcell7.qb)={supply} v(xcol1.xcell7.q)={supply} v(xcol1.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={supply} v(xcol1.xcell8.q)={supply} v(xcol1.xcell8.qb)=0
.ic v(xcol0.xcell9.q)=0 v(xcol0.xcell9.qb)={supply} v(xcol1.xcell9.q)={supply} v(xcol1.xcell9.qb)=0
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={supply} v(xcol1.xcell10.q)={supply} v(xcol1.xcell10.qb)=0
.ic v(xcol0.xcell11.q)=0 v(xcol0.xcell11.qb)={supply} v(xcol1.xcell11.q)={supply} v(xcol1.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={supply} v(xcol1.xcell12.q)={supply} v(xcol1.xcell12.qb)=0
.ic v(xcol0.xcell13.q)=0 v(xcol0.xcell13.qb)={supply} v(xcol1.xcell13.q)={supply} v(xcol1.xcell13.qb)=0
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={supply} v(xcol1.xcell14.q)={supply} v(xcol1.xcell14.qb)=0
.ic v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={supply} v(xcol1.xcell15.q)={supply} v(xcol1.xcell15.qb)=0
