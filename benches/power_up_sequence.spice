* Power-up sequence of the power-up benches on the read-path rig
* vdd rises from 0 V to the supply over ramp with reset_n low, and the clock starts when the ramp
* ends. reset_n rises a quarter period after the first rising edge that finds vdd in range. The
* first access starts at the first rising edge at least power_up_wait after the ramp ends: word 1
* is written with 0 in both columns, word 0 with 1, then word 1 and word 0 are read. The deck
* sets supply, period, mode_level, ramp and power_up_wait.
* The sequencer's bridges hold the levels of the final supply. While vdd rises every bridge output
* is low, since reset clears the phase outputs and the logic simulation starts its flops at 0, so
* those levels first matter once vdd is in range.
.param ramp_start = 10n
.param rise_time = {ramp}
.param ramp_end = {ramp_start + rise_time}
vsupply vdd 0 pwl(0 0 {ramp_start} 0 {ramp_end} {supply})
* delay-line bias from its own rail, on from the start
.param ibias = 10u
vbias_rail bias_rail 0 {supply}
ibias_source bias_rail ibias {ibias}
vsleep sleep_source 0 0

* timing
.param release = {(ceil(ramp_end / period - 0.5) + 0.75) * period}
.param first_access = {(ceil((ramp_end + power_up_wait) / period - 0.5) + 0.5) * period}
.param setup = {first_access - 0.25*period}
.param accesses_end = {first_access + 3.75*period}
vclk clk_source 0 pulse(0 {supply} {release-0.25*period} {edge} {edge} {period/2-edge} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+edge} {supply})
venable enable_source 0 pwl(0 0 {setup} 0 {setup+edge} {supply} {accesses_end} {supply} {accesses_end+edge} 0)
vwrite write_source 0 pwl(0 0 {setup} 0 {setup+edge} {supply} {setup+2*period} {supply} {setup+2*period+edge} 0)
vaddress0 address0_source 0 pwl(0 0 {setup} 0 {setup+edge} {supply} {setup+period} {supply} {setup+period+edge} 0
+ {setup+2*period} 0 {setup+2*period+edge} {supply} {setup+3*period} {supply} {setup+3*period+edge} 0)
vaddress1 address1_source 0 0
vaddress2 address2_source 0 0
vaddress3 address3_source 0 0
vdata_in0 data_in0_source 0 pwl(0 0 {setup+period} 0 {setup+period+edge} {supply} {setup+2*period} {supply} {setup+2*period+edge} 0)
vdata_in1 data_in1_source 0 pwl(0 0 {setup+period} 0 {setup+period+edge} {supply} {setup+2*period} {supply} {setup+2*period+edge} 0)
vmode mode_source 0 {mode_level*supply}
.csparam period = {period}
.csparam first_access = {first_access}
