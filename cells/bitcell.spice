* dingo-bank 8T bitcell
.subckt bitcell wwl rwl wbl wblb rbl vdd vss

* storage core
* Minimum-length pull-ups on purpose. Their threshold is lowest at 0.15 um, and
* a longer pull-up loses to the pull-down's leakage when cold at low supply,
* which raises the retention voltage at sf and -40 C by over 100 mV.
XPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* same size as the access devices, enough to hold the cell with the wordline on, long for matching
XPDL q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPDR qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* write access, wide against the pull-up for the write trip at fs, long for matching
XAXL wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XAXR wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* read stack, discharges rbl when q is low
XRD rstack qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XRA rbl rwl rstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends bitcell
