* alternate: 24 cycles of 20.0000ns after reset, written by march.py
.param stimulus_stop = 509.0000n
.csparam average_start = 110.0000n
.csparam average_stop = 470.0000n
vclk clk_source 0 pwl(0.0000n 0 10.0000n 0 10.1000n {vdd} 20.0000n {vdd} 20.1000n 0 30.0000n 0 30.1000n {vdd} 40.0000n {vdd} 40.1000n 0 50.0000n 0 50.1000n {vdd} 60.0000n {vdd} 60.1000n 0 70.0000n 0 70.1000n {vdd} 80.0000n {vdd} 80.1000n 0 90.0000n 0 90.1000n {vdd} 100.0000n {vdd} 100.1000n 0 110.0000n 0 110.1000n {vdd} 120.0000n {vdd} 120.1000n 0 130.0000n 0 130.1000n {vdd} 140.0000n {vdd} 140.1000n 0 150.0000n 0 150.1000n {vdd} 160.0000n {vdd} 160.1000n 0 170.0000n 0 170.1000n {vdd} 180.0000n {vdd} 180.1000n 0 190.0000n 0 190.1000n {vdd} 200.0000n {vdd} 200.1000n 0 210.0000n 0 210.1000n {vdd} 220.0000n {vdd} 220.1000n 0 230.0000n 0 230.1000n {vdd} 240.0000n {vdd} 240.1000n 0 250.0000n 0 250.1000n {vdd} 260.0000n {vdd} 260.1000n 0 270.0000n 0 270.1000n {vdd} 280.0000n {vdd} 280.1000n 0 290.0000n 0 290.1000n {vdd} 300.0000n {vdd} 300.1000n 0 310.0000n 0 310.1000n {vdd} 320.0000n {vdd} 320.1000n 0 330.0000n 0 330.1000n {vdd} 340.0000n {vdd} 340.1000n 0 350.0000n 0 350.1000n {vdd} 360.0000n {vdd} 360.1000n 0 370.0000n 0 370.1000n {vdd} 380.0000n {vdd} 380.1000n 0 390.0000n 0 390.1000n {vdd} 400.0000n {vdd} 400.1000n 0 410.0000n 0 410.1000n {vdd} 420.0000n {vdd} 420.1000n 0 430.0000n 0 430.1000n {vdd} 440.0000n {vdd} 440.1000n 0 450.0000n 0 450.1000n {vdd} 460.0000n {vdd} 460.1000n 0 470.0000n 0 470.1000n {vdd} 480.0000n {vdd} 480.1000n 0 490.0000n 0 490.1000n {vdd} 500.0000n {vdd} 500.1000n 0)
rclk clk_source clk 300
vreset_n reset_n_source 0 pwl(0.0000n 0 15.0000n 0 15.1000n {vdd})
rreset_n reset_n_source reset_n 300
venable enable_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 500.0000n {vdd} 500.1000n 0)
renable enable_source enable 300
vwrite write_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 340.0000n 0 340.1000n {vdd} 360.0000n {vdd} 360.1000n 0 380.0000n 0 380.1000n {vdd} 400.0000n {vdd} 400.1000n 0 420.0000n 0 420.1000n {vdd} 440.0000n {vdd} 440.1000n 0 460.0000n 0 460.1000n {vdd} 480.0000n {vdd} 480.1000n 0)
rwrite write_source write 300
vaddress0 address0_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
raddress0 address0_source address0 300
vaddress1 address1_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd} 180.0000n {vdd} 180.1000n 0 260.0000n 0 260.1000n {vdd} 340.0000n {vdd} 340.1000n 0 420.0000n 0 420.1000n {vdd})
raddress1 address1_source address1 300
vaddress2 address2_source 0 pwl(0.0000n 0 180.0000n 0 180.1000n {vdd} 340.0000n {vdd} 340.1000n 0)
raddress2 address2_source address2 300
vaddress3 address3_source 0 pwl(0.0000n 0 340.0000n 0 340.1000n {vdd})
raddress3 address3_source address3 300
vdata_in0 data_in0_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in0 data_in0_source data_in0 300
vdata_in1 data_in1_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in1 data_in1_source data_in1 300
vdata_in2 data_in2_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in2 data_in2_source data_in2 300
vdata_in3 data_in3_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in3 data_in3_source data_in3 300
vdata_in4 data_in4_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in4 data_in4_source data_in4 300
vdata_in5 data_in5_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in5 data_in5_source data_in5 300
vdata_in6 data_in6_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in6 data_in6_source data_in6 300
vdata_in7 data_in7_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in7 data_in7_source data_in7 300
vdata_in8 data_in8_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in8 data_in8_source data_in8 300
vdata_in9 data_in9_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in9 data_in9_source data_in9 300
vdata_in10 data_in10_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in10 data_in10_source data_in10 300
vdata_in11 data_in11_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in11 data_in11_source data_in11 300
vdata_in12 data_in12_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in12 data_in12_source data_in12 300
vdata_in13 data_in13_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in13 data_in13_source data_in13 300
vdata_in14 data_in14_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 60.0000n {vdd} 60.1000n 0 100.0000n 0 100.1000n {vdd} 140.0000n {vdd} 140.1000n 0 180.0000n 0 180.1000n {vdd} 220.0000n {vdd} 220.1000n 0 260.0000n 0 260.1000n {vdd} 300.0000n {vdd} 300.1000n 0 340.0000n 0 340.1000n {vdd} 380.0000n {vdd} 380.1000n 0 420.0000n 0 420.1000n {vdd} 460.0000n {vdd} 460.1000n 0)
rdata_in14 data_in14_source data_in14 300
vdata_in15 data_in15_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd})
rdata_in15 data_in15_source data_in15 300
vmode mode_source 0 pwl(0.0000n 0)
rmode mode_source mode 300
