* Read-bitline precharge
.subckt precharge precharge_n rbl vdd

* Restores rbl from 0 V within the 10 ns low phase of a fast-mode cycle. The marches read a 1
* right after a 0 in every column at every corner. No keeper, because a stored 1 still stands
* at least 418 mV above vref at sense enable with 15 leaking cells (rbl_lv at ff, -40 C, and
* 427 mV at sf, 125 C with 9 uA of bias, extracted column).
* 0.25 um long, because it sits off in standby: at ff, 125 C and 1.6 V a 1 um device leaks
* 111 nA at 0.15 um and 0.04 nA at 0.25 um (DC run of the kit's pfet_01v8 alone).
XPRE rbl precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends precharge
