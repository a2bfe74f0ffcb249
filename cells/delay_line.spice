* Two-tap current-starved sense-enable delay line

* One delay stage. Only the falling edge of the starved node is slowed, so a rising start is
* delayed and a falling start resets the line at once.
.subckt delay_line_stage input output slow nbias vdd vss
XPS slow input vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNS slow input starve vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* same as the bias diode, 10 uA
XNB starve nbias vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XPR output slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNR output slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends delay_line_stage

.subckt delay_line start mode_q ibias sense_enable vdd vss

* bias
* The bench sinks 10 uA into ibias. Long devices keep the mirrored current flat against the
* drain swing of the starved stages.
XDIODE ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* holds the mirror gates against the kick of the switching stages
XBYPASS vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* tap 1, fast mode
xstage1 start tap1 slow1 ibias vdd vss delay_line_stage
XCAP1 vss slow1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* tap 2, low-voltage mode
xstage2 tap1 tap2 slow2 ibias vdd vss delay_line_stage
XCAP2 vss slow2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* tap select
XNMI mode_q_b mode_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPMI mode_q_b mode_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNT1 tap1 mode_q_b selected vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPT1 tap1 mode_q selected vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNT2 tap2 mode_q selected vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPT2 tap2 mode_q_b selected vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* sense_enable buffer, 16 latches of about 6 fF and the wire
XNB1 enable_b selected vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPB1 enable_b selected vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNB2 sense_enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPB2 sense_enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* About 130 um of metal 2 across 16 columns at 0.15 fF/um.
cwire sense_enable vss 20f
.ends delay_line
