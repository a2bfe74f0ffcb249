* StrongARM sense latch with SR hold and output inverter
.subckt sense_latch sense_enable rbl vref data_out vdd vdd_switched vss

* tail
* 4 um, so the common source falls fast. With 100 mV on rbl, data_out follows sense_enable within
* 0.46 ns at 1.62 V, ss, 125 C (a resolve deck under signoff sim on the schematic column).
XTAIL tail sense_enable vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* input pair, drawn common-centroid
* 8/0.5 um each. The wide pair runs at a lower overdrive, which shrinks the share of the
* regenerative nfets' mismatch that reaches the input, and twice the gate area cuts its own
* mismatch by 1.4. The worst sigma fell from 5.58 to 4.14 mV and the worst mean from 35.1 to
* 21.4 mV, both at ff, 125 C (offset bench, 30 samples at every corner and temperature end,
* schematic column). The larger gate loads rbl more and raises the kick to 491 mV at sf, 125 C
* (rbl_fast, schematic read path).
XINR mid_rbl rbl tail vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XINF mid_ref vref_local tail vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* local reference node
* vref_local floats while the latch senses, so the kick of the pair is common mode. It carries a
* replica of the column side of rbl: 16 read-access drains of 0.84 um, the precharge drain, and a
* gate capacitor that makes up the drawn wire and the rest of the 1.68 um drains. At 2.4/1.0 it
* holds the mean offset of the extracted column within 1.5 mV of zero at tt, ff 125 C and ss
* -40 C (offset bench without mismatch), against -37 mV at 0.9/1.0. It must follow the drawn rbl.
XFEED vref_local sense_enable vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XREPACCESS vref_local vss vref_local vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=18.08 ps=18.08 nf=1
XREPPRE vref_local vdd vref_local vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1
XREPWIRE vss vref_local vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1.0 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1

* feed dummy on rbl
* The feed is twice as wide and drains only one side, so both inputs take the same charge when
* sense_enable turns the two off.
XFEEDDUMMY rbl sense_enable rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* input ballast, about 20 fF on each input
* It halves the kick, which keeps the overdrive of the pair and the resolve time at ss.
XBALR vss rbl vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1.0 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1
XBALF vss vref_local vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1.0 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1

* regenerative pair
* Twice minimum length. With the 4/0.5 input pair, the nfets' mismatch alone gave 5.4 mV of
* offset sigma at ff, 125 C, and 0.6 um nfets raised the whole sigma to 6.6 mV and the mean
* to 77 mV there (offset bench, 30 samples, schematic column).
XNR out_rbl out_ref mid_rbl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNF out_ref out_rbl mid_ref vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XPR out_rbl out_ref vdd_switched vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPF out_ref out_rbl vdd_switched vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* reset, minimum size for a reset phase of 10 ns
XRSOR out_rbl sense_enable vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XRSOF out_ref sense_enable vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XRSMR mid_rbl sense_enable vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XRSMF mid_ref sense_enable vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* SR hold latch, q set when out_rbl falls
* The pfets on the latch outputs are wide so q or qb rises early. The gates on out_rbl and out_ref
* must stay equal, so only XNRQ is widened, which shortens the read of a 1 by one gate.
XPSQ q out_rbl vdd_switched vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XPSQB q qb vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNSQ q out_rbl set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNSQB set_stack qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPRQB qb out_ref vdd_switched vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XPRQ qb q vdd_switched vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNRQB qb out_ref reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNRQ reset_stack q vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1

* output inverter into 10 fF
XPOUT data_out qb vdd_switched vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
XNOUT data_out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends sense_latch
