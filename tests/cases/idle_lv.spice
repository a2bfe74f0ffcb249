* idle_lv: 4 cycles of 100.0000ns after reset, written by march.py
.param stimulus_stop = 545.0000n
vclk clk_source 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd_lv} 100.0000n {vdd_lv} 100.1000n 0 150.0000n 0 150.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 250.0000n 0 250.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 350.0000n 0 350.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 450.0000n 0 450.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0)
rclk clk_source clk 300
vreset_n reset_n_source 0 pwl(0.0000n 0 75.0000n 0 75.1000n {vdd_lv})
rreset_n reset_n_source reset_n 300
venable enable_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0)
renable enable_source enable 300
vwrite write_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv})
rwrite write_source write 300
vaddress0 address0_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
raddress0 address0_source address0 300
vaddress1 address1_source 0 pwl(0.0000n 0 300.0000n 0 300.1000n {vdd_lv})
raddress1 address1_source address1 300
vaddress2 address2_source 0 pwl(0.0000n 0)
raddress2 address2_source address2 300
vaddress3 address3_source 0 pwl(0.0000n 0)
raddress3 address3_source address3 300
vdata_in0 data_in0_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in0 data_in0_source data_in0 300
vdata_in1 data_in1_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in1 data_in1_source data_in1 300
vdata_in2 data_in2_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in2 data_in2_source data_in2 300
vdata_in3 data_in3_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in3 data_in3_source data_in3 300
vdata_in4 data_in4_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in4 data_in4_source data_in4 300
vdata_in5 data_in5_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in5 data_in5_source data_in5 300
vdata_in6 data_in6_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in6 data_in6_source data_in6 300
vdata_in7 data_in7_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in7 data_in7_source data_in7 300
vdata_in8 data_in8_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in8 data_in8_source data_in8 300
vdata_in9 data_in9_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in9 data_in9_source data_in9 300
vdata_in10 data_in10_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in10 data_in10_source data_in10 300
vdata_in11 data_in11_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in11 data_in11_source data_in11 300
vdata_in12 data_in12_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in12 data_in12_source data_in12 300
vdata_in13 data_in13_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in13 data_in13_source data_in13 300
vdata_in14 data_in14_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0)
rdata_in14 data_in14_source data_in14 300
vdata_in15 data_in15_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv})
rdata_in15 data_in15_source data_in15 300
vmode mode_source 0 pwl(0.0000n {vdd_lv})
rmode mode_source mode 300
