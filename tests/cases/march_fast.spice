* march_fast: 64 cycles of 20.0000ns after reset, written by march.py
.param stimulus_stop = 1309.0000n
vclk clk_source 0 pwl(0.0000n 0 10.0000n 0 10.1000n {vdd} 20.0000n {vdd} 20.1000n 0 30.0000n 0 30.1000n {vdd} 40.0000n {vdd} 40.1000n 0 50.0000n 0 50.1000n {vdd} 60.0000n {vdd} 60.1000n 0 70.0000n 0 70.1000n {vdd} 80.0000n {vdd} 80.1000n 0 90.0000n 0 90.1000n {vdd} 100.0000n {vdd} 100.1000n 0 110.0000n 0 110.1000n {vdd} 120.0000n {vdd} 120.1000n 0 130.0000n 0 130.1000n {vdd} 140.0000n {vdd} 140.1000n 0 150.0000n 0 150.1000n {vdd} 160.0000n {vdd} 160.1000n 0 170.0000n 0 170.1000n {vdd} 180.0000n {vdd} 180.1000n 0 190.0000n 0 190.1000n {vdd} 200.0000n {vdd} 200.1000n 0 210.0000n 0 210.1000n {vdd} 220.0000n {vdd} 220.1000n 0 230.0000n 0 230.1000n {vdd} 240.0000n {vdd} 240.1000n 0 250.0000n 0 250.1000n {vdd} 260.0000n {vdd} 260.1000n 0 270.0000n 0 270.1000n {vdd} 280.0000n {vdd} 280.1000n 0 290.0000n 0 290.1000n {vdd} 300.0000n {vdd} 300.1000n 0 310.0000n 0 310.1000n {vdd} 320.0000n {vdd} 320.1000n 0 330.0000n 0 330.1000n {vdd} 340.0000n {vdd} 340.1000n 0 350.0000n 0 350.1000n {vdd} 360.0000n {vdd} 360.1000n 0 370.0000n 0 370.1000n {vdd} 380.0000n {vdd} 380.1000n 0 390.0000n 0 390.1000n {vdd} 400.0000n {vdd} 400.1000n 0 410.0000n 0 410.1000n {vdd} 420.0000n {vdd} 420.1000n 0 430.0000n 0 430.1000n {vdd} 440.0000n {vdd} 440.1000n 0 450.0000n 0 450.1000n {vdd} 460.0000n {vdd} 460.1000n 0 470.0000n 0 470.1000n {vdd} 480.0000n {vdd} 480.1000n 0 490.0000n 0 490.1000n {vdd} 500.0000n {vdd} 500.1000n 0 510.0000n 0 510.1000n {vdd} 520.0000n {vdd} 520.1000n 0 530.0000n 0 530.1000n {vdd} 540.0000n {vdd} 540.1000n 0 550.0000n 0 550.1000n {vdd} 560.0000n {vdd} 560.1000n 0 570.0000n 0 570.1000n {vdd} 580.0000n {vdd} 580.1000n 0 590.0000n 0 590.1000n {vdd} 600.0000n {vdd} 600.1000n 0 610.0000n 0 610.1000n {vdd} 620.0000n {vdd} 620.1000n 0 630.0000n 0 630.1000n {vdd} 640.0000n {vdd} 640.1000n 0 650.0000n 0 650.1000n {vdd} 660.0000n {vdd} 660.1000n 0 670.0000n 0 670.1000n {vdd} 680.0000n {vdd} 680.1000n 0 690.0000n 0 690.1000n {vdd} 700.0000n {vdd} 700.1000n 0 710.0000n 0 710.1000n {vdd} 720.0000n {vdd} 720.1000n 0 730.0000n 0 730.1000n {vdd} 740.0000n {vdd} 740.1000n 0 750.0000n 0 750.1000n {vdd} 760.0000n {vdd} 760.1000n 0 770.0000n 0 770.1000n {vdd} 780.0000n {vdd} 780.1000n 0 790.0000n 0 790.1000n {vdd} 800.0000n {vdd} 800.1000n 0 810.0000n 0 810.1000n {vdd} 820.0000n {vdd} 820.1000n 0 830.0000n 0 830.1000n {vdd} 840.0000n {vdd} 840.1000n 0 850.0000n 0 850.1000n {vdd} 860.0000n {vdd} 860.1000n 0 870.0000n 0 870.1000n {vdd} 880.0000n {vdd} 880.1000n 0 890.0000n 0 890.1000n {vdd} 900.0000n {vdd} 900.1000n 0 910.0000n 0 910.1000n {vdd} 920.0000n {vdd} 920.1000n 0 930.0000n 0 930.1000n {vdd} 940.0000n {vdd} 940.1000n 0 950.0000n 0 950.1000n {vdd} 960.0000n {vdd} 960.1000n 0 970.0000n 0 970.1000n {vdd} 980.0000n {vdd} 980.1000n 0 990.0000n 0 990.1000n {vdd} 1000.0000n {vdd} 1000.1000n 0 1010.0000n 0 1010.1000n {vdd} 1020.0000n {vdd} 1020.1000n 0 1030.0000n 0 1030.1000n {vdd} 1040.0000n {vdd} 1040.1000n 0 1050.0000n 0 1050.1000n {vdd} 1060.0000n {vdd} 1060.1000n 0 1070.0000n 0 1070.1000n {vdd} 1080.0000n {vdd} 1080.1000n 0 1090.0000n 0 1090.1000n {vdd} 1100.0000n {vdd} 1100.1000n 0 1110.0000n 0 1110.1000n {vdd} 1120.0000n {vdd} 1120.1000n 0 1130.0000n 0 1130.1000n {vdd} 1140.0000n {vdd} 1140.1000n 0 1150.0000n 0 1150.1000n {vdd} 1160.0000n {vdd} 1160.1000n 0 1170.0000n 0 1170.1000n {vdd} 1180.0000n {vdd} 1180.1000n 0 1190.0000n 0 1190.1000n {vdd} 1200.0000n {vdd} 1200.1000n 0 1210.0000n 0 1210.1000n {vdd} 1220.0000n {vdd} 1220.1000n 0 1230.0000n 0 1230.1000n {vdd} 1240.0000n {vdd} 1240.1000n 0 1250.0000n 0 1250.1000n {vdd} 1260.0000n {vdd} 1260.1000n 0 1270.0000n 0 1270.1000n {vdd} 1280.0000n {vdd} 1280.1000n 0 1290.0000n 0 1290.1000n {vdd} 1300.0000n {vdd} 1300.1000n 0)
rclk clk_source clk 300
vreset_n reset_n_source 0 pwl(0.0000n 0 15.0000n 0 15.1000n {vdd})
rreset_n reset_n_source reset_n 300
venable enable_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 1300.0000n {vdd} 1300.1000n 0)
renable enable_source enable 300
vwrite write_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 340.0000n {vdd} 340.1000n 0 360.0000n 0 360.1000n {vdd} 380.0000n {vdd} 380.1000n 0 400.0000n 0 400.1000n {vdd} 420.0000n {vdd} 420.1000n 0 440.0000n 0 440.1000n {vdd} 460.0000n {vdd} 460.1000n 0 480.0000n 0 480.1000n {vdd} 500.0000n {vdd} 500.1000n 0 520.0000n 0 520.1000n {vdd} 540.0000n {vdd} 540.1000n 0 560.0000n 0 560.1000n {vdd} 580.0000n {vdd} 580.1000n 0 600.0000n 0 600.1000n {vdd} 620.0000n {vdd} 620.1000n 0 640.0000n 0 640.1000n {vdd} 660.0000n {vdd} 660.1000n 0 680.0000n 0 680.1000n {vdd} 700.0000n {vdd} 700.1000n 0 720.0000n 0 720.1000n {vdd} 740.0000n {vdd} 740.1000n 0 760.0000n 0 760.1000n {vdd} 780.0000n {vdd} 780.1000n 0 800.0000n 0 800.1000n {vdd} 820.0000n {vdd} 820.1000n 0 840.0000n 0 840.1000n {vdd} 860.0000n {vdd} 860.1000n 0 880.0000n 0 880.1000n {vdd} 900.0000n {vdd} 900.1000n 0 920.0000n 0 920.1000n {vdd} 940.0000n {vdd} 940.1000n 0 960.0000n 0 960.1000n {vdd} 980.0000n {vdd} 980.1000n 0)
rwrite write_source write 300
vaddress0 address0_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 340.0000n {vdd} 340.1000n 0 380.0000n 0 380.1000n {vdd} 420.0000n {vdd} 420.1000n 0 460.0000n 0 460.1000n {vdd} 500.0000n {vdd} 500.1000n 0 540.0000n 0 540.1000n {vdd} 580.0000n {vdd} 580.1000n 0 620.0000n 0 620.1000n {vdd} 660.0000n {vdd} 660.1000n 0 700.0000n 0 700.1000n {vdd} 740.0000n {vdd} 740.1000n 0 780.0000n 0 780.1000n {vdd} 820.0000n {vdd} 820.1000n 0 860.0000n 0 860.1000n {vdd} 900.0000n {vdd} 900.1000n 0 940.0000n 0 940.1000n {vdd} 980.0000n {vdd} 980.1000n 0 1000.0000n 0 1000.1000n {vdd} 1020.0000n {vdd} 1020.1000n 0 1040.0000n 0 1040.1000n {vdd} 1060.0000n {vdd} 1060.1000n 0 1080.0000n 0 1080.1000n {vdd} 1100.0000n {vdd} 1100.1000n 0 1120.0000n 0 1120.1000n {vdd} 1140.0000n {vdd} 1140.1000n 0 1160.0000n 0 1160.1000n {vdd} 1180.0000n {vdd} 1180.1000n 0 1200.0000n 0 1200.1000n {vdd} 1220.0000n {vdd} 1220.1000n 0 1240.0000n 0 1240.1000n {vdd} 1260.0000n {vdd} 1260.1000n 0 1280.0000n 0 1280.1000n {vdd})
raddress0 address0_source address0 300
vaddress1 address1_source 0 pwl(0.0000n 0 60.0000n 0 60.1000n {vdd} 100.0000n {vdd} 100.1000n 0 140.0000n 0 140.1000n {vdd} 180.0000n {vdd} 180.1000n 0 220.0000n 0 220.1000n {vdd} 260.0000n {vdd} 260.1000n 0 300.0000n 0 300.1000n {vdd} 340.0000n {vdd} 340.1000n 0 420.0000n 0 420.1000n {vdd} 500.0000n {vdd} 500.1000n 0 580.0000n 0 580.1000n {vdd} 660.0000n {vdd} 660.1000n 0 740.0000n 0 740.1000n {vdd} 820.0000n {vdd} 820.1000n 0 900.0000n 0 900.1000n {vdd} 980.0000n {vdd} 980.1000n 0 1020.0000n 0 1020.1000n {vdd} 1060.0000n {vdd} 1060.1000n 0 1100.0000n 0 1100.1000n {vdd} 1140.0000n {vdd} 1140.1000n 0 1180.0000n 0 1180.1000n {vdd} 1220.0000n {vdd} 1220.1000n 0 1260.0000n 0 1260.1000n {vdd})
raddress1 address1_source address1 300
vaddress2 address2_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd} 180.0000n {vdd} 180.1000n 0 260.0000n 0 260.1000n {vdd} 340.0000n {vdd} 340.1000n 0 500.0000n 0 500.1000n {vdd} 660.0000n {vdd} 660.1000n 0 820.0000n 0 820.1000n {vdd} 980.0000n {vdd} 980.1000n 0 1060.0000n 0 1060.1000n {vdd} 1140.0000n {vdd} 1140.1000n 0 1220.0000n 0 1220.1000n {vdd})
raddress2 address2_source address2 300
vaddress3 address3_source 0 pwl(0.0000n 0 180.0000n 0 180.1000n {vdd} 340.0000n {vdd} 340.1000n 0 660.0000n 0 660.1000n {vdd} 980.0000n {vdd} 980.1000n 0 1140.0000n 0 1140.1000n {vdd})
raddress3 address3_source address3 300
vdata_in0 data_in0_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in0 data_in0_source data_in0 300
vdata_in1 data_in1_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in1 data_in1_source data_in1 300
vdata_in2 data_in2_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in2 data_in2_source data_in2 300
vdata_in3 data_in3_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in3 data_in3_source data_in3 300
vdata_in4 data_in4_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in4 data_in4_source data_in4 300
vdata_in5 data_in5_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in5 data_in5_source data_in5 300
vdata_in6 data_in6_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in6 data_in6_source data_in6 300
vdata_in7 data_in7_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in7 data_in7_source data_in7 300
vdata_in8 data_in8_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in8 data_in8_source data_in8 300
vdata_in9 data_in9_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in9 data_in9_source data_in9 300
vdata_in10 data_in10_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in10 data_in10_source data_in10 300
vdata_in11 data_in11_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in11 data_in11_source data_in11 300
vdata_in12 data_in12_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in12 data_in12_source data_in12 300
vdata_in13 data_in13_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in13 data_in13_source data_in13 300
vdata_in14 data_in14_source 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 40.0000n {vdd} 40.1000n 0 60.0000n 0 60.1000n {vdd} 80.0000n {vdd} 80.1000n 0 100.0000n 0 100.1000n {vdd} 120.0000n {vdd} 120.1000n 0 140.0000n 0 140.1000n {vdd} 160.0000n {vdd} 160.1000n 0 180.0000n 0 180.1000n {vdd} 200.0000n {vdd} 200.1000n 0 220.0000n 0 220.1000n {vdd} 240.0000n {vdd} 240.1000n 0 260.0000n 0 260.1000n {vdd} 280.0000n {vdd} 280.1000n 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 400.0000n 0 400.1000n {vdd} 440.0000n {vdd} 440.1000n 0 480.0000n 0 480.1000n {vdd} 520.0000n {vdd} 520.1000n 0 560.0000n 0 560.1000n {vdd} 600.0000n {vdd} 600.1000n 0 640.0000n 0 640.1000n {vdd} 680.0000n {vdd} 680.1000n 0 720.0000n 0 720.1000n {vdd} 760.0000n {vdd} 760.1000n 0 800.0000n 0 800.1000n {vdd} 840.0000n {vdd} 840.1000n 0 880.0000n 0 880.1000n {vdd} 920.0000n {vdd} 920.1000n 0 960.0000n 0 960.1000n {vdd})
rdata_in14 data_in14_source data_in14 300
vdata_in15 data_in15_source 0 pwl(0.0000n 0 40.0000n 0 40.1000n {vdd} 60.0000n {vdd} 60.1000n 0 80.0000n 0 80.1000n {vdd} 100.0000n {vdd} 100.1000n 0 120.0000n 0 120.1000n {vdd} 140.0000n {vdd} 140.1000n 0 160.0000n 0 160.1000n {vdd} 180.0000n {vdd} 180.1000n 0 200.0000n 0 200.1000n {vdd} 220.0000n {vdd} 220.1000n 0 240.0000n 0 240.1000n {vdd} 260.0000n {vdd} 260.1000n 0 280.0000n 0 280.1000n {vdd} 300.0000n {vdd} 300.1000n 0 320.0000n 0 320.1000n {vdd} 400.0000n {vdd} 400.1000n 0 440.0000n 0 440.1000n {vdd} 480.0000n {vdd} 480.1000n 0 520.0000n 0 520.1000n {vdd} 560.0000n {vdd} 560.1000n 0 600.0000n 0 600.1000n {vdd} 640.0000n {vdd} 640.1000n 0 680.0000n 0 680.1000n {vdd} 720.0000n {vdd} 720.1000n 0 760.0000n 0 760.1000n {vdd} 800.0000n {vdd} 800.1000n 0 840.0000n 0 840.1000n {vdd} 880.0000n {vdd} 880.1000n 0 920.0000n 0 920.1000n {vdd} 960.0000n {vdd} 960.1000n 0)
rdata_in15 data_in15_source data_in15 300
vmode mode_source 0 pwl(0.0000n 0)
rmode mode_source mode 300
