* Read path of one row: periphery, standby block, two columns and the load of the other fourteen
* The including deck sets supply and period, drives vdd and ibias, and gives the stored words.
.include $ROOT/cells/periphery.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/standby.spice

xperiphery clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ mode sleep ibias
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable sense_enable vref
+ data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15
+ awake vdd vdd_switched 0 periphery supply={supply}

* The data_out clamps of the 14 columns left out sit on ground.
xstandby sleep awake ibias precharge_enable precharge_n
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ data_out0 data_out1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd_switched 0 standby

xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_n sense_enable vref data_q0 data_out0 rbl0 vdd vdd_switched 0 column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_n sense_enable vref data_q1 data_out1 rbl1 vdd vdd_switched 0 column
cload0 data_out0 0 10f
cload1 data_out1 0 10f

* KLU, without bypass, which left a deselected wordline at 708 mV in the decoder bench
.option klu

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
* The vref_local node of each latch hangs on vref through its feed while sense_enable is low, 58 fF
* a latch (schematic latch at tt, charge of a 0.3 V step of vref), which slows vref's settling
* after standby and power-up by about a fifth.
XVREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=48.0 l=2.0 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1

* pins, through the source impedance of a driving cell
* The including deck gives the sources behind clk, reset_n, enable, write, the address bits,
* data_in0, data_in1, mode and sleep. The other inputs stay low.
.param edge = 1e-10
vlow low_source 0 0
rclk clk_source clk 300
rreset_n reset_n_source reset_n 300
renable enable_source enable 300
rwrite write_source write 300
raddress0 address0_source address0 300
raddress1 address1_source address1 300
raddress2 address2_source address2 300
raddress3 address3_source address3 300
rdata_in0 data_in0_source data_in0 300
rdata_in1 data_in1_source data_in1 300
rmode mode_source mode 300
rsleep sleep_source sleep 300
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
