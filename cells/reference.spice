* Shared sense reference, vref at 0.7 vdd
.subckt reference vref awake vdd vss

* divider, 3 segments above the tap and 7 below
* Ten equal segments (about 8.9 kohm each) keep the ratio on one matched geometry and draw
* 20 uA at 1.8 V.
XRT1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRT2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRT3 top2 vref vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB1 vref bot1 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB2 bot1 bot2 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB3 bot2 bot3 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB4 bot3 bot4 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB5 bot4 bot5 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB6 bot5 bot6 vss sky130_fd_pr__res_high_po w=0.35 l=8.0
XRB7 bot6 foot vss sky130_fd_pr__res_high_po w=0.35 l=8.0

* standby switches
* The divider carries no current while awake is low, and vref is lifted to vdd, so that it
* leaves standby from one known level and falls by 0.3 vdd, not rises by 0.7 vdd. The foot
* switch is 120 to 140 ohm (DC runs of the device), which lifts vref by under 1 mV. The lift
* takes vref to within 1.2 mV of vdd in 250 ns (standby benches, schematic periphery), and sits
* off while awake with 0.3 vdd across, 0.5 um long against leakage.
XFOOT foot awake vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XLIFT vref awake vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* bypass, about 3.6 pF
* Sixteen latches firing together lift vref by a few mV. When sense_enable falls they pull it
* down by up to 27 mV (ff, 1.98 V, drawn latches), and the divider (about 19 kohm seen from vref)
* restores it to within 4.2 mV before the next sense in fast mode, which moves the read threshold
* by less than a tenth of the smallest read margin.
XBYP1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBYP2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends reference
