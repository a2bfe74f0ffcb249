* march_lv: 64 cycles of 100.0000ns after reset, written by march.py
.param stimulus_stop = 6545.0000n
vclk clk_source 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd_lv} 100.0000n {vdd_lv} 100.1000n 0 150.0000n 0 150.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 250.0000n 0 250.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 350.0000n 0 350.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 450.0000n 0 450.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 550.0000n 0 550.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 650.0000n 0 650.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 750.0000n 0 750.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 850.0000n 0 850.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 950.0000n 0 950.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1050.0000n 0 1050.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1150.0000n 0 1150.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1250.0000n 0 1250.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1350.0000n 0 1350.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1450.0000n 0 1450.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1550.0000n 0 1550.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 1650.0000n 0 1650.1000n {vdd_lv} 1700.0000n {vdd_lv} 1700.1000n 0 1750.0000n 0 1750.1000n {vdd_lv} 1800.0000n {vdd_lv} 1800.1000n 0 1850.0000n 0 1850.1000n {vdd_lv} 1900.0000n {vdd_lv} 1900.1000n 0 1950.0000n 0 1950.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2050.0000n 0 2050.1000n {vdd_lv} 2100.0000n {vdd_lv} 2100.1000n 0 2150.0000n 0 2150.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2250.0000n 0 2250.1000n {vdd_lv} 2300.0000n {vdd_lv} 2300.1000n 0 2350.0000n 0 2350.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2450.0000n 0 2450.1000n {vdd_lv} 2500.0000n {vdd_lv} 2500.1000n 0 2550.0000n 0 2550.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2650.0000n 0 2650.1000n {vdd_lv} 2700.0000n {vdd_lv} 2700.1000n 0 2750.0000n 0 2750.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 2850.0000n 0 2850.1000n {vdd_lv} 2900.0000n {vdd_lv} 2900.1000n 0 2950.0000n 0 2950.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3050.0000n 0 3050.1000n {vdd_lv} 3100.0000n {vdd_lv} 3100.1000n 0 3150.0000n 0 3150.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3250.0000n 0 3250.1000n {vdd_lv} 3300.0000n {vdd_lv} 3300.1000n 0 3350.0000n 0 3350.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3450.0000n 0 3450.1000n {vdd_lv} 3500.0000n {vdd_lv} 3500.1000n 0 3550.0000n 0 3550.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3650.0000n 0 3650.1000n {vdd_lv} 3700.0000n {vdd_lv} 3700.1000n 0 3750.0000n 0 3750.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 3850.0000n 0 3850.1000n {vdd_lv} 3900.0000n {vdd_lv} 3900.1000n 0 3950.0000n 0 3950.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4050.0000n 0 4050.1000n {vdd_lv} 4100.0000n {vdd_lv} 4100.1000n 0 4150.0000n 0 4150.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4250.0000n 0 4250.1000n {vdd_lv} 4300.0000n {vdd_lv} 4300.1000n 0 4350.0000n 0 4350.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4450.0000n 0 4450.1000n {vdd_lv} 4500.0000n {vdd_lv} 4500.1000n 0 4550.0000n 0 4550.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4650.0000n 0 4650.1000n {vdd_lv} 4700.0000n {vdd_lv} 4700.1000n 0 4750.0000n 0 4750.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0 4850.0000n 0 4850.1000n {vdd_lv} 4900.0000n {vdd_lv} 4900.1000n 0 4950.0000n 0 4950.1000n {vdd_lv} 5000.0000n {vdd_lv} 5000.1000n 0 5050.0000n 0 5050.1000n {vdd_lv} 5100.0000n {vdd_lv} 5100.1000n 0 5150.0000n 0 5150.1000n {vdd_lv} 5200.0000n {vdd_lv} 5200.1000n 0 5250.0000n 0 5250.1000n {vdd_lv} 5300.0000n {vdd_lv} 5300.1000n 0 5350.0000n 0 5350.1000n {vdd_lv} 5400.0000n {vdd_lv} 5400.1000n 0 5450.0000n 0 5450.1000n {vdd_lv} 5500.0000n {vdd_lv} 5500.1000n 0 5550.0000n 0 5550.1000n {vdd_lv} 5600.0000n {vdd_lv} 5600.1000n 0 5650.0000n 0 5650.1000n {vdd_lv} 5700.0000n {vdd_lv} 5700.1000n 0 5750.0000n 0 5750.1000n {vdd_lv} 5800.0000n {vdd_lv} 5800.1000n 0 5850.0000n 0 5850.1000n {vdd_lv} 5900.0000n {vdd_lv} 5900.1000n 0 5950.0000n 0 5950.1000n {vdd_lv} 6000.0000n {vdd_lv} 6000.1000n 0 6050.0000n 0 6050.1000n {vdd_lv} 6100.0000n {vdd_lv} 6100.1000n 0 6150.0000n 0 6150.1000n {vdd_lv} 6200.0000n {vdd_lv} 6200.1000n 0 6250.0000n 0 6250.1000n {vdd_lv} 6300.0000n {vdd_lv} 6300.1000n 0 6350.0000n 0 6350.1000n {vdd_lv} 6400.0000n {vdd_lv} 6400.1000n 0 6450.0000n 0 6450.1000n {vdd_lv} 6500.0000n {vdd_lv} 6500.1000n 0)
rclk clk_source clk 300
vreset_n reset_n_source 0 pwl(0.0000n 0 75.0000n 0 75.1000n {vdd_lv})
rreset_n reset_n_source reset_n 300
venable enable_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 6500.0000n {vdd_lv} 6500.1000n 0)
renable enable_source enable 300
vwrite write_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 1700.0000n {vdd_lv} 1700.1000n 0 1800.0000n 0 1800.1000n {vdd_lv} 1900.0000n {vdd_lv} 1900.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2100.0000n {vdd_lv} 2100.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2300.0000n {vdd_lv} 2300.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2500.0000n {vdd_lv} 2500.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2700.0000n {vdd_lv} 2700.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 2900.0000n {vdd_lv} 2900.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3100.0000n {vdd_lv} 3100.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3300.0000n {vdd_lv} 3300.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3500.0000n {vdd_lv} 3500.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3700.0000n {vdd_lv} 3700.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 3900.0000n {vdd_lv} 3900.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4100.0000n {vdd_lv} 4100.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4300.0000n {vdd_lv} 4300.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4500.0000n {vdd_lv} 4500.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4700.0000n {vdd_lv} 4700.1000n 0 4800.0000n 0 4800.1000n {vdd_lv} 4900.0000n {vdd_lv} 4900.1000n 0)
rwrite write_source write 300
vaddress0 address0_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 1700.0000n {vdd_lv} 1700.1000n 0 1900.0000n 0 1900.1000n {vdd_lv} 2100.0000n {vdd_lv} 2100.1000n 0 2300.0000n 0 2300.1000n {vdd_lv} 2500.0000n {vdd_lv} 2500.1000n 0 2700.0000n 0 2700.1000n {vdd_lv} 2900.0000n {vdd_lv} 2900.1000n 0 3100.0000n 0 3100.1000n {vdd_lv} 3300.0000n {vdd_lv} 3300.1000n 0 3500.0000n 0 3500.1000n {vdd_lv} 3700.0000n {vdd_lv} 3700.1000n 0 3900.0000n 0 3900.1000n {vdd_lv} 4100.0000n {vdd_lv} 4100.1000n 0 4300.0000n 0 4300.1000n {vdd_lv} 4500.0000n {vdd_lv} 4500.1000n 0 4700.0000n 0 4700.1000n {vdd_lv} 4900.0000n {vdd_lv} 4900.1000n 0 5000.0000n 0 5000.1000n {vdd_lv} 5100.0000n {vdd_lv} 5100.1000n 0 5200.0000n 0 5200.1000n {vdd_lv} 5300.0000n {vdd_lv} 5300.1000n 0 5400.0000n 0 5400.1000n {vdd_lv} 5500.0000n {vdd_lv} 5500.1000n 0 5600.0000n 0 5600.1000n {vdd_lv} 5700.0000n {vdd_lv} 5700.1000n 0 5800.0000n 0 5800.1000n {vdd_lv} 5900.0000n {vdd_lv} 5900.1000n 0 6000.0000n 0 6000.1000n {vdd_lv} 6100.0000n {vdd_lv} 6100.1000n 0 6200.0000n 0 6200.1000n {vdd_lv} 6300.0000n {vdd_lv} 6300.1000n 0 6400.0000n 0 6400.1000n {vdd_lv})
raddress0 address0_source address0 300
vaddress1 address1_source 0 pwl(0.0000n 0 300.0000n 0 300.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 700.0000n 0 700.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1700.0000n {vdd_lv} 1700.1000n 0 2100.0000n 0 2100.1000n {vdd_lv} 2500.0000n {vdd_lv} 2500.1000n 0 2900.0000n 0 2900.1000n {vdd_lv} 3300.0000n {vdd_lv} 3300.1000n 0 3700.0000n 0 3700.1000n {vdd_lv} 4100.0000n {vdd_lv} 4100.1000n 0 4500.0000n 0 4500.1000n {vdd_lv} 4900.0000n {vdd_lv} 4900.1000n 0 5100.0000n 0 5100.1000n {vdd_lv} 5300.0000n {vdd_lv} 5300.1000n 0 5500.0000n 0 5500.1000n {vdd_lv} 5700.0000n {vdd_lv} 5700.1000n 0 5900.0000n 0 5900.1000n {vdd_lv} 6100.0000n {vdd_lv} 6100.1000n 0 6300.0000n 0 6300.1000n {vdd_lv})
raddress1 address1_source address1 300
vaddress2 address2_source 0 pwl(0.0000n 0 500.0000n 0 500.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1700.0000n {vdd_lv} 1700.1000n 0 2500.0000n 0 2500.1000n {vdd_lv} 3300.0000n {vdd_lv} 3300.1000n 0 4100.0000n 0 4100.1000n {vdd_lv} 4900.0000n {vdd_lv} 4900.1000n 0 5300.0000n 0 5300.1000n {vdd_lv} 5700.0000n {vdd_lv} 5700.1000n 0 6100.0000n 0 6100.1000n {vdd_lv})
raddress2 address2_source address2 300
vaddress3 address3_source 0 pwl(0.0000n 0 900.0000n 0 900.1000n {vdd_lv} 1700.0000n {vdd_lv} 1700.1000n 0 3300.0000n 0 3300.1000n {vdd_lv} 4900.0000n {vdd_lv} 4900.1000n 0 5700.0000n 0 5700.1000n {vdd_lv})
raddress3 address3_source address3 300
vdata_in0 data_in0_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in0 data_in0_source data_in0 300
vdata_in1 data_in1_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in1 data_in1_source data_in1 300
vdata_in2 data_in2_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in2 data_in2_source data_in2 300
vdata_in3 data_in3_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in3 data_in3_source data_in3 300
vdata_in4 data_in4_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in4 data_in4_source data_in4 300
vdata_in5 data_in5_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in5 data_in5_source data_in5 300
vdata_in6 data_in6_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in6 data_in6_source data_in6 300
vdata_in7 data_in7_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in7 data_in7_source data_in7 300
vdata_in8 data_in8_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in8 data_in8_source data_in8 300
vdata_in9 data_in9_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in9 data_in9_source data_in9 300
vdata_in10 data_in10_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in10 data_in10_source data_in10 300
vdata_in11 data_in11_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in11 data_in11_source data_in11 300
vdata_in12 data_in12_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in12 data_in12_source data_in12 300
vdata_in13 data_in13_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in13 data_in13_source data_in13 300
vdata_in14 data_in14_source 0 pwl(0.0000n 0 100.0000n 0 100.1000n {vdd_lv} 200.0000n {vdd_lv} 200.1000n 0 300.0000n 0 300.1000n {vdd_lv} 400.0000n {vdd_lv} 400.1000n 0 500.0000n 0 500.1000n {vdd_lv} 600.0000n {vdd_lv} 600.1000n 0 700.0000n 0 700.1000n {vdd_lv} 800.0000n {vdd_lv} 800.1000n 0 900.0000n 0 900.1000n {vdd_lv} 1000.0000n {vdd_lv} 1000.1000n 0 1100.0000n 0 1100.1000n {vdd_lv} 1200.0000n {vdd_lv} 1200.1000n 0 1300.0000n 0 1300.1000n {vdd_lv} 1400.0000n {vdd_lv} 1400.1000n 0 1500.0000n 0 1500.1000n {vdd_lv} 1600.0000n {vdd_lv} 1600.1000n 0 2000.0000n 0 2000.1000n {vdd_lv} 2200.0000n {vdd_lv} 2200.1000n 0 2400.0000n 0 2400.1000n {vdd_lv} 2600.0000n {vdd_lv} 2600.1000n 0 2800.0000n 0 2800.1000n {vdd_lv} 3000.0000n {vdd_lv} 3000.1000n 0 3200.0000n 0 3200.1000n {vdd_lv} 3400.0000n {vdd_lv} 3400.1000n 0 3600.0000n 0 3600.1000n {vdd_lv} 3800.0000n {vdd_lv} 3800.1000n 0 4000.0000n 0 4000.1000n {vdd_lv} 4200.0000n {vdd_lv} 4200.1000n 0 4400.0000n 0 4400.1000n {vdd_lv} 4600.0000n {vdd_lv} 4600.1000n 0 4800.0000n 0 4800.1000n {vdd_lv})
rdata_in14 data_in14_source data_in14 300
vdata_in15 data_in15_source 0 pwl(0.0000n 0 200.0000n 0 200.1000n {vdd_lv} 300.0000n {vdd_lv} 300.1000n 0 400.0000n 0 400.1000n {vdd_lv} 500.0000n {vdd_lv} 500.1000n 0 600.0000n 0 600.1000n {vdd_lv} 700.0000n {vdd_lv} 700.1000n 0 800.0000n 0 800.1000n {vdd_lv} 900.0000n {vdd_lv} 900.1000n 0 1000.0000n 0 1000.1000n {vdd_lv} 1100.0000n {vdd_lv} 1100.1000n 0 1200.0000n 0 1200.1000n {vdd_lv} 1300.0000n {vdd_lv} 1300.1000n 0 1400.0000n 0 1400.1000n {vdd_lv} 1500.0000n {vdd_lv} 1500.1000n 0 1600.0000n 0 1600.1000n {vdd_lv} 2000.0000n {vdd_lv} 2000.1000n 0 2200.0000n 0 2200.1000n {vdd_lv} 2400.0000n {vdd_lv} 2400.1000n 0 2600.0000n 0 2600.1000n {vdd_lv} 2800.0000n {vdd_lv} 2800.1000n 0 3000.0000n 0 3000.1000n {vdd_lv} 3200.0000n {vdd_lv} 3200.1000n 0 3400.0000n 0 3400.1000n {vdd_lv} 3600.0000n {vdd_lv} 3600.1000n 0 3800.0000n 0 3800.1000n {vdd_lv} 4000.0000n {vdd_lv} 4000.1000n 0 4200.0000n 0 4200.1000n {vdd_lv} 4400.0000n {vdd_lv} 4400.1000n 0 4600.0000n 0 4600.1000n {vdd_lv} 4800.0000n {vdd_lv} 4800.1000n 0)
rdata_in15 data_in15_source data_in15 300
vmode mode_source 0 pwl(0.0000n {vdd_lv})
rmode mode_source mode 300
