* Sequencer output delays in ns, written by flow/run.sh (flow/figures.tcl) from the routed
* sequencer with its parasitics and 5 fF on each output, without derate. Each counts from the
* clk edge that moves it, address_q from the falling edge with its address pin moving there.
* fast mode, slower of measure_fast_ss_n40C_1v60 and measure_fast_ss_100C_1v60
.param delay_fast_ss_precharge_n_rise = 0.620n
.param delay_fast_ss_precharge_n_fall = 0.508n
.param delay_fast_ss_read_enable_rise = 0.620n
.param delay_fast_ss_read_enable_fall = 0.508n
.param delay_fast_ss_write_enable_rise = 1.274n
.param delay_fast_ss_write_enable_fall = 1.344n
.param delay_fast_ss_sense_start_rise = 0.620n
.param delay_fast_ss_sense_start_fall = 0.508n
.param delay_fast_ss_mode_q_rise = 0.950n
.param delay_fast_ss_mode_q_fall = 0.905n
.param delay_fast_ss_address_q0_rise = 2.172n
.param delay_fast_ss_address_q0_fall = 1.782n
.param delay_fast_ss_address_q1_rise = 2.163n
.param delay_fast_ss_address_q1_fall = 1.779n
.param delay_fast_ss_address_q2_rise = 2.177n
.param delay_fast_ss_address_q2_fall = 1.785n
.param delay_fast_ss_address_q3_rise = 2.167n
.param delay_fast_ss_address_q3_fall = 1.780n
.param delay_fast_ss_data_q0_rise = 1.403n
.param delay_fast_ss_data_q0_fall = 1.329n
.param delay_fast_ss_data_q1_rise = 1.404n
.param delay_fast_ss_data_q1_fall = 1.329n
.param delay_fast_ss_data_q2_rise = 1.406n
.param delay_fast_ss_data_q2_fall = 1.330n
.param delay_fast_ss_data_q3_rise = 1.401n
.param delay_fast_ss_data_q3_fall = 1.328n
.param delay_fast_ss_data_q4_rise = 1.395n
.param delay_fast_ss_data_q4_fall = 1.325n
.param delay_fast_ss_data_q5_rise = 1.405n
.param delay_fast_ss_data_q5_fall = 1.330n
.param delay_fast_ss_data_q6_rise = 1.406n
.param delay_fast_ss_data_q6_fall = 1.330n
.param delay_fast_ss_data_q7_rise = 1.403n
.param delay_fast_ss_data_q7_fall = 1.330n
.param delay_fast_ss_data_q8_rise = 1.398n
.param delay_fast_ss_data_q8_fall = 1.327n
.param delay_fast_ss_data_q9_rise = 1.396n
.param delay_fast_ss_data_q9_fall = 1.326n
.param delay_fast_ss_data_q10_rise = 1.399n
.param delay_fast_ss_data_q10_fall = 1.327n
.param delay_fast_ss_data_q11_rise = 1.406n
.param delay_fast_ss_data_q11_fall = 1.331n
.param delay_fast_ss_data_q12_rise = 1.405n
.param delay_fast_ss_data_q12_fall = 1.330n
.param delay_fast_ss_data_q13_rise = 1.404n
.param delay_fast_ss_data_q13_fall = 1.330n
.param delay_fast_ss_data_q14_rise = 1.404n
.param delay_fast_ss_data_q14_fall = 1.330n
.param delay_fast_ss_data_q15_rise = 1.401n
.param delay_fast_ss_data_q15_fall = 1.328n
.param delay_fast_ss_address_q_rise = 2.177n
.param delay_fast_ss_address_q_fall = 1.785n
.param delay_fast_ss_data_q_rise = 1.406n
.param delay_fast_ss_data_q_fall = 1.331n
* fast mode, faster of measure_fast_ff_n40C_1v95 and measure_fast_ff_100C_1v95
.param delay_fast_ff_precharge_n_rise = 0.189n
.param delay_fast_ff_precharge_n_fall = 0.164n
.param delay_fast_ff_read_enable_rise = 0.189n
.param delay_fast_ff_read_enable_fall = 0.164n
.param delay_fast_ff_write_enable_rise = 0.413n
.param delay_fast_ff_write_enable_fall = 0.419n
.param delay_fast_ff_sense_start_rise = 0.189n
.param delay_fast_ff_sense_start_fall = 0.164n
.param delay_fast_ff_mode_q_rise = 0.275n
.param delay_fast_ff_mode_q_fall = 0.277n
.param delay_fast_ff_address_q0_rise = 0.666n
.param delay_fast_ff_address_q0_fall = 0.575n
.param delay_fast_ff_address_q1_rise = 0.662n
.param delay_fast_ff_address_q1_fall = 0.573n
.param delay_fast_ff_address_q2_rise = 0.667n
.param delay_fast_ff_address_q2_fall = 0.576n
.param delay_fast_ff_address_q3_rise = 0.664n
.param delay_fast_ff_address_q3_fall = 0.574n
.param delay_fast_ff_data_q0_rise = 0.417n
.param delay_fast_ff_data_q0_fall = 0.417n
.param delay_fast_ff_data_q1_rise = 0.417n
.param delay_fast_ff_data_q1_fall = 0.417n
.param delay_fast_ff_data_q2_rise = 0.417n
.param delay_fast_ff_data_q2_fall = 0.417n
.param delay_fast_ff_data_q3_rise = 0.416n
.param delay_fast_ff_data_q3_fall = 0.417n
.param delay_fast_ff_data_q4_rise = 0.413n
.param delay_fast_ff_data_q4_fall = 0.415n
.param delay_fast_ff_data_q5_rise = 0.418n
.param delay_fast_ff_data_q5_fall = 0.418n
.param delay_fast_ff_data_q6_rise = 0.417n
.param delay_fast_ff_data_q6_fall = 0.417n
.param delay_fast_ff_data_q7_rise = 0.417n
.param delay_fast_ff_data_q7_fall = 0.417n
.param delay_fast_ff_data_q8_rise = 0.415n
.param delay_fast_ff_data_q8_fall = 0.416n
.param delay_fast_ff_data_q9_rise = 0.414n
.param delay_fast_ff_data_q9_fall = 0.415n
.param delay_fast_ff_data_q10_rise = 0.415n
.param delay_fast_ff_data_q10_fall = 0.416n
.param delay_fast_ff_data_q11_rise = 0.418n
.param delay_fast_ff_data_q11_fall = 0.418n
.param delay_fast_ff_data_q12_rise = 0.418n
.param delay_fast_ff_data_q12_fall = 0.418n
.param delay_fast_ff_data_q13_rise = 0.417n
.param delay_fast_ff_data_q13_fall = 0.417n
.param delay_fast_ff_data_q14_rise = 0.417n
.param delay_fast_ff_data_q14_fall = 0.417n
.param delay_fast_ff_data_q15_rise = 0.416n
.param delay_fast_ff_data_q15_fall = 0.416n
.param delay_fast_ff_address_q_rise = 0.662n
.param delay_fast_ff_address_q_fall = 0.573n
.param delay_fast_ff_data_q_rise = 0.413n
.param delay_fast_ff_data_q_fall = 0.415n
* lv mode, slower of measure_lv_ss_n40C_1v40 and measure_lv_ss_100C_1v40
.param delay_lv_ss_precharge_n_rise = 1.045n
.param delay_lv_ss_precharge_n_fall = 0.885n
.param delay_lv_ss_read_enable_rise = 1.045n
.param delay_lv_ss_read_enable_fall = 0.885n
.param delay_lv_ss_write_enable_rise = 2.115n
.param delay_lv_ss_write_enable_fall = 2.321n
.param delay_lv_ss_sense_start_rise = 1.045n
.param delay_lv_ss_sense_start_fall = 0.885n
.param delay_lv_ss_mode_q_rise = 1.708n
.param delay_lv_ss_mode_q_fall = 1.548n
.param delay_lv_ss_address_q0_rise = 3.797n
.param delay_lv_ss_address_q0_fall = 2.979n
.param delay_lv_ss_address_q1_rise = 3.781n
.param delay_lv_ss_address_q1_fall = 2.973n
.param delay_lv_ss_address_q2_rise = 3.806n
.param delay_lv_ss_address_q2_fall = 2.982n
.param delay_lv_ss_address_q3_rise = 3.787n
.param delay_lv_ss_address_q3_fall = 2.975n
.param delay_lv_ss_data_q0_rise = 2.511n
.param delay_lv_ss_data_q0_fall = 2.282n
.param delay_lv_ss_data_q1_rise = 2.511n
.param delay_lv_ss_data_q1_fall = 2.282n
.param delay_lv_ss_data_q2_rise = 2.516n
.param delay_lv_ss_data_q2_fall = 2.284n
.param delay_lv_ss_data_q3_rise = 2.506n
.param delay_lv_ss_data_q3_fall = 2.280n
.param delay_lv_ss_data_q4_rise = 2.496n
.param delay_lv_ss_data_q4_fall = 2.276n
.param delay_lv_ss_data_q5_rise = 2.514n
.param delay_lv_ss_data_q5_fall = 2.284n
.param delay_lv_ss_data_q6_rise = 2.515n
.param delay_lv_ss_data_q6_fall = 2.284n
.param delay_lv_ss_data_q7_rise = 2.510n
.param delay_lv_ss_data_q7_fall = 2.282n
.param delay_lv_ss_data_q8_rise = 2.501n
.param delay_lv_ss_data_q8_fall = 2.279n
.param delay_lv_ss_data_q9_rise = 2.497n
.param delay_lv_ss_data_q9_fall = 2.277n
.param delay_lv_ss_data_q10_rise = 2.503n
.param delay_lv_ss_data_q10_fall = 2.279n
.param delay_lv_ss_data_q11_rise = 2.515n
.param delay_lv_ss_data_q11_fall = 2.284n
.param delay_lv_ss_data_q12_rise = 2.513n
.param delay_lv_ss_data_q12_fall = 2.283n
.param delay_lv_ss_data_q13_rise = 2.511n
.param delay_lv_ss_data_q13_fall = 2.283n
.param delay_lv_ss_data_q14_rise = 2.512n
.param delay_lv_ss_data_q14_fall = 2.283n
.param delay_lv_ss_data_q15_rise = 2.506n
.param delay_lv_ss_data_q15_fall = 2.280n
.param delay_lv_ss_address_q_rise = 3.806n
.param delay_lv_ss_address_q_fall = 2.982n
.param delay_lv_ss_data_q_rise = 2.516n
.param delay_lv_ss_data_q_fall = 2.284n
* lv mode, faster of measure_lv_ff_n40C_1v65 and measure_lv_ff_100C_1v65
.param delay_lv_ff_precharge_n_rise = 0.250n
.param delay_lv_ff_precharge_n_fall = 0.203n
.param delay_lv_ff_read_enable_rise = 0.250n
.param delay_lv_ff_read_enable_fall = 0.203n
.param delay_lv_ff_write_enable_rise = 0.540n
.param delay_lv_ff_write_enable_fall = 0.528n
.param delay_lv_ff_sense_start_rise = 0.250n
.param delay_lv_ff_sense_start_fall = 0.203n
.param delay_lv_ff_mode_q_rise = 0.350n
.param delay_lv_ff_mode_q_fall = 0.354n
.param delay_lv_ff_address_q0_rise = 0.846n
.param delay_lv_ff_address_q0_fall = 0.738n
.param delay_lv_ff_address_q1_rise = 0.843n
.param delay_lv_ff_address_q1_fall = 0.735n
.param delay_lv_ff_address_q2_rise = 0.848n
.param delay_lv_ff_address_q2_fall = 0.739n
.param delay_lv_ff_address_q3_rise = 0.844n
.param delay_lv_ff_address_q3_fall = 0.736n
.param delay_lv_ff_data_q0_rise = 0.532n
.param delay_lv_ff_data_q0_fall = 0.536n
.param delay_lv_ff_data_q1_rise = 0.532n
.param delay_lv_ff_data_q1_fall = 0.536n
.param delay_lv_ff_data_q2_rise = 0.532n
.param delay_lv_ff_data_q2_fall = 0.537n
.param delay_lv_ff_data_q3_rise = 0.531n
.param delay_lv_ff_data_q3_fall = 0.536n
.param delay_lv_ff_data_q4_rise = 0.528n
.param delay_lv_ff_data_q4_fall = 0.533n
.param delay_lv_ff_data_q5_rise = 0.533n
.param delay_lv_ff_data_q5_fall = 0.537n
.param delay_lv_ff_data_q6_rise = 0.532n
.param delay_lv_ff_data_q6_fall = 0.537n
.param delay_lv_ff_data_q7_rise = 0.532n
.param delay_lv_ff_data_q7_fall = 0.537n
.param delay_lv_ff_data_q8_rise = 0.530n
.param delay_lv_ff_data_q8_fall = 0.535n
.param delay_lv_ff_data_q9_rise = 0.528n
.param delay_lv_ff_data_q9_fall = 0.534n
.param delay_lv_ff_data_q10_rise = 0.530n
.param delay_lv_ff_data_q10_fall = 0.535n
.param delay_lv_ff_data_q11_rise = 0.533n
.param delay_lv_ff_data_q11_fall = 0.537n
.param delay_lv_ff_data_q12_rise = 0.533n
.param delay_lv_ff_data_q12_fall = 0.537n
.param delay_lv_ff_data_q13_rise = 0.532n
.param delay_lv_ff_data_q13_fall = 0.537n
.param delay_lv_ff_data_q14_rise = 0.532n
.param delay_lv_ff_data_q14_fall = 0.536n
.param delay_lv_ff_data_q15_rise = 0.531n
.param delay_lv_ff_data_q15_fall = 0.536n
.param delay_lv_ff_address_q_rise = 0.843n
.param delay_lv_ff_address_q_fall = 0.735n
.param delay_lv_ff_data_q_rise = 0.528n
.param delay_lv_ff_data_q_fall = 0.533n
