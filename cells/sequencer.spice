* Sequencer: the routed logic in d_cosim, its bridges and each output's delay
.include sequencer_timing.spice

* The deck passes its own supply, {vdd} or {vdd_lv}. It sets the bridge levels and picks the
* sequencer delays of the mode, since fast mode never runs below 1.62 V and low-voltage mode
* never above 1.6 V.
.subckt sequencer clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ mode sleep
+ precharge_n_a read_enable_a write_enable_a sense_start_a mode_q_a
+ address_q0_a address_q1_a address_q2_a address_q3_a
+ data_q0_a data_q1_a data_q2_a data_q3_a data_q4_a data_q5_a data_q6_a data_q7_a data_q8_a data_q9_a data_q10_a data_q11_a data_q12_a data_q13_a data_q14_a data_q15_a
+ vss params: supply=0

* Each sequencer output takes its delay from the routed sequencer (sequencer_timing.spice, written
* by the flow with each output's load), counted from the clk edge that moves it. address_q counts
* from the falling edge, where the macro runs move the address pins, and moves once its latch has
* opened. The address and data bits take their group's bound, the slowest bit at the slow corner
* and the fastest at the fast, because every distinct delay adds breakpoints to the transient;
* the bits of a group differ by 25 ps at most. The fast set serves the ff corner, whose thin
* oxide is the only one thinner than typical (4.148 nm), and the slow set every other corner.
* The output ramps are the ss slews of a buf_4 into 20 fF (0.140 ns at 1.6 V, 0.247 ns at
* 1.4 V) over 20-80 %, stretched to full swing, and half of each ramp is taken off the delay.
.param lv_run = {supply < 1.61 ? 1 : 0}
.param fast_logic = {sw_tox_lv_corner < 4.1e-9 ? 1 : 0}
.param output_ramp = {lv_run ? 0.412n : 0.233n}
.param delay_precharge_n_rise = {(lv_run ? (fast_logic ? delay_lv_ff_precharge_n_rise : delay_lv_ss_precharge_n_rise)
+ : (fast_logic ? delay_fast_ff_precharge_n_rise : delay_fast_ss_precharge_n_rise)) - output_ramp / 2}
.param delay_precharge_n_fall = {(lv_run ? (fast_logic ? delay_lv_ff_precharge_n_fall : delay_lv_ss_precharge_n_fall)
+ : (fast_logic ? delay_fast_ff_precharge_n_fall : delay_fast_ss_precharge_n_fall)) - output_ramp / 2}
.param delay_read_enable_rise = {(lv_run ? (fast_logic ? delay_lv_ff_read_enable_rise : delay_lv_ss_read_enable_rise)
+ : (fast_logic ? delay_fast_ff_read_enable_rise : delay_fast_ss_read_enable_rise)) - output_ramp / 2}
.param delay_read_enable_fall = {(lv_run ? (fast_logic ? delay_lv_ff_read_enable_fall : delay_lv_ss_read_enable_fall)
+ : (fast_logic ? delay_fast_ff_read_enable_fall : delay_fast_ss_read_enable_fall)) - output_ramp / 2}
.param delay_write_enable_rise = {(lv_run ? (fast_logic ? delay_lv_ff_write_enable_rise : delay_lv_ss_write_enable_rise)
+ : (fast_logic ? delay_fast_ff_write_enable_rise : delay_fast_ss_write_enable_rise)) - output_ramp / 2}
.param delay_write_enable_fall = {(lv_run ? (fast_logic ? delay_lv_ff_write_enable_fall : delay_lv_ss_write_enable_fall)
+ : (fast_logic ? delay_fast_ff_write_enable_fall : delay_fast_ss_write_enable_fall)) - output_ramp / 2}
.param delay_sense_start_rise = {(lv_run ? (fast_logic ? delay_lv_ff_sense_start_rise : delay_lv_ss_sense_start_rise)
+ : (fast_logic ? delay_fast_ff_sense_start_rise : delay_fast_ss_sense_start_rise)) - output_ramp / 2}
.param delay_sense_start_fall = {(lv_run ? (fast_logic ? delay_lv_ff_sense_start_fall : delay_lv_ss_sense_start_fall)
+ : (fast_logic ? delay_fast_ff_sense_start_fall : delay_fast_ss_sense_start_fall)) - output_ramp / 2}
.param delay_mode_q_rise = {(lv_run ? (fast_logic ? delay_lv_ff_mode_q_rise : delay_lv_ss_mode_q_rise)
+ : (fast_logic ? delay_fast_ff_mode_q_rise : delay_fast_ss_mode_q_rise)) - output_ramp / 2}
.param delay_mode_q_fall = {(lv_run ? (fast_logic ? delay_lv_ff_mode_q_fall : delay_lv_ss_mode_q_fall)
+ : (fast_logic ? delay_fast_ff_mode_q_fall : delay_fast_ss_mode_q_fall)) - output_ramp / 2}
.param delay_address_q_rise = {(lv_run ? (fast_logic ? delay_lv_ff_address_q_rise : delay_lv_ss_address_q_rise)
+ : (fast_logic ? delay_fast_ff_address_q_rise : delay_fast_ss_address_q_rise)) - output_ramp / 2}
.param delay_address_q_fall = {(lv_run ? (fast_logic ? delay_lv_ff_address_q_fall : delay_lv_ss_address_q_fall)
+ : (fast_logic ? delay_fast_ff_address_q_fall : delay_fast_ss_address_q_fall)) - output_ramp / 2}
.param delay_data_q_rise = {(lv_run ? (fast_logic ? delay_lv_ff_data_q_rise : delay_lv_ss_data_q_rise)
+ : (fast_logic ? delay_fast_ff_data_q_rise : delay_fast_ss_data_q_rise)) - output_ramp / 2}
.param delay_data_q_fall = {(lv_run ? (fast_logic ? delay_lv_ff_data_q_fall : delay_lv_ss_data_q_fall)
+ : (fast_logic ? delay_fast_ff_data_q_fall : delay_fast_ss_data_q_fall)) - output_ramp / 2}
* A flop or latch output rises and falls in one step, at the later edge of the slow set and the
* earlier of the fast, so that each group switches at one time point.
.param flop_delay_mode_q = {fast_logic ? min(delay_mode_q_rise, delay_mode_q_fall) : max(delay_mode_q_rise, delay_mode_q_fall)}
.param latch_delay_address_q = {fast_logic ? min(delay_address_q_rise, delay_address_q_fall) : max(delay_address_q_rise, delay_address_q_fall)}
.param flop_delay_data_q = {fast_logic ? min(delay_data_q_rise, delay_data_q_fall) : max(delay_data_q_rise, delay_data_q_fall)}

* input pins, a standard-cell input and wire each
cpin_clk clk vss 5f
cpin_reset_n reset_n vss 5f
cpin_enable enable vss 5f
cpin_write write vss 5f
cpin_mode mode vss 5f
cpin_sleep sleep vss 5f
cpin_address0 address0 vss 5f
cpin_address1 address1 vss 5f
cpin_address2 address2 vss 5f
cpin_address3 address3 vss 5f
cpin_data_in0 data_in0 vss 5f
cpin_data_in1 data_in1 vss 5f
cpin_data_in2 data_in2 vss 5f
cpin_data_in3 data_in3 vss 5f
cpin_data_in4 data_in4 vss 5f
cpin_data_in5 data_in5 vss 5f
cpin_data_in6 data_in6 vss 5f
cpin_data_in7 data_in7 vss 5f
cpin_data_in8 data_in8 vss 5f
cpin_data_in9 data_in9 vss 5f
cpin_data_in10 data_in10 vss 5f
cpin_data_in11 data_in11 vss 5f
cpin_data_in12 data_in12 vss 5f
cpin_data_in13 data_in13 vss 5f
cpin_data_in14 data_in14 vss 5f
cpin_data_in15 data_in15 vss 5f

* sequencer
abridge_in [clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15 mode sleep]
+ [clk_d reset_n_d enable_d write_d address0_d address1_d address2_d address3_d
+ data_in0_d data_in1_d data_in2_d data_in3_d data_in4_d data_in5_d data_in6_d data_in7_d data_in8_d data_in9_d data_in10_d data_in11_d data_in12_d data_in13_d data_in14_d data_in15_d mode_d sleep_d] bridge_in
.model bridge_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p

asequencer [clk_d reset_n_d enable_d write_d address0_d address1_d address2_d address3_d
+ data_in0_d data_in1_d data_in2_d data_in3_d data_in4_d data_in5_d data_in6_d data_in7_d data_in8_d data_in9_d data_in10_d data_in11_d data_in12_d data_in13_d data_in14_d data_in15_d mode_d sleep_d]
+ [precharge_n_c read_enable_c write_enable_c sense_start_c mode_q_c
+ address_q0_c address_q1_c address_q2_c address_q3_c
+ data_q0_c data_q1_c data_q2_c data_q3_c data_q4_c data_q5_c data_q6_c data_q7_c data_q8_c data_q9_c data_q10_c data_q11_c data_q12_c data_q13_c data_q14_c data_q15_c] sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay=1p

* per-output delays
abuffer_precharge_n precharge_n_c precharge_n_d delay_precharge_n
.model delay_precharge_n d_buffer rise_delay={delay_precharge_n_rise} fall_delay={delay_precharge_n_fall}
abuffer_read_enable read_enable_c read_enable_d delay_read_enable
.model delay_read_enable d_buffer rise_delay={delay_read_enable_rise} fall_delay={delay_read_enable_fall}
abuffer_write_enable write_enable_c write_enable_d delay_write_enable
.model delay_write_enable d_buffer rise_delay={delay_write_enable_rise} fall_delay={delay_write_enable_fall}
abuffer_sense_start sense_start_c sense_start_d delay_sense_start
.model delay_sense_start d_buffer rise_delay={delay_sense_start_rise} fall_delay={delay_sense_start_fall}
abuffer_mode_q mode_q_c mode_q_d delay_mode_q
.model delay_mode_q d_buffer rise_delay={flop_delay_mode_q} fall_delay={flop_delay_mode_q}
abuffer_address_q0 address_q0_c address_q0_d delay_address_q0
.model delay_address_q0 d_buffer rise_delay={latch_delay_address_q} fall_delay={latch_delay_address_q}
abuffer_address_q1 address_q1_c address_q1_d delay_address_q1
.model delay_address_q1 d_buffer rise_delay={latch_delay_address_q} fall_delay={latch_delay_address_q}
abuffer_address_q2 address_q2_c address_q2_d delay_address_q2
.model delay_address_q2 d_buffer rise_delay={latch_delay_address_q} fall_delay={latch_delay_address_q}
abuffer_address_q3 address_q3_c address_q3_d delay_address_q3
.model delay_address_q3 d_buffer rise_delay={latch_delay_address_q} fall_delay={latch_delay_address_q}
abuffer_data_q0 data_q0_c data_q0_d delay_data_q0
.model delay_data_q0 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q1 data_q1_c data_q1_d delay_data_q1
.model delay_data_q1 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q2 data_q2_c data_q2_d delay_data_q2
.model delay_data_q2 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q3 data_q3_c data_q3_d delay_data_q3
.model delay_data_q3 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q4 data_q4_c data_q4_d delay_data_q4
.model delay_data_q4 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q5 data_q5_c data_q5_d delay_data_q5
.model delay_data_q5 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q6 data_q6_c data_q6_d delay_data_q6
.model delay_data_q6 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q7 data_q7_c data_q7_d delay_data_q7
.model delay_data_q7 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q8 data_q8_c data_q8_d delay_data_q8
.model delay_data_q8 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q9 data_q9_c data_q9_d delay_data_q9
.model delay_data_q9 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q10 data_q10_c data_q10_d delay_data_q10
.model delay_data_q10 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q11 data_q11_c data_q11_d delay_data_q11
.model delay_data_q11 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q12 data_q12_c data_q12_d delay_data_q12
.model delay_data_q12 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q13 data_q13_c data_q13_d delay_data_q13
.model delay_data_q13 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q14 data_q14_c data_q14_d delay_data_q14
.model delay_data_q14 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}
abuffer_data_q15 data_q15_c data_q15_d delay_data_q15
.model delay_data_q15 d_buffer rise_delay={flop_delay_data_q} fall_delay={flop_delay_data_q}

abridge_out [precharge_n_d read_enable_d write_enable_d sense_start_d mode_q_d
+ address_q0_d address_q1_d address_q2_d address_q3_d
+ data_q0_d data_q1_d data_q2_d data_q3_d data_q4_d data_q5_d data_q6_d data_q7_d data_q8_d data_q9_d data_q10_d data_q11_d data_q12_d data_q13_d data_q14_d data_q15_d]
+ [precharge_n_a read_enable_a write_enable_a sense_start_a mode_q_a
+ address_q0_a address_q1_a address_q2_a address_q3_a
+ data_q0_a data_q1_a data_q2_a data_q3_a data_q4_a data_q5_a data_q6_a data_q7_a data_q8_a data_q9_a data_q10_a data_q11_a data_q12_a data_q13_a data_q14_a data_q15_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise={output_ramp} t_fall={output_ramp}
.ends sequencer
