* Sequencer clock-to-output delays in ns, written by flow/run.sh (flow/figures.tcl) from
* the routed sequencer with its parasitics and 5 fF on each output, without derate.
* fast mode, slower of measure_fast_ss_n40C_1v60 and measure_fast_ss_100C_1v60
.param delay_fast_ss_precharge_n_rise = 1.422n
.param delay_fast_ss_precharge_n_fall = 1.433n
.param delay_fast_ss_read_enable_rise = 1.422n
.param delay_fast_ss_read_enable_fall = 1.433n
.param delay_fast_ss_write_enable_rise = 1.565n
.param delay_fast_ss_write_enable_fall = 1.579n
.param delay_fast_ss_sense_start_rise = 1.422n
.param delay_fast_ss_sense_start_fall = 1.433n
.param delay_fast_ss_mode_q_rise = 1.186n
.param delay_fast_ss_mode_q_fall = 1.050n
.param delay_fast_ss_address_q0_rise = 1.162n
.param delay_fast_ss_address_q0_fall = 1.080n
.param delay_fast_ss_address_q1_rise = 1.163n
.param delay_fast_ss_address_q1_fall = 1.080n
.param delay_fast_ss_address_q2_rise = 1.155n
.param delay_fast_ss_address_q2_fall = 1.073n
.param delay_fast_ss_address_q3_rise = 1.167n
.param delay_fast_ss_address_q3_fall = 1.082n
.param delay_fast_ss_data_q0_rise = 1.638n
.param delay_fast_ss_data_q0_fall = 1.565n
.param delay_fast_ss_data_q1_rise = 1.643n
.param delay_fast_ss_data_q1_fall = 1.567n
.param delay_fast_ss_data_q2_rise = 1.641n
.param delay_fast_ss_data_q2_fall = 1.567n
.param delay_fast_ss_data_q3_rise = 1.642n
.param delay_fast_ss_data_q3_fall = 1.567n
.param delay_fast_ss_data_q4_rise = 1.639n
.param delay_fast_ss_data_q4_fall = 1.566n
.param delay_fast_ss_data_q5_rise = 1.635n
.param delay_fast_ss_data_q5_fall = 1.564n
.param delay_fast_ss_data_q6_rise = 1.641n
.param delay_fast_ss_data_q6_fall = 1.566n
.param delay_fast_ss_data_q7_rise = 1.639n
.param delay_fast_ss_data_q7_fall = 1.566n
.param delay_fast_ss_data_q8_rise = 1.634n
.param delay_fast_ss_data_q8_fall = 1.563n
.param delay_fast_ss_data_q9_rise = 1.643n
.param delay_fast_ss_data_q9_fall = 1.567n
.param delay_fast_ss_data_q10_rise = 1.637n
.param delay_fast_ss_data_q10_fall = 1.564n
.param delay_fast_ss_data_q11_rise = 1.637n
.param delay_fast_ss_data_q11_fall = 1.565n
.param delay_fast_ss_data_q12_rise = 1.642n
.param delay_fast_ss_data_q12_fall = 1.567n
.param delay_fast_ss_data_q13_rise = 1.643n
.param delay_fast_ss_data_q13_fall = 1.567n
.param delay_fast_ss_data_q14_rise = 1.638n
.param delay_fast_ss_data_q14_fall = 1.565n
.param delay_fast_ss_data_q15_rise = 1.644n
.param delay_fast_ss_data_q15_fall = 1.568n
.param delay_fast_ss_address_q_rise = 1.167n
.param delay_fast_ss_address_q_fall = 1.082n
.param delay_fast_ss_data_q_rise = 1.644n
.param delay_fast_ss_data_q_fall = 1.568n
* fast mode, faster of measure_fast_ff_n40C_1v95 and measure_fast_ff_100C_1v95
.param delay_fast_ff_precharge_n_rise = 0.461n
.param delay_fast_ff_precharge_n_fall = 0.456n
.param delay_fast_ff_read_enable_rise = 0.461n
.param delay_fast_ff_read_enable_fall = 0.456n
.param delay_fast_ff_write_enable_rise = 0.498n
.param delay_fast_ff_write_enable_fall = 0.497n
.param delay_fast_ff_sense_start_rise = 0.461n
.param delay_fast_ff_sense_start_fall = 0.456n
.param delay_fast_ff_mode_q_rise = 0.358n
.param delay_fast_ff_mode_q_fall = 0.345n
.param delay_fast_ff_address_q0_rise = 0.352n
.param delay_fast_ff_address_q0_fall = 0.350n
.param delay_fast_ff_address_q1_rise = 0.352n
.param delay_fast_ff_address_q1_fall = 0.351n
.param delay_fast_ff_address_q2_rise = 0.349n
.param delay_fast_ff_address_q2_fall = 0.347n
.param delay_fast_ff_address_q3_rise = 0.354n
.param delay_fast_ff_address_q3_fall = 0.351n
.param delay_fast_ff_data_q0_rise = 0.501n
.param delay_fast_ff_data_q0_fall = 0.501n
.param delay_fast_ff_data_q1_rise = 0.503n
.param delay_fast_ff_data_q1_fall = 0.502n
.param delay_fast_ff_data_q2_rise = 0.502n
.param delay_fast_ff_data_q2_fall = 0.503n
.param delay_fast_ff_data_q3_rise = 0.503n
.param delay_fast_ff_data_q3_fall = 0.503n
.param delay_fast_ff_data_q4_rise = 0.502n
.param delay_fast_ff_data_q4_fall = 0.502n
.param delay_fast_ff_data_q5_rise = 0.500n
.param delay_fast_ff_data_q5_fall = 0.501n
.param delay_fast_ff_data_q6_rise = 0.502n
.param delay_fast_ff_data_q6_fall = 0.502n
.param delay_fast_ff_data_q7_rise = 0.502n
.param delay_fast_ff_data_q7_fall = 0.502n
.param delay_fast_ff_data_q8_rise = 0.500n
.param delay_fast_ff_data_q8_fall = 0.501n
.param delay_fast_ff_data_q9_rise = 0.503n
.param delay_fast_ff_data_q9_fall = 0.503n
.param delay_fast_ff_data_q10_rise = 0.500n
.param delay_fast_ff_data_q10_fall = 0.501n
.param delay_fast_ff_data_q11_rise = 0.501n
.param delay_fast_ff_data_q11_fall = 0.501n
.param delay_fast_ff_data_q12_rise = 0.502n
.param delay_fast_ff_data_q12_fall = 0.502n
.param delay_fast_ff_data_q13_rise = 0.503n
.param delay_fast_ff_data_q13_fall = 0.503n
.param delay_fast_ff_data_q14_rise = 0.501n
.param delay_fast_ff_data_q14_fall = 0.501n
.param delay_fast_ff_data_q15_rise = 0.503n
.param delay_fast_ff_data_q15_fall = 0.503n
.param delay_fast_ff_address_q_rise = 0.349n
.param delay_fast_ff_address_q_fall = 0.347n
.param delay_fast_ff_data_q_rise = 0.500n
.param delay_fast_ff_data_q_fall = 0.501n
* lv mode, slower of measure_lv_ss_n40C_1v40 and measure_lv_ss_100C_1v40
.param delay_lv_ss_precharge_n_rise = 2.387n
.param delay_lv_ss_precharge_n_fall = 2.436n
.param delay_lv_ss_read_enable_rise = 2.387n
.param delay_lv_ss_read_enable_fall = 2.436n
.param delay_lv_ss_write_enable_rise = 2.635n
.param delay_lv_ss_write_enable_fall = 2.690n
.param delay_lv_ss_sense_start_rise = 2.387n
.param delay_lv_ss_sense_start_fall = 2.436n
.param delay_lv_ss_mode_q_rise = 2.106n
.param delay_lv_ss_mode_q_fall = 1.756n
.param delay_lv_ss_address_q0_rise = 2.063n
.param delay_lv_ss_address_q0_fall = 1.818n
.param delay_lv_ss_address_q1_rise = 2.064n
.param delay_lv_ss_address_q1_fall = 1.819n
.param delay_lv_ss_address_q2_rise = 2.053n
.param delay_lv_ss_address_q2_fall = 1.809n
.param delay_lv_ss_address_q3_rise = 2.071n
.param delay_lv_ss_address_q3_fall = 1.821n
.param delay_lv_ss_data_q0_rise = 2.897n
.param delay_lv_ss_data_q0_fall = 2.671n
.param delay_lv_ss_data_q1_rise = 2.907n
.param delay_lv_ss_data_q1_fall = 2.674n
.param delay_lv_ss_data_q2_rise = 2.902n
.param delay_lv_ss_data_q2_fall = 2.673n
.param delay_lv_ss_data_q3_rise = 2.904n
.param delay_lv_ss_data_q3_fall = 2.674n
.param delay_lv_ss_data_q4_rise = 2.899n
.param delay_lv_ss_data_q4_fall = 2.672n
.param delay_lv_ss_data_q5_rise = 2.891n
.param delay_lv_ss_data_q5_fall = 2.669n
.param delay_lv_ss_data_q6_rise = 2.903n
.param delay_lv_ss_data_q6_fall = 2.673n
.param delay_lv_ss_data_q7_rise = 2.899n
.param delay_lv_ss_data_q7_fall = 2.672n
.param delay_lv_ss_data_q8_rise = 2.890n
.param delay_lv_ss_data_q8_fall = 2.669n
.param delay_lv_ss_data_q9_rise = 2.905n
.param delay_lv_ss_data_q9_fall = 2.674n
.param delay_lv_ss_data_q10_rise = 2.896n
.param delay_lv_ss_data_q10_fall = 2.670n
.param delay_lv_ss_data_q11_rise = 2.897n
.param delay_lv_ss_data_q11_fall = 2.670n
.param delay_lv_ss_data_q12_rise = 2.905n
.param delay_lv_ss_data_q12_fall = 2.674n
.param delay_lv_ss_data_q13_rise = 2.906n
.param delay_lv_ss_data_q13_fall = 2.674n
.param delay_lv_ss_data_q14_rise = 2.897n
.param delay_lv_ss_data_q14_fall = 2.671n
.param delay_lv_ss_data_q15_rise = 2.909n
.param delay_lv_ss_data_q15_fall = 2.675n
.param delay_lv_ss_address_q_rise = 2.071n
.param delay_lv_ss_address_q_fall = 1.821n
.param delay_lv_ss_data_q_rise = 2.909n
.param delay_lv_ss_data_q_fall = 2.675n
* lv mode, faster of measure_lv_ff_n40C_1v65 and measure_lv_ff_100C_1v65
.param delay_lv_ff_precharge_n_rise = 0.588n
.param delay_lv_ff_precharge_n_fall = 0.579n
.param delay_lv_ff_read_enable_rise = 0.588n
.param delay_lv_ff_read_enable_fall = 0.579n
.param delay_lv_ff_write_enable_rise = 0.638n
.param delay_lv_ff_write_enable_fall = 0.631n
.param delay_lv_ff_sense_start_rise = 0.588n
.param delay_lv_ff_sense_start_fall = 0.579n
.param delay_lv_ff_mode_q_rise = 0.455n
.param delay_lv_ff_mode_q_fall = 0.449n
.param delay_lv_ff_address_q0_rise = 0.451n
.param delay_lv_ff_address_q0_fall = 0.453n
.param delay_lv_ff_address_q1_rise = 0.451n
.param delay_lv_ff_address_q1_fall = 0.454n
.param delay_lv_ff_address_q2_rise = 0.447n
.param delay_lv_ff_address_q2_fall = 0.450n
.param delay_lv_ff_address_q3_rise = 0.452n
.param delay_lv_ff_address_q3_fall = 0.455n
.param delay_lv_ff_data_q0_rise = 0.643n
.param delay_lv_ff_data_q0_fall = 0.648n
.param delay_lv_ff_data_q1_rise = 0.645n
.param delay_lv_ff_data_q1_fall = 0.649n
.param delay_lv_ff_data_q2_rise = 0.645n
.param delay_lv_ff_data_q2_fall = 0.649n
.param delay_lv_ff_data_q3_rise = 0.645n
.param delay_lv_ff_data_q3_fall = 0.650n
.param delay_lv_ff_data_q4_rise = 0.644n
.param delay_lv_ff_data_q4_fall = 0.649n
.param delay_lv_ff_data_q5_rise = 0.642n
.param delay_lv_ff_data_q5_fall = 0.647n
.param delay_lv_ff_data_q6_rise = 0.645n
.param delay_lv_ff_data_q6_fall = 0.649n
.param delay_lv_ff_data_q7_rise = 0.644n
.param delay_lv_ff_data_q7_fall = 0.649n
.param delay_lv_ff_data_q8_rise = 0.642n
.param delay_lv_ff_data_q8_fall = 0.647n
.param delay_lv_ff_data_q9_rise = 0.646n
.param delay_lv_ff_data_q9_fall = 0.650n
.param delay_lv_ff_data_q10_rise = 0.643n
.param delay_lv_ff_data_q10_fall = 0.648n
.param delay_lv_ff_data_q11_rise = 0.643n
.param delay_lv_ff_data_q11_fall = 0.648n
.param delay_lv_ff_data_q12_rise = 0.645n
.param delay_lv_ff_data_q12_fall = 0.649n
.param delay_lv_ff_data_q13_rise = 0.645n
.param delay_lv_ff_data_q13_fall = 0.650n
.param delay_lv_ff_data_q14_rise = 0.643n
.param delay_lv_ff_data_q14_fall = 0.648n
.param delay_lv_ff_data_q15_rise = 0.646n
.param delay_lv_ff_data_q15_fall = 0.650n
.param delay_lv_ff_address_q_rise = 0.447n
.param delay_lv_ff_address_q_fall = 0.450n
.param delay_lv_ff_data_q_rise = 0.642n
.param delay_lv_ff_data_q_fall = 0.647n
