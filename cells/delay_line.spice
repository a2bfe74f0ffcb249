* Two-tap current-starved sense-enable delay line

* One delay stage. Only the falling edge of the starved node is slowed, so a rising start is
* delayed and a falling start resets the line at once.
.subckt delay_line_stage input output slow nbias vdd vss
* small switch pair, the starving device sets the current
XPS slow input vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNS slow input starve vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* same as the bias diode, 10 uA, 8 um2 so the two match
XNB starve nbias vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* restoring inverter
* Twice minimum length, because its threshold on the slow ramp sets the tap and its mismatch
* moved tap 1 by about 30 ps sigma at minimum size. The pfet is doubled for a sharp rising tap.
XPR output slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XNR output slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends delay_line_stage

.subckt delay_line start mode_q ibias sense_enable vdd vss

* bias
* 10 uA flows into ibias from outside the macro. Long devices keep the mirrored current flat
* against the drain swing of the starved stages.
XDIODE ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* holds the mirror gates against the kick of the switching stages
XBYPASS vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* tap 1, fast mode
* The gate capacitors set the taps. From start to sense_enable with the load of 16 columns, tap 1
* is 1.85 ns at ss, -40 C, 1.62 V and 1.27 ns at fs, 125 C, 1.62 V (the model bench's periphery
* runs). The tap shortens when hot, because the restoring inverter trips higher on the ramp,
* while the read path does not, so fs at 125 C sets the read margin of a 0 and ss at -40 C the
* access time. At 0.575 um a 0 at fs, 125 C and 11 uA stands 646 mV below vref at sense enable,
* and access at ss, -40 C and 9 uA is 3.21 ns (rbl_fast and access, extracted column).
xstage1 start tap1 slow1 ibias vdd vss delay_line_stage
XCAP1 vss slow1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.575 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* tap 2, low-voltage mode
* 3.39 ns at ss, -40 C, 1.4 V and 1.95 ns at fs, 125 C, 1.4 V in the same runs. The tap is kept
* short because droop grows with it.
xstage2 tap1 tap2 slow2 ibias vdd vss delay_line_stage
XCAP2 vss slow2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* tap-1 buffer
* mode_q settles after start rises, so in the first low-voltage read after a mode change the
* select switches while tap 1 is rising. Straight from tap 1, the closing transmission gate
* loaded stage 2's input, and sense enable fired 0.10 ns late at fs, 125 C (mode_change on the
* extracted column). Minimum first stage, second stage for the select and the buffer behind it.
XNTB1 tap1_b tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPTB1 tap1_b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNTB2 tap1_buffered tap1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPTB2 tap1_buffered tap1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* tap select, minimum inverter and transmission gates into one inverter input
XNMI mode_q_b mode_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPMI mode_q_b mode_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNT1 tap1_buffered mode_q_b selected vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPT1 tap1_buffered mode_q selected vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNT2 tap2 mode_q selected vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPT2 tap2 mode_q_b selected vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* sense_enable buffer, 16 latches of about 12 fF and the wire, fanout near 4 per stage
XNB1 enable_b selected vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XPB1 enable_b selected vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XNB2 sense_enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XPB2 sense_enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* About 130 um of metal 2 across 16 columns at 0.15 fF/um.
cwire sense_enable vss 20f
.ends delay_line
