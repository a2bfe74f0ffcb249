* idle_fast: 4 cycles of 20.0000ns after reset, written by march.py
.param stimulus_stop = 109.0000n
vclk clk_source 0 pwl(0.0000n 0 10.0000n 0 10.1000n {vdd} 20.0000n {vdd} 20.1000n 0 30.0000n 0 30.1000n {vdd} 40.0000n {vdd} 40.1000n 0 50.0000n 0 50.1000n {vdd} 60.0000n {vdd} 60.1000n 0 70.0000n 0 70.1000n {vdd} 80.0000n {vdd} 80.1000n 0 90.0000n 0 90.1000n {vdd} 100.0000n {vdd} 100.1000n 0)
rclk clk_source clk 300
vreset_n reset_n_source 0 pwl(0.0000n 0 15.0000n 0 15.1000n {vdd})
rreset_n reset_n_source reset_n 300
venable enable_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 100.0000n {vdd} 100.1000n 0)
renable enable_source enable 300
vwrite write_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd})
rwrite write_source write 300
vaddress0 address0_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
raddress0 address0_source address0 300
vaddress1 address1_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd})
raddress1 address1_source address1 300
vaddress2 address2_source 0 pwl(0.0000n 0)
raddress2 address2_source address2 300
vaddress3 address3_source 0 pwl(0.0000n 0)
raddress3 address3_source address3 300
vdata_in0 data_in0_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in0 data_in0_source data_in0 300
vdata_in1 data_in1_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in1 data_in1_source data_in1 300
vdata_in2 data_in2_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in2 data_in2_source data_in2 300
vdata_in3 data_in3_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in3 data_in3_source data_in3 300
vdata_in4 data_in4_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in4 data_in4_source data_in4 300
vdata_in5 data_in5_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in5 data_in5_source data_in5 300
vdata_in6 data_in6_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in6 data_in6_source data_in6 300
vdata_in7 data_in7_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in7 data_in7_source data_in7 300
vdata_in8 data_in8_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in8 data_in8_source data_in8 300
vdata_in9 data_in9_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in9 data_in9_source data_in9 300
vdata_in10 data_in10_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in10 data_in10_source data_in10 300
vdata_in11 data_in11_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in11 data_in11_source data_in11 300
vdata_in12 data_in12_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in12 data_in12_source data_in12 300
vdata_in13 data_in13_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in13 data_in13_source data_in13 300
vdata_in14 data_in14_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0)
rdata_in14 data_in14_source data_in14 300
vdata_in15 data_in15_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd})
rdata_in15 data_in15_source data_in15 300
vmode mode_source 0 pwl(0.0000n 0)
rmode mode_source mode 300
