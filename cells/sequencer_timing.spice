* Sequencer clock-to-output delays in ns, written by flow/run.sh (flow/figures.tcl) from
* the routed sequencer with its parasitics and 5 fF on each output, without derate.
* fast mode, slower of measure_fast_ss_n40C_1v60 and measure_fast_ss_100C_1v60
.param delay_fast_ss_precharge_n_rise = 16.385n
.param delay_fast_ss_precharge_n_fall = 1.544n
.param delay_fast_ss_read_enable_rise = 16.385n
.param delay_fast_ss_read_enable_fall = 1.544n
.param delay_fast_ss_write_enable_rise = 16.478n
.param delay_fast_ss_write_enable_fall = 1.638n
.param delay_fast_ss_sense_start_rise = 16.385n
.param delay_fast_ss_sense_start_fall = 1.544n
.param delay_fast_ss_mode_q_rise = 1.165n
.param delay_fast_ss_mode_q_fall = 1.023n
.param delay_fast_ss_address_q0_rise = 1.161n
.param delay_fast_ss_address_q0_fall = 1.080n
.param delay_fast_ss_address_q1_rise = 1.130n
.param delay_fast_ss_address_q1_fall = 1.046n
.param delay_fast_ss_address_q2_rise = 1.167n
.param delay_fast_ss_address_q2_fall = 1.082n
.param delay_fast_ss_address_q3_rise = 1.122n
.param delay_fast_ss_address_q3_fall = 1.042n
.param delay_fast_ss_data_q0_rise = 1.654n
.param delay_fast_ss_data_q0_fall = 1.580n
.param delay_fast_ss_data_q1_rise = 1.655n
.param delay_fast_ss_data_q1_fall = 1.581n
.param delay_fast_ss_data_q2_rise = 1.661n
.param delay_fast_ss_data_q2_fall = 1.583n
.param delay_fast_ss_data_q3_rise = 1.655n
.param delay_fast_ss_data_q3_fall = 1.581n
.param delay_fast_ss_data_q4_rise = 1.651n
.param delay_fast_ss_data_q4_fall = 1.579n
.param delay_fast_ss_data_q5_rise = 1.652n
.param delay_fast_ss_data_q5_fall = 1.579n
.param delay_fast_ss_data_q6_rise = 1.655n
.param delay_fast_ss_data_q6_fall = 1.581n
.param delay_fast_ss_data_q7_rise = 1.649n
.param delay_fast_ss_data_q7_fall = 1.578n
.param delay_fast_ss_data_q8_rise = 1.658n
.param delay_fast_ss_data_q8_fall = 1.582n
.param delay_fast_ss_data_q9_rise = 1.653n
.param delay_fast_ss_data_q9_fall = 1.579n
.param delay_fast_ss_data_q10_rise = 1.650n
.param delay_fast_ss_data_q10_fall = 1.578n
.param delay_fast_ss_data_q11_rise = 1.649n
.param delay_fast_ss_data_q11_fall = 1.578n
.param delay_fast_ss_data_q12_rise = 1.656n
.param delay_fast_ss_data_q12_fall = 1.580n
.param delay_fast_ss_data_q13_rise = 1.649n
.param delay_fast_ss_data_q13_fall = 1.577n
.param delay_fast_ss_data_q14_rise = 1.656n
.param delay_fast_ss_data_q14_fall = 1.581n
.param delay_fast_ss_data_q15_rise = 1.657n
.param delay_fast_ss_data_q15_fall = 1.582n
.param delay_fast_ss_address_q_rise = 1.167n
.param delay_fast_ss_address_q_fall = 1.082n
.param delay_fast_ss_data_q_rise = 1.661n
.param delay_fast_ss_data_q_fall = 1.583n
* fast mode, faster of measure_fast_ff_n40C_1v95 and measure_fast_ff_100C_1v95
.param delay_fast_ff_precharge_n_rise = 0.488n
.param delay_fast_ff_precharge_n_fall = 0.487n
.param delay_fast_ff_read_enable_rise = 0.488n
.param delay_fast_ff_read_enable_fall = 0.487n
.param delay_fast_ff_write_enable_rise = 0.511n
.param delay_fast_ff_write_enable_fall = 0.511n
.param delay_fast_ff_sense_start_rise = 0.488n
.param delay_fast_ff_sense_start_fall = 0.487n
.param delay_fast_ff_mode_q_rise = 0.353n
.param delay_fast_ff_mode_q_fall = 0.339n
.param delay_fast_ff_address_q0_rise = 0.351n
.param delay_fast_ff_address_q0_fall = 0.350n
.param delay_fast_ff_address_q1_rise = 0.342n
.param delay_fast_ff_address_q1_fall = 0.340n
.param delay_fast_ff_address_q2_rise = 0.353n
.param delay_fast_ff_address_q2_fall = 0.351n
.param delay_fast_ff_address_q3_rise = 0.339n
.param delay_fast_ff_address_q3_fall = 0.338n
.param delay_fast_ff_data_q0_rise = 0.507n
.param delay_fast_ff_data_q0_fall = 0.507n
.param delay_fast_ff_data_q1_rise = 0.507n
.param delay_fast_ff_data_q1_fall = 0.507n
.param delay_fast_ff_data_q2_rise = 0.509n
.param delay_fast_ff_data_q2_fall = 0.508n
.param delay_fast_ff_data_q3_rise = 0.507n
.param delay_fast_ff_data_q3_fall = 0.507n
.param delay_fast_ff_data_q4_rise = 0.506n
.param delay_fast_ff_data_q4_fall = 0.506n
.param delay_fast_ff_data_q5_rise = 0.506n
.param delay_fast_ff_data_q5_fall = 0.506n
.param delay_fast_ff_data_q6_rise = 0.507n
.param delay_fast_ff_data_q6_fall = 0.507n
.param delay_fast_ff_data_q7_rise = 0.505n
.param delay_fast_ff_data_q7_fall = 0.506n
.param delay_fast_ff_data_q8_rise = 0.508n
.param delay_fast_ff_data_q8_fall = 0.507n
.param delay_fast_ff_data_q9_rise = 0.506n
.param delay_fast_ff_data_q9_fall = 0.506n
.param delay_fast_ff_data_q10_rise = 0.504n
.param delay_fast_ff_data_q10_fall = 0.505n
.param delay_fast_ff_data_q11_rise = 0.504n
.param delay_fast_ff_data_q11_fall = 0.505n
.param delay_fast_ff_data_q12_rise = 0.506n
.param delay_fast_ff_data_q12_fall = 0.507n
.param delay_fast_ff_data_q13_rise = 0.504n
.param delay_fast_ff_data_q13_fall = 0.505n
.param delay_fast_ff_data_q14_rise = 0.507n
.param delay_fast_ff_data_q14_fall = 0.507n
.param delay_fast_ff_data_q15_rise = 0.508n
.param delay_fast_ff_data_q15_fall = 0.507n
.param delay_fast_ff_address_q_rise = 0.339n
.param delay_fast_ff_address_q_fall = 0.338n
.param delay_fast_ff_data_q_rise = 0.504n
.param delay_fast_ff_data_q_fall = 0.505n
* lv mode, slower of measure_lv_ss_n40C_1v40 and measure_lv_ss_100C_1v40
.param delay_lv_ss_precharge_n_rise = 77.326n
.param delay_lv_ss_precharge_n_fall = 2.644n
.param delay_lv_ss_read_enable_rise = 77.326n
.param delay_lv_ss_read_enable_fall = 2.644n
.param delay_lv_ss_write_enable_rise = 77.476n
.param delay_lv_ss_write_enable_fall = 2.805n
.param delay_lv_ss_sense_start_rise = 77.326n
.param delay_lv_ss_sense_start_fall = 2.644n
.param delay_lv_ss_mode_q_rise = 2.068n
.param delay_lv_ss_mode_q_fall = 1.708n
.param delay_lv_ss_address_q0_rise = 2.060n
.param delay_lv_ss_address_q0_fall = 1.817n
.param delay_lv_ss_address_q1_rise = 2.007n
.param delay_lv_ss_address_q1_fall = 1.758n
.param delay_lv_ss_address_q2_rise = 2.071n
.param delay_lv_ss_address_q2_fall = 1.821n
.param delay_lv_ss_address_q3_rise = 1.994n
.param delay_lv_ss_address_q3_fall = 1.753n
.param delay_lv_ss_data_q0_rise = 2.925n
.param delay_lv_ss_data_q0_fall = 2.696n
.param delay_lv_ss_data_q1_rise = 2.927n
.param delay_lv_ss_data_q1_fall = 2.697n
.param delay_lv_ss_data_q2_rise = 2.937n
.param delay_lv_ss_data_q2_fall = 2.701n
.param delay_lv_ss_data_q3_rise = 2.927n
.param delay_lv_ss_data_q3_fall = 2.697n
.param delay_lv_ss_data_q4_rise = 2.920n
.param delay_lv_ss_data_q4_fall = 2.694n
.param delay_lv_ss_data_q5_rise = 2.920n
.param delay_lv_ss_data_q5_fall = 2.695n
.param delay_lv_ss_data_q6_rise = 2.926n
.param delay_lv_ss_data_q6_fall = 2.697n
.param delay_lv_ss_data_q7_rise = 2.916n
.param delay_lv_ss_data_q7_fall = 2.693n
.param delay_lv_ss_data_q8_rise = 2.933n
.param delay_lv_ss_data_q8_fall = 2.699n
.param delay_lv_ss_data_q9_rise = 2.923n
.param delay_lv_ss_data_q9_fall = 2.695n
.param delay_lv_ss_data_q10_rise = 2.917n
.param delay_lv_ss_data_q10_fall = 2.693n
.param delay_lv_ss_data_q11_rise = 2.917n
.param delay_lv_ss_data_q11_fall = 2.693n
.param delay_lv_ss_data_q12_rise = 2.928n
.param delay_lv_ss_data_q12_fall = 2.697n
.param delay_lv_ss_data_q13_rise = 2.916n
.param delay_lv_ss_data_q13_fall = 2.692n
.param delay_lv_ss_data_q14_rise = 2.929n
.param delay_lv_ss_data_q14_fall = 2.698n
.param delay_lv_ss_data_q15_rise = 2.931n
.param delay_lv_ss_data_q15_fall = 2.698n
.param delay_lv_ss_address_q_rise = 2.071n
.param delay_lv_ss_address_q_fall = 1.821n
.param delay_lv_ss_data_q_rise = 2.937n
.param delay_lv_ss_data_q_fall = 2.701n
* lv mode, faster of measure_lv_ff_n40C_1v65 and measure_lv_ff_100C_1v65
.param delay_lv_ff_precharge_n_rise = 0.633n
.param delay_lv_ff_precharge_n_fall = 0.616n
.param delay_lv_ff_read_enable_rise = 0.633n
.param delay_lv_ff_read_enable_fall = 0.616n
.param delay_lv_ff_write_enable_rise = 0.663n
.param delay_lv_ff_write_enable_fall = 0.647n
.param delay_lv_ff_sense_start_rise = 0.633n
.param delay_lv_ff_sense_start_fall = 0.616n
.param delay_lv_ff_mode_q_rise = 0.449n
.param delay_lv_ff_mode_q_fall = 0.442n
.param delay_lv_ff_address_q0_rise = 0.450n
.param delay_lv_ff_address_q0_fall = 0.453n
.param delay_lv_ff_address_q1_rise = 0.439n
.param delay_lv_ff_address_q1_fall = 0.441n
.param delay_lv_ff_address_q2_rise = 0.452n
.param delay_lv_ff_address_q2_fall = 0.454n
.param delay_lv_ff_address_q3_rise = 0.436n
.param delay_lv_ff_address_q3_fall = 0.439n
.param delay_lv_ff_data_q0_rise = 0.650n
.param delay_lv_ff_data_q0_fall = 0.655n
.param delay_lv_ff_data_q1_rise = 0.650n
.param delay_lv_ff_data_q1_fall = 0.655n
.param delay_lv_ff_data_q2_rise = 0.653n
.param delay_lv_ff_data_q2_fall = 0.656n
.param delay_lv_ff_data_q3_rise = 0.650n
.param delay_lv_ff_data_q3_fall = 0.655n
.param delay_lv_ff_data_q4_rise = 0.649n
.param delay_lv_ff_data_q4_fall = 0.654n
.param delay_lv_ff_data_q5_rise = 0.649n
.param delay_lv_ff_data_q5_fall = 0.654n
.param delay_lv_ff_data_q6_rise = 0.650n
.param delay_lv_ff_data_q6_fall = 0.655n
.param delay_lv_ff_data_q7_rise = 0.648n
.param delay_lv_ff_data_q7_fall = 0.653n
.param delay_lv_ff_data_q8_rise = 0.651n
.param delay_lv_ff_data_q8_fall = 0.655n
.param delay_lv_ff_data_q9_rise = 0.649n
.param delay_lv_ff_data_q9_fall = 0.654n
.param delay_lv_ff_data_q10_rise = 0.648n
.param delay_lv_ff_data_q10_fall = 0.653n
.param delay_lv_ff_data_q11_rise = 0.648n
.param delay_lv_ff_data_q11_fall = 0.653n
.param delay_lv_ff_data_q12_rise = 0.650n
.param delay_lv_ff_data_q12_fall = 0.654n
.param delay_lv_ff_data_q13_rise = 0.647n
.param delay_lv_ff_data_q13_fall = 0.652n
.param delay_lv_ff_data_q14_rise = 0.650n
.param delay_lv_ff_data_q14_fall = 0.655n
.param delay_lv_ff_data_q15_rise = 0.651n
.param delay_lv_ff_data_q15_fall = 0.655n
.param delay_lv_ff_address_q_rise = 0.436n
.param delay_lv_ff_address_q_fall = 0.439n
.param delay_lv_ff_data_q_rise = 0.647n
.param delay_lv_ff_data_q_fall = 0.652n
