* Sequencer output delays in ns, written by flow/run.sh (flow/figures.tcl) from the routed
* sequencer with its parasitics and 5 fF on each output, without derate. Each counts from the
* clk edge that moves it, address_q from the falling edge with its address pin moving there.
* fast mode, slower of measure_fast_ss_n40C_1v60 and measure_fast_ss_100C_1v60
.param delay_fast_ss_precharge_n_rise = 0.592n
.param delay_fast_ss_precharge_n_fall = 0.439n
.param delay_fast_ss_read_enable_rise = 0.592n
.param delay_fast_ss_read_enable_fall = 0.439n
.param delay_fast_ss_write_enable_rise = 1.253n
.param delay_fast_ss_write_enable_fall = 1.257n
.param delay_fast_ss_sense_start_rise = 0.592n
.param delay_fast_ss_sense_start_fall = 0.439n
.param delay_fast_ss_mode_q_rise = 0.955n
.param delay_fast_ss_mode_q_fall = 0.914n
.param delay_fast_ss_address_q0_rise = 2.222n
.param delay_fast_ss_address_q0_fall = 1.834n
.param delay_fast_ss_address_q1_rise = 2.218n
.param delay_fast_ss_address_q1_fall = 1.833n
.param delay_fast_ss_address_q2_rise = 2.228n
.param delay_fast_ss_address_q2_fall = 1.837n
.param delay_fast_ss_address_q3_rise = 2.225n
.param delay_fast_ss_address_q3_fall = 1.836n
.param delay_fast_ss_data_q0_rise = 1.448n
.param delay_fast_ss_data_q0_fall = 1.375n
.param delay_fast_ss_data_q1_rise = 1.450n
.param delay_fast_ss_data_q1_fall = 1.376n
.param delay_fast_ss_data_q2_rise = 1.441n
.param delay_fast_ss_data_q2_fall = 1.372n
.param delay_fast_ss_data_q3_rise = 1.444n
.param delay_fast_ss_data_q3_fall = 1.373n
.param delay_fast_ss_data_q4_rise = 1.442n
.param delay_fast_ss_data_q4_fall = 1.371n
.param delay_fast_ss_data_q5_rise = 1.441n
.param delay_fast_ss_data_q5_fall = 1.371n
.param delay_fast_ss_data_q6_rise = 1.443n
.param delay_fast_ss_data_q6_fall = 1.373n
.param delay_fast_ss_data_q7_rise = 1.444n
.param delay_fast_ss_data_q7_fall = 1.373n
.param delay_fast_ss_data_q8_rise = 1.442n
.param delay_fast_ss_data_q8_fall = 1.372n
.param delay_fast_ss_data_q9_rise = 1.447n
.param delay_fast_ss_data_q9_fall = 1.374n
.param delay_fast_ss_data_q10_rise = 1.454n
.param delay_fast_ss_data_q10_fall = 1.377n
.param delay_fast_ss_data_q11_rise = 1.449n
.param delay_fast_ss_data_q11_fall = 1.375n
.param delay_fast_ss_data_q12_rise = 1.444n
.param delay_fast_ss_data_q12_fall = 1.373n
.param delay_fast_ss_data_q13_rise = 1.441n
.param delay_fast_ss_data_q13_fall = 1.371n
.param delay_fast_ss_data_q14_rise = 1.451n
.param delay_fast_ss_data_q14_fall = 1.376n
.param delay_fast_ss_data_q15_rise = 1.448n
.param delay_fast_ss_data_q15_fall = 1.375n
.param delay_fast_ss_address_q_rise = 2.228n
.param delay_fast_ss_address_q_fall = 1.837n
.param delay_fast_ss_data_q_rise = 1.454n
.param delay_fast_ss_data_q_fall = 1.377n
* fast mode, faster of measure_fast_ff_n40C_1v95 and measure_fast_ff_100C_1v95
.param delay_fast_ff_precharge_n_rise = 0.178n
.param delay_fast_ff_precharge_n_fall = 0.146n
.param delay_fast_ff_read_enable_rise = 0.178n
.param delay_fast_ff_read_enable_fall = 0.146n
.param delay_fast_ff_write_enable_rise = 0.404n
.param delay_fast_ff_write_enable_fall = 0.394n
.param delay_fast_ff_sense_start_rise = 0.178n
.param delay_fast_ff_sense_start_fall = 0.145n
.param delay_fast_ff_mode_q_rise = 0.277n
.param delay_fast_ff_mode_q_fall = 0.279n
.param delay_fast_ff_address_q0_rise = 0.686n
.param delay_fast_ff_address_q0_fall = 0.596n
.param delay_fast_ff_address_q1_rise = 0.685n
.param delay_fast_ff_address_q1_fall = 0.596n
.param delay_fast_ff_address_q2_rise = 0.688n
.param delay_fast_ff_address_q2_fall = 0.598n
.param delay_fast_ff_address_q3_rise = 0.687n
.param delay_fast_ff_address_q3_fall = 0.597n
.param delay_fast_ff_data_q0_rise = 0.429n
.param delay_fast_ff_data_q0_fall = 0.429n
.param delay_fast_ff_data_q1_rise = 0.430n
.param delay_fast_ff_data_q1_fall = 0.430n
.param delay_fast_ff_data_q2_rise = 0.427n
.param delay_fast_ff_data_q2_fall = 0.428n
.param delay_fast_ff_data_q3_rise = 0.428n
.param delay_fast_ff_data_q3_fall = 0.429n
.param delay_fast_ff_data_q4_rise = 0.426n
.param delay_fast_ff_data_q4_fall = 0.427n
.param delay_fast_ff_data_q5_rise = 0.426n
.param delay_fast_ff_data_q5_fall = 0.427n
.param delay_fast_ff_data_q6_rise = 0.428n
.param delay_fast_ff_data_q6_fall = 0.429n
.param delay_fast_ff_data_q7_rise = 0.427n
.param delay_fast_ff_data_q7_fall = 0.428n
.param delay_fast_ff_data_q8_rise = 0.427n
.param delay_fast_ff_data_q8_fall = 0.428n
.param delay_fast_ff_data_q9_rise = 0.429n
.param delay_fast_ff_data_q9_fall = 0.430n
.param delay_fast_ff_data_q10_rise = 0.430n
.param delay_fast_ff_data_q10_fall = 0.430n
.param delay_fast_ff_data_q11_rise = 0.429n
.param delay_fast_ff_data_q11_fall = 0.429n
.param delay_fast_ff_data_q12_rise = 0.427n
.param delay_fast_ff_data_q12_fall = 0.428n
.param delay_fast_ff_data_q13_rise = 0.426n
.param delay_fast_ff_data_q13_fall = 0.427n
.param delay_fast_ff_data_q14_rise = 0.430n
.param delay_fast_ff_data_q14_fall = 0.431n
.param delay_fast_ff_data_q15_rise = 0.429n
.param delay_fast_ff_data_q15_fall = 0.430n
.param delay_fast_ff_address_q_rise = 0.685n
.param delay_fast_ff_address_q_fall = 0.596n
.param delay_fast_ff_data_q_rise = 0.426n
.param delay_fast_ff_data_q_fall = 0.427n
* lv mode, slower of measure_lv_ss_n40C_1v40 and measure_lv_ss_100C_1v40
.param delay_lv_ss_precharge_n_rise = 0.999n
.param delay_lv_ss_precharge_n_fall = 0.743n
.param delay_lv_ss_read_enable_rise = 0.999n
.param delay_lv_ss_read_enable_fall = 0.743n
.param delay_lv_ss_write_enable_rise = 2.082n
.param delay_lv_ss_write_enable_fall = 2.152n
.param delay_lv_ss_sense_start_rise = 0.999n
.param delay_lv_ss_sense_start_fall = 0.743n
.param delay_lv_ss_mode_q_rise = 1.719n
.param delay_lv_ss_mode_q_fall = 1.565n
.param delay_lv_ss_address_q0_rise = 3.870n
.param delay_lv_ss_address_q0_fall = 3.056n
.param delay_lv_ss_address_q1_rise = 3.864n
.param delay_lv_ss_address_q1_fall = 3.054n
.param delay_lv_ss_address_q2_rise = 3.881n
.param delay_lv_ss_address_q2_fall = 3.060n
.param delay_lv_ss_address_q3_rise = 3.876n
.param delay_lv_ss_address_q3_fall = 3.058n
.param delay_lv_ss_data_q0_rise = 2.596n
.param delay_lv_ss_data_q0_fall = 2.369n
.param delay_lv_ss_data_q1_rise = 2.600n
.param delay_lv_ss_data_q1_fall = 2.371n
.param delay_lv_ss_data_q2_rise = 2.583n
.param delay_lv_ss_data_q2_fall = 2.365n
.param delay_lv_ss_data_q3_rise = 2.589n
.param delay_lv_ss_data_q3_fall = 2.366n
.param delay_lv_ss_data_q4_rise = 2.586n
.param delay_lv_ss_data_q4_fall = 2.365n
.param delay_lv_ss_data_q5_rise = 2.584n
.param delay_lv_ss_data_q5_fall = 2.364n
.param delay_lv_ss_data_q6_rise = 2.587n
.param delay_lv_ss_data_q6_fall = 2.366n
.param delay_lv_ss_data_q7_rise = 2.590n
.param delay_lv_ss_data_q7_fall = 2.366n
.param delay_lv_ss_data_q8_rise = 2.585n
.param delay_lv_ss_data_q8_fall = 2.365n
.param delay_lv_ss_data_q9_rise = 2.593n
.param delay_lv_ss_data_q9_fall = 2.368n
.param delay_lv_ss_data_q10_rise = 2.607n
.param delay_lv_ss_data_q10_fall = 2.373n
.param delay_lv_ss_data_q11_rise = 2.599n
.param delay_lv_ss_data_q11_fall = 2.370n
.param delay_lv_ss_data_q12_rise = 2.590n
.param delay_lv_ss_data_q12_fall = 2.366n
.param delay_lv_ss_data_q13_rise = 2.584n
.param delay_lv_ss_data_q13_fall = 2.364n
.param delay_lv_ss_data_q14_rise = 2.600n
.param delay_lv_ss_data_q14_fall = 2.371n
.param delay_lv_ss_data_q15_rise = 2.596n
.param delay_lv_ss_data_q15_fall = 2.369n
.param delay_lv_ss_address_q_rise = 3.881n
.param delay_lv_ss_address_q_fall = 3.060n
.param delay_lv_ss_data_q_rise = 2.607n
.param delay_lv_ss_data_q_fall = 2.373n
* lv mode, faster of measure_lv_ff_n40C_1v65 and measure_lv_ff_100C_1v65
.param delay_lv_ff_precharge_n_rise = 0.236n
.param delay_lv_ff_precharge_n_fall = 0.182n
.param delay_lv_ff_read_enable_rise = 0.236n
.param delay_lv_ff_read_enable_fall = 0.182n
.param delay_lv_ff_write_enable_rise = 0.525n
.param delay_lv_ff_write_enable_fall = 0.499n
.param delay_lv_ff_sense_start_rise = 0.236n
.param delay_lv_ff_sense_start_fall = 0.182n
.param delay_lv_ff_mode_q_rise = 0.352n
.param delay_lv_ff_mode_q_fall = 0.356n
.param delay_lv_ff_address_q0_rise = 0.874n
.param delay_lv_ff_address_q0_fall = 0.766n
.param delay_lv_ff_address_q1_rise = 0.872n
.param delay_lv_ff_address_q1_fall = 0.765n
.param delay_lv_ff_address_q2_rise = 0.876n
.param delay_lv_ff_address_q2_fall = 0.768n
.param delay_lv_ff_address_q3_rise = 0.875n
.param delay_lv_ff_address_q3_fall = 0.767n
.param delay_lv_ff_data_q0_rise = 0.546n
.param delay_lv_ff_data_q0_fall = 0.551n
.param delay_lv_ff_data_q1_rise = 0.547n
.param delay_lv_ff_data_q1_fall = 0.552n
.param delay_lv_ff_data_q2_rise = 0.543n
.param delay_lv_ff_data_q2_fall = 0.549n
.param delay_lv_ff_data_q3_rise = 0.544n
.param delay_lv_ff_data_q3_fall = 0.550n
.param delay_lv_ff_data_q4_rise = 0.543n
.param delay_lv_ff_data_q4_fall = 0.548n
.param delay_lv_ff_data_q5_rise = 0.542n
.param delay_lv_ff_data_q5_fall = 0.548n
.param delay_lv_ff_data_q6_rise = 0.544n
.param delay_lv_ff_data_q6_fall = 0.550n
.param delay_lv_ff_data_q7_rise = 0.544n
.param delay_lv_ff_data_q7_fall = 0.549n
.param delay_lv_ff_data_q8_rise = 0.544n
.param delay_lv_ff_data_q8_fall = 0.549n
.param delay_lv_ff_data_q9_rise = 0.546n
.param delay_lv_ff_data_q9_fall = 0.551n
.param delay_lv_ff_data_q10_rise = 0.548n
.param delay_lv_ff_data_q10_fall = 0.552n
.param delay_lv_ff_data_q11_rise = 0.546n
.param delay_lv_ff_data_q11_fall = 0.550n
.param delay_lv_ff_data_q12_rise = 0.544n
.param delay_lv_ff_data_q12_fall = 0.549n
.param delay_lv_ff_data_q13_rise = 0.542n
.param delay_lv_ff_data_q13_fall = 0.548n
.param delay_lv_ff_data_q14_rise = 0.547n
.param delay_lv_ff_data_q14_fall = 0.552n
.param delay_lv_ff_data_q15_rise = 0.546n
.param delay_lv_ff_data_q15_fall = 0.551n
.param delay_lv_ff_address_q_rise = 0.872n
.param delay_lv_ff_address_q_fall = 0.765n
.param delay_lv_ff_data_q_rise = 0.542n
.param delay_lv_ff_data_q_fall = 0.548n
