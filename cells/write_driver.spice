* Write-bitline driver
.subckt write_driver data wbl wblb vdd vdd_switched vss

* input inverter, light load on the data line
XPIN datab data vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNIN datab data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bitline drivers
* The nfets pull a bitline through 16 access drains against the cell's own pull-up, so they are
* over twice the cell's access width. The pfets are twice the nfets and restore the high side.
XPWBL wbl datab vdd_switched vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNWBL wbl datab vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPWBLB wblb data vdd_switched vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNWBLB wblb data vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends write_driver
