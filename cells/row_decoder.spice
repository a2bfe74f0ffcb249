* Row decoder with separate read and write wordline drivers

* One wordline: a NAND3 row gate and its driver. The enable sits at the bottom of the stack, since
* it is the first input to arrive, and the predecode lines next to the output.
.subckt row_decoder_gate line_a line_b enable wordline vdd vss
* stack of three at twice minimum width, so the fall into the driver is not the slow edge
XNA gate_n line_a stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB stack1 line_b stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE stack2 enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPA gate_n line_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPB gate_n line_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* minimum pull-ups, one of them ends the wordline at once when the enable falls
XPE gate_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* driver, for a read wordline of about 50 fF of 1.68 um read-access gates and 20 fF of wire
* A sharper rwl edge gives a 0 more time before tap 1 at fs, 125 C, about 80 mV of signal
* against a driver of two thirds this size. A write wordline carries about 85 fF of gates,
* which the write phase allows.
XND wordline gate_n vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1
XPD wordline gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1

* About 130 um of metal 2 across 16 columns at 0.15 fF/um.
cwire wordline vss 20f
.ends row_decoder_gate

* One predecode line: NAND3 of two address lines and the access enable, and its driver
.subckt row_decoder_predecode address_a address_b enable line vdd vss
* same gate as a row gate
XNA gate_n address_a stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB stack1 address_b stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE stack2 enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPA gate_n address_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPB gate_n address_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPE gate_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* driver, 8 row gate inputs of about 2 fF and the wire
XND line gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPD line gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* About 50 um of metal 1 along 16 rows at 0.15 fF/um.
cwire line vss 8f
.ends row_decoder_predecode

.subckt row_decoder address0 address1 address2 address3 read_enable write_enable precharge_request
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable vdd vss

* address complements, minimum size for 2 predecoder inputs each
XNC0 address0_b address0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPC0 address0_b address0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC1 address1_b address1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPC1 address1_b address1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC2 address2_b address2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPC2 address2_b address2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC3 address3_b address3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPC3 address3_b address3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Access enable. The NOR stands in for the complement inverter of the address path and the
* inverter after it is the extra gate, so the predecoders open only after every address line has
* settled. Between accesses the enable is low and so is every predecode line.
* minimum nfets, pfets doubled for the series pair
XNN0 access_n read_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNN1 access_n write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPN0 nor_stack read_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPN1 access_n write_enable nor_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* twice minimum for 8 predecoder inputs and the wire
XNA access access_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPA access access_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* About 50 um of metal 1 along 16 rows at 0.15 fF/um for each enable line.
cwire_read read_enable vss 8f
cwire_write write_enable vss 8f

* predecoders, low pair and high pair
xlow0 address0_b address1_b access low0 vdd vss row_decoder_predecode
xlow1 address0 address1_b access low1 vdd vss row_decoder_predecode
xlow2 address0_b address1 access low2 vdd vss row_decoder_predecode
xlow3 address0 address1 access low3 vdd vss row_decoder_predecode
xhigh0 address2_b address3_b access high0 vdd vss row_decoder_predecode
xhigh1 address2 address3_b access high1 vdd vss row_decoder_predecode
xhigh2 address2_b address3 access high2 vdd vss row_decoder_predecode
xhigh3 address2 address3 access high3 vdd vss row_decoder_predecode

* read wordlines
xread0 low0 high0 read_enable rwl0 vdd vss row_decoder_gate
xread1 low1 high0 read_enable rwl1 vdd vss row_decoder_gate
xread2 low2 high0 read_enable rwl2 vdd vss row_decoder_gate
xread3 low3 high0 read_enable rwl3 vdd vss row_decoder_gate
xread4 low0 high1 read_enable rwl4 vdd vss row_decoder_gate
xread5 low1 high1 read_enable rwl5 vdd vss row_decoder_gate
xread6 low2 high1 read_enable rwl6 vdd vss row_decoder_gate
xread7 low3 high1 read_enable rwl7 vdd vss row_decoder_gate
xread8 low0 high2 read_enable rwl8 vdd vss row_decoder_gate
xread9 low1 high2 read_enable rwl9 vdd vss row_decoder_gate
xread10 low2 high2 read_enable rwl10 vdd vss row_decoder_gate
xread11 low3 high2 read_enable rwl11 vdd vss row_decoder_gate
xread12 low0 high3 read_enable rwl12 vdd vss row_decoder_gate
xread13 low1 high3 read_enable rwl13 vdd vss row_decoder_gate
xread14 low2 high3 read_enable rwl14 vdd vss row_decoder_gate
xread15 low3 high3 read_enable rwl15 vdd vss row_decoder_gate

* write wordlines
xwrite0 low0 high0 write_enable wwl0 vdd vss row_decoder_gate
xwrite1 low1 high0 write_enable wwl1 vdd vss row_decoder_gate
xwrite2 low2 high0 write_enable wwl2 vdd vss row_decoder_gate
xwrite3 low3 high0 write_enable wwl3 vdd vss row_decoder_gate
xwrite4 low0 high1 write_enable wwl4 vdd vss row_decoder_gate
xwrite5 low1 high1 write_enable wwl5 vdd vss row_decoder_gate
xwrite6 low2 high1 write_enable wwl6 vdd vss row_decoder_gate
xwrite7 low3 high1 write_enable wwl7 vdd vss row_decoder_gate
xwrite8 low0 high2 write_enable wwl8 vdd vss row_decoder_gate
xwrite9 low1 high2 write_enable wwl9 vdd vss row_decoder_gate
xwrite10 low2 high2 write_enable wwl10 vdd vss row_decoder_gate
xwrite11 low3 high2 write_enable wwl11 vdd vss row_decoder_gate
xwrite12 low0 high3 write_enable wwl12 vdd vss row_decoder_gate
xwrite13 low1 high3 write_enable wwl13 vdd vss row_decoder_gate
xwrite14 low2 high3 write_enable wwl14 vdd vss row_decoder_gate
xwrite15 low3 high3 write_enable wwl15 vdd vss row_decoder_gate

* Precharge return. A replica read wordline, loaded like a real one, must fall before
* precharge_enable may rise, so the precharge never fights a read stack that is still on. The
* release goes through the NOR alone and is immediate. The gate sits here because it copies the
* row gates above. The request line carries the gates of the other 15 row gates and the wire of a
* read_enable line, so the replica falls no sooner than the slowest read wordline.
* The precharge_n driver sits in the standby block on the always-on supply, because precharge_n
* must stay high while this block is unpowered.
XLOADN vss precharge_request vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 nf=1
XLOADP vdd precharge_request vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 nf=1
cwire_request precharge_request vss 8f
xreplica vdd vdd precharge_request replica_wordline vdd vss row_decoder_gate
* gates of 16 read access devices
XLOADR vss replica_wordline vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=54.34 ps=54.34 nf=1
* minimum NOR, it drives only the precharge_n driver
XNR0 precharge_enable precharge_request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNR1 precharge_enable replica_wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPR0 enable_stack precharge_request vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPR1 precharge_enable replica_wordline enable_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends row_decoder
