* Standby sequence of the standby benches on the read-path rig
* Reset over two edges loads mode, sleep rises a cycle later and falls wake_wait before a rising
* edge, and that edge reads word 0 and the next word 1. The deck sets supply, period, mode_level,
* wake_wait and sleep_time.
* 250 ns of sleep reach the state of a long standby: vdd_switched is below a tenth of vdd within
* 40 ns, vref within 1.2 mV of vdd, ibias at its clamp and rbl at 0 V through the bench's switch.
* Only the dead periphery's own nodes still creep down after that, and the returning rail resets
* them.
vsupply vdd 0 {supply}
* delay-line bias from its own rail, left on through standby, where the standby block holds the
* pin at ground
.param ibias = 10u
vbias_rail bias_rail 0 {supply}
ibias_source bias_rail ibias {ibias}

* timing
* sleep_start is a falling clock edge. first_read is the first rising edge at least sleep_time
* after sleep rises and wake_wait after it falls.
.param sleep_start = {3*period}
.param first_read = {(ceil((sleep_start + sleep_time + wake_wait) / period - 0.5) + 0.5) * period}
.param wake = {first_read - wake_wait}
.param setup = {first_read - 0.25*period}
.param reads_end = {first_read + 1.75*period}
vclk clk_source 0 pulse(0 {supply} {period/2} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n_source 0 pwl(0 0 {2.25*period} 0 {2.25*period+edge} {supply})
vsleep sleep_source 0 pwl(0 0 {sleep_start} 0 {sleep_start+edge} {supply} {wake} {supply} {wake+edge} 0)
venable enable_source 0 pwl(0 0 {setup} 0 {setup+edge} {supply} {reads_end} {supply} {reads_end+edge} 0)
vwrite write_source 0 0
vaddress0 address0_source 0 pwl(0 0 {setup+period} 0 {setup+period+edge} {supply})
vaddress1 address1_source 0 0
vaddress2 address2_source 0 0
vaddress3 address3_source 0 0
vdata_in0 data_in0_source 0 0
vdata_in1 data_in1_source 0 0
vmode mode_source 0 {mode_level*supply}

* rbl floats in standby and leaks down to 0 V over tens of microseconds when hot. The bench pulls
* it there through 100 kohm while sleep is high, so that each wake starts from that state.
srbl0 rbl0 0 sleep_source 0 rbl_drain
srbl1 rbl1 0 sleep_source 0 rbl_drain
.model rbl_drain sw vt={supply/2} vh=0 ron=100k roff=1e15

* stored words
* Word 0 holds 1 in both columns, over 15 words of 0 in column 0, the worst leak for a 1. Word 1
* holds 0 in both, and words 2 to 15 hold 0 in column 0 and 1 in column 1.
.ic v(xcol0.xcell0.q)={supply} v(xcol0.xcell0.qb)=0 v(xcol1.xcell0.q)={supply} v(xcol1.xcell0.qb)=0
.ic v(xcol0.xcell1.q)=0 v(xcol0.xcell1.qb)={supply} v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={supply}
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={supply} v(xcol1.xcell2.q)={supply} v(xcol1.xcell2.qb)=0
.ic v(xcol0.xcell3.q)=0 v(xcol0.xcell3.qb)={supply} v(xcol1.xcell3.q)={supply} v(xcol1.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={supply} v(xcol1.xcell4.q)={supply} v(xcol1.xcell4.qb)=0
.ic v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={supply} v(xcol1.xcell5.q)={supply} v(xcol1.xcell5.qb)=0
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={supply} v(xcol1.xcell6.q)={supply} v(xcol1.xcell6.qb)=0
.ic v(xcol0.xcell7.q)=0 v(xcol0.xcell7.qb)={supply} v(xcol1.xcell7.q)={supply} v(xcol1.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={supply} v(xcol1.xcell8.q)={supply} v(xcol1.xcell8.qb)=0
.ic v(xcol0.xcell9.q)=0 v(xcol0.xcell9.qb)={supply} v(xcol1.xcell9.q)={supply} v(xcol1.xcell9.qb)=0
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={supply} v(xcol1.xcell10.q)={supply} v(xcol1.xcell10.qb)=0
.ic v(xcol0.xcell11.q)=0 v(xcol0.xcell11.qb)={supply} v(xcol1.xcell11.q)={supply} v(xcol1.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={supply} v(xcol1.xcell12.q)={supply} v(xcol1.xcell12.qb)=0
.ic v(xcol0.xcell13.q)=0 v(xcol0.xcell13.qb)={supply} v(xcol1.xcell13.q)={supply} v(xcol1.xcell13.qb)=0
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={supply} v(xcol1.xcell14.q)={supply} v(xcol1.xcell14.qb)=0
.ic v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={supply} v(xcol1.xcell15.q)={supply} v(xcol1.xcell15.qb)=0
.csparam period = {period}
.csparam wake_wait = {wake_wait}
