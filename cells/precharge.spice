* Read-bitline precharge
.subckt precharge precharge_n rbl vdd

* Restores rbl (about 40 fF with the latch ballast) from 0 V within 2 ns at 1.4 V, ss, -40 C.
* No keeper, because 15 leaking cells droop rbl by less than 20 mV before sense enable at 125 C.
XPRE rbl precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends precharge
