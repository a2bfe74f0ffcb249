* Sequencer output delays in ns, written by flow/run.sh (flow/figures.tcl) from the routed
* sequencer with its parasitics and 5 fF on each output, without derate. address_q counts from
* its address pin, which moves while its latch is open, and every other output from clk.
* fast mode, slower of measure_fast_ss_n40C_1v60 and measure_fast_ss_100C_1v60
.param delay_fast_ss_precharge_n_rise = 0.589n
.param delay_fast_ss_precharge_n_fall = 0.495n
.param delay_fast_ss_read_enable_rise = 0.589n
.param delay_fast_ss_read_enable_fall = 0.495n
.param delay_fast_ss_write_enable_rise = 1.251n
.param delay_fast_ss_write_enable_fall = 1.338n
.param delay_fast_ss_sense_start_rise = 0.589n
.param delay_fast_ss_sense_start_fall = 0.495n
.param delay_fast_ss_mode_q_rise = 1.208n
.param delay_fast_ss_mode_q_fall = 1.063n
.param delay_fast_ss_address_q0_rise = 2.158n
.param delay_fast_ss_address_q0_fall = 1.769n
.param delay_fast_ss_address_q1_rise = 2.149n
.param delay_fast_ss_address_q1_fall = 1.765n
.param delay_fast_ss_address_q2_rise = 2.164n
.param delay_fast_ss_address_q2_fall = 1.771n
.param delay_fast_ss_address_q3_rise = 2.153n
.param delay_fast_ss_address_q3_fall = 1.766n
.param delay_fast_ss_data_q0_rise = 1.367n
.param delay_fast_ss_data_q0_fall = 1.293n
.param delay_fast_ss_data_q1_rise = 1.367n
.param delay_fast_ss_data_q1_fall = 1.293n
.param delay_fast_ss_data_q2_rise = 1.370n
.param delay_fast_ss_data_q2_fall = 1.294n
.param delay_fast_ss_data_q3_rise = 1.364n
.param delay_fast_ss_data_q3_fall = 1.292n
.param delay_fast_ss_data_q4_rise = 1.358n
.param delay_fast_ss_data_q4_fall = 1.289n
.param delay_fast_ss_data_q5_rise = 1.369n
.param delay_fast_ss_data_q5_fall = 1.294n
.param delay_fast_ss_data_q6_rise = 1.369n
.param delay_fast_ss_data_q6_fall = 1.294n
.param delay_fast_ss_data_q7_rise = 1.367n
.param delay_fast_ss_data_q7_fall = 1.293n
.param delay_fast_ss_data_q8_rise = 1.362n
.param delay_fast_ss_data_q8_fall = 1.291n
.param delay_fast_ss_data_q9_rise = 1.359n
.param delay_fast_ss_data_q9_fall = 1.289n
.param delay_fast_ss_data_q10_rise = 1.363n
.param delay_fast_ss_data_q10_fall = 1.291n
.param delay_fast_ss_data_q11_rise = 1.370n
.param delay_fast_ss_data_q11_fall = 1.295n
.param delay_fast_ss_data_q12_rise = 1.369n
.param delay_fast_ss_data_q12_fall = 1.294n
.param delay_fast_ss_data_q13_rise = 1.368n
.param delay_fast_ss_data_q13_fall = 1.294n
.param delay_fast_ss_data_q14_rise = 1.368n
.param delay_fast_ss_data_q14_fall = 1.293n
.param delay_fast_ss_data_q15_rise = 1.364n
.param delay_fast_ss_data_q15_fall = 1.292n
.param delay_fast_ss_address_q_rise = 2.164n
.param delay_fast_ss_address_q_fall = 1.771n
.param delay_fast_ss_data_q_rise = 1.370n
.param delay_fast_ss_data_q_fall = 1.295n
* fast mode, faster of measure_fast_ff_n40C_1v95 and measure_fast_ff_100C_1v95
.param delay_fast_ff_precharge_n_rise = 0.178n
.param delay_fast_ff_precharge_n_fall = 0.157n
.param delay_fast_ff_read_enable_rise = 0.178n
.param delay_fast_ff_read_enable_fall = 0.157n
.param delay_fast_ff_write_enable_rise = 0.406n
.param delay_fast_ff_write_enable_fall = 0.417n
.param delay_fast_ff_sense_start_rise = 0.178n
.param delay_fast_ff_sense_start_fall = 0.157n
.param delay_fast_ff_mode_q_rise = 0.367n
.param delay_fast_ff_mode_q_fall = 0.352n
.param delay_fast_ff_address_q0_rise = 0.659n
.param delay_fast_ff_address_q0_fall = 0.569n
.param delay_fast_ff_address_q1_rise = 0.656n
.param delay_fast_ff_address_q1_fall = 0.567n
.param delay_fast_ff_address_q2_rise = 0.661n
.param delay_fast_ff_address_q2_fall = 0.570n
.param delay_fast_ff_address_q3_rise = 0.658n
.param delay_fast_ff_address_q3_fall = 0.568n
.param delay_fast_ff_data_q0_rise = 0.405n
.param delay_fast_ff_data_q0_fall = 0.406n
.param delay_fast_ff_data_q1_rise = 0.405n
.param delay_fast_ff_data_q1_fall = 0.405n
.param delay_fast_ff_data_q2_rise = 0.406n
.param delay_fast_ff_data_q2_fall = 0.406n
.param delay_fast_ff_data_q3_rise = 0.404n
.param delay_fast_ff_data_q3_fall = 0.405n
.param delay_fast_ff_data_q4_rise = 0.402n
.param delay_fast_ff_data_q4_fall = 0.403n
.param delay_fast_ff_data_q5_rise = 0.406n
.param delay_fast_ff_data_q5_fall = 0.406n
.param delay_fast_ff_data_q6_rise = 0.406n
.param delay_fast_ff_data_q6_fall = 0.406n
.param delay_fast_ff_data_q7_rise = 0.406n
.param delay_fast_ff_data_q7_fall = 0.406n
.param delay_fast_ff_data_q8_rise = 0.404n
.param delay_fast_ff_data_q8_fall = 0.405n
.param delay_fast_ff_data_q9_rise = 0.403n
.param delay_fast_ff_data_q9_fall = 0.404n
.param delay_fast_ff_data_q10_rise = 0.404n
.param delay_fast_ff_data_q10_fall = 0.405n
.param delay_fast_ff_data_q11_rise = 0.406n
.param delay_fast_ff_data_q11_fall = 0.407n
.param delay_fast_ff_data_q12_rise = 0.406n
.param delay_fast_ff_data_q12_fall = 0.406n
.param delay_fast_ff_data_q13_rise = 0.406n
.param delay_fast_ff_data_q13_fall = 0.406n
.param delay_fast_ff_data_q14_rise = 0.405n
.param delay_fast_ff_data_q14_fall = 0.406n
.param delay_fast_ff_data_q15_rise = 0.404n
.param delay_fast_ff_data_q15_fall = 0.405n
.param delay_fast_ff_address_q_rise = 0.656n
.param delay_fast_ff_address_q_fall = 0.567n
.param delay_fast_ff_data_q_rise = 0.402n
.param delay_fast_ff_data_q_fall = 0.403n
* lv mode, slower of measure_lv_ss_n40C_1v40 and measure_lv_ss_100C_1v40
.param delay_lv_ss_precharge_n_rise = 0.982n
.param delay_lv_ss_precharge_n_fall = 0.862n
.param delay_lv_ss_read_enable_rise = 0.982n
.param delay_lv_ss_read_enable_fall = 0.862n
.param delay_lv_ss_write_enable_rise = 2.075n
.param delay_lv_ss_write_enable_fall = 2.310n
.param delay_lv_ss_sense_start_rise = 0.982n
.param delay_lv_ss_sense_start_fall = 0.862n
.param delay_lv_ss_mode_q_rise = 2.138n
.param delay_lv_ss_mode_q_fall = 1.771n
.param delay_lv_ss_address_q0_rise = 3.774n
.param delay_lv_ss_address_q0_fall = 2.956n
.param delay_lv_ss_address_q1_rise = 3.758n
.param delay_lv_ss_address_q1_fall = 2.951n
.param delay_lv_ss_address_q2_rise = 3.783n
.param delay_lv_ss_address_q2_fall = 2.959n
.param delay_lv_ss_address_q3_rise = 3.765n
.param delay_lv_ss_address_q3_fall = 2.953n
.param delay_lv_ss_data_q0_rise = 2.446n
.param delay_lv_ss_data_q0_fall = 2.217n
.param delay_lv_ss_data_q1_rise = 2.446n
.param delay_lv_ss_data_q1_fall = 2.217n
.param delay_lv_ss_data_q2_rise = 2.450n
.param delay_lv_ss_data_q2_fall = 2.219n
.param delay_lv_ss_data_q3_rise = 2.441n
.param delay_lv_ss_data_q3_fall = 2.215n
.param delay_lv_ss_data_q4_rise = 2.431n
.param delay_lv_ss_data_q4_fall = 2.211n
.param delay_lv_ss_data_q5_rise = 2.449n
.param delay_lv_ss_data_q5_fall = 2.218n
.param delay_lv_ss_data_q6_rise = 2.450n
.param delay_lv_ss_data_q6_fall = 2.218n
.param delay_lv_ss_data_q7_rise = 2.445n
.param delay_lv_ss_data_q7_fall = 2.217n
.param delay_lv_ss_data_q8_rise = 2.436n
.param delay_lv_ss_data_q8_fall = 2.213n
.param delay_lv_ss_data_q9_rise = 2.432n
.param delay_lv_ss_data_q9_fall = 2.212n
.param delay_lv_ss_data_q10_rise = 2.438n
.param delay_lv_ss_data_q10_fall = 2.214n
.param delay_lv_ss_data_q11_rise = 2.450n
.param delay_lv_ss_data_q11_fall = 2.219n
.param delay_lv_ss_data_q12_rise = 2.448n
.param delay_lv_ss_data_q12_fall = 2.218n
.param delay_lv_ss_data_q13_rise = 2.446n
.param delay_lv_ss_data_q13_fall = 2.217n
.param delay_lv_ss_data_q14_rise = 2.447n
.param delay_lv_ss_data_q14_fall = 2.218n
.param delay_lv_ss_data_q15_rise = 2.441n
.param delay_lv_ss_data_q15_fall = 2.215n
.param delay_lv_ss_address_q_rise = 3.783n
.param delay_lv_ss_address_q_fall = 2.959n
.param delay_lv_ss_data_q_rise = 2.450n
.param delay_lv_ss_data_q_fall = 2.219n
* lv mode, faster of measure_lv_ff_n40C_1v65 and measure_lv_ff_100C_1v65
.param delay_lv_ff_precharge_n_rise = 0.238n
.param delay_lv_ff_precharge_n_fall = 0.195n
.param delay_lv_ff_read_enable_rise = 0.238n
.param delay_lv_ff_read_enable_fall = 0.195n
.param delay_lv_ff_write_enable_rise = 0.533n
.param delay_lv_ff_write_enable_fall = 0.525n
.param delay_lv_ff_sense_start_rise = 0.238n
.param delay_lv_ff_sense_start_fall = 0.195n
.param delay_lv_ff_mode_q_rise = 0.465n
.param delay_lv_ff_mode_q_fall = 0.457n
.param delay_lv_ff_address_q0_rise = 0.838n
.param delay_lv_ff_address_q0_fall = 0.729n
.param delay_lv_ff_address_q1_rise = 0.835n
.param delay_lv_ff_address_q1_fall = 0.727n
.param delay_lv_ff_address_q2_rise = 0.840n
.param delay_lv_ff_address_q2_fall = 0.731n
.param delay_lv_ff_address_q3_rise = 0.836n
.param delay_lv_ff_address_q3_fall = 0.728n
.param delay_lv_ff_data_q0_rise = 0.518n
.param delay_lv_ff_data_q0_fall = 0.523n
.param delay_lv_ff_data_q1_rise = 0.518n
.param delay_lv_ff_data_q1_fall = 0.523n
.param delay_lv_ff_data_q2_rise = 0.519n
.param delay_lv_ff_data_q2_fall = 0.523n
.param delay_lv_ff_data_q3_rise = 0.517n
.param delay_lv_ff_data_q3_fall = 0.522n
.param delay_lv_ff_data_q4_rise = 0.514n
.param delay_lv_ff_data_q4_fall = 0.520n
.param delay_lv_ff_data_q5_rise = 0.519n
.param delay_lv_ff_data_q5_fall = 0.524n
.param delay_lv_ff_data_q6_rise = 0.519n
.param delay_lv_ff_data_q6_fall = 0.523n
.param delay_lv_ff_data_q7_rise = 0.519n
.param delay_lv_ff_data_q7_fall = 0.523n
.param delay_lv_ff_data_q8_rise = 0.516n
.param delay_lv_ff_data_q8_fall = 0.522n
.param delay_lv_ff_data_q9_rise = 0.515n
.param delay_lv_ff_data_q9_fall = 0.521n
.param delay_lv_ff_data_q10_rise = 0.516n
.param delay_lv_ff_data_q10_fall = 0.522n
.param delay_lv_ff_data_q11_rise = 0.520n
.param delay_lv_ff_data_q11_fall = 0.524n
.param delay_lv_ff_data_q12_rise = 0.519n
.param delay_lv_ff_data_q12_fall = 0.524n
.param delay_lv_ff_data_q13_rise = 0.519n
.param delay_lv_ff_data_q13_fall = 0.523n
.param delay_lv_ff_data_q14_rise = 0.519n
.param delay_lv_ff_data_q14_fall = 0.523n
.param delay_lv_ff_data_q15_rise = 0.517n
.param delay_lv_ff_data_q15_fall = 0.522n
.param delay_lv_ff_address_q_rise = 0.835n
.param delay_lv_ff_address_q_fall = 0.727n
.param delay_lv_ff_data_q_rise = 0.514n
.param delay_lv_ff_data_q_fall = 0.520n
