* Macro periphery: sequencer, row decoder, delay line and reference
.include sequencer.spice
.include row_decoder.spice
.include delay_line.spice
.include reference.spice

* Control buffer after a bridge output, for loads up to about 50 fF
.subckt periphery_buffer input output vdd vss
* minimum first stage, second stage 2.4 times larger
XN1 middle input vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XP1 middle input vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XN2 output middle vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP2 output middle vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends periphery_buffer

* The deck passes its own supply, {vdd} or {vdd_lv}, for the sequencer's bridges. The control
* buffers, the decoder and the delay line run from vdd_switched, which the standby block cuts in
* standby, and the reference from vdd with its own standby switches.
.subckt periphery clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ mode sleep ibias
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable sense_enable vref
+ data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15
+ awake vdd vdd_switched vss params: supply=0

* sequencer
xsequencer clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ mode sleep
+ precharge_n_a read_enable_a write_enable_a sense_start_a mode_q_a
+ address_q0_a address_q1_a address_q2_a address_q3_a
+ data_q0_a data_q1_a data_q2_a data_q3_a data_q4_a data_q5_a data_q6_a data_q7_a data_q8_a data_q9_a data_q10_a data_q11_a data_q12_a data_q13_a data_q14_a data_q15_a
+ vss sequencer supply={supply}

* control buffers, on the switched supply
xbuffer_precharge precharge_n_a precharge_request vdd_switched vss periphery_buffer
xbuffer_read read_enable_a read_enable vdd_switched vss periphery_buffer
xbuffer_write write_enable_a write_enable vdd_switched vss periphery_buffer
xbuffer_sense sense_start_a sense_start vdd_switched vss periphery_buffer
xbuffer_mode mode_q_a mode_q vdd_switched vss periphery_buffer
xbuffer_address0 address_q0_a address_q0 vdd_switched vss periphery_buffer
xbuffer_address1 address_q1_a address_q1 vdd_switched vss periphery_buffer
xbuffer_address2 address_q2_a address_q2 vdd_switched vss periphery_buffer
xbuffer_address3 address_q3_a address_q3 vdd_switched vss periphery_buffer
xbuffer_data0 data_q0_a data_q0 vdd_switched vss periphery_buffer
xbuffer_data1 data_q1_a data_q1 vdd_switched vss periphery_buffer
xbuffer_data2 data_q2_a data_q2 vdd_switched vss periphery_buffer
xbuffer_data3 data_q3_a data_q3 vdd_switched vss periphery_buffer
xbuffer_data4 data_q4_a data_q4 vdd_switched vss periphery_buffer
xbuffer_data5 data_q5_a data_q5 vdd_switched vss periphery_buffer
xbuffer_data6 data_q6_a data_q6 vdd_switched vss periphery_buffer
xbuffer_data7 data_q7_a data_q7 vdd_switched vss periphery_buffer
xbuffer_data8 data_q8_a data_q8 vdd_switched vss periphery_buffer
xbuffer_data9 data_q9_a data_q9 vdd_switched vss periphery_buffer
xbuffer_data10 data_q10_a data_q10 vdd_switched vss periphery_buffer
xbuffer_data11 data_q11_a data_q11 vdd_switched vss periphery_buffer
xbuffer_data12 data_q12_a data_q12 vdd_switched vss periphery_buffer
xbuffer_data13 data_q13_a data_q13 vdd_switched vss periphery_buffer
xbuffer_data14 data_q14_a data_q14 vdd_switched vss periphery_buffer
xbuffer_data15 data_q15_a data_q15 vdd_switched vss periphery_buffer

* Write data runs up to 130 um to its column, about 10 fF on average.
cwire_data0 data_q0 vss 10f
cwire_data1 data_q1 vss 10f
cwire_data2 data_q2 vss 10f
cwire_data3 data_q3 vss 10f
cwire_data4 data_q4 vss 10f
cwire_data5 data_q5 vss 10f
cwire_data6 data_q6 vss 10f
cwire_data7 data_q7 vss 10f
cwire_data8 data_q8 vss 10f
cwire_data9 data_q9 vss 10f
cwire_data10 data_q10 vss 10f
cwire_data11 data_q11 vss 10f
cwire_data12 data_q12 vss 10f
cwire_data13 data_q13 vss 10f
cwire_data14 data_q14 vss 10f
cwire_data15 data_q15 vss 10f

xdecoder address_q0 address_q1 address_q2 address_q3 read_enable write_enable precharge_request
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable vdd_switched vss row_decoder
xdelay sense_start mode_q ibias sense_enable vdd_switched vss delay_line
xreference vref awake vdd vss reference
.ends periphery
