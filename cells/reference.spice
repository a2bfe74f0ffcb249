* Shared sense reference, vref at 0.7 vdd
.subckt reference vref vdd vss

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
XRB7 bot6 vss vss sky130_fd_pr__res_high_po w=0.35 l=8.0

* bypass, about 3.6 pF
* Sixteen latches firing together lift vref by a few mV. When sense_enable falls they pull it
* down by up to 27 mV (ff, 1.98 V, drawn latches), and the divider (about 19 kohm seen from vref)
* restores it to within 4.2 mV before the next sense in fast mode, which moves the read threshold
* by less than a tenth of the smallest read margin.
XBYP1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBYP2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends reference
