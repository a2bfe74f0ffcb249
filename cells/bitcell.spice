* dingo-bank 8T bitcell
.subckt bitcell wwl rwl wbl wblb rbl vdd vss

* storage core
* Pull-up ratio 1.76. At 0.17 um the hot and cold retention voltages meet (336 mV at fs,
* 125 C, 339 mV at sf, -40 C), and twice the narrowest width cuts their mismatch sigma by 30%,
* for a retention voltage of 463 mV at mean plus five sigma. Write margin pays 62 mV of it
* (make cell-sizing and 30-sample runs on the schematic, doc/cell_sizing.md).
XPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* Cell ratio 1, the access devices' size, so both share one diffusion strip. Twice the width
* saves 39 mV of hot retention voltage and costs 51 mV of write margin in the same sweep.
XPDL q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPDR qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* write access, wide against the pull-up for the write trip at fs, long for matching
XAXL wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XAXR wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* read stack, discharges rbl when q is low
* 1.68 um, so a 0 is close to 0 V at sense enable at fs, 125 C, where the tap is shortest. At
* 0.84 um rbl was still falling fast there, and the tap's mismatch spread the 0 by 87 mV.
XRD rstack qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XRA rbl rwl rstack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
.ends bitcell
