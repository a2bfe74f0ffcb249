* dingo-bank words through a move of the supply from 1.98 to 1.4 V and back while idle
* Reset over two edges loads mode at 1, the clock stops, vdd falls at slew, holds at 1.4 V and
* rises again, and after wait every word is read in fast mode at 50 MHz.
.param supply = 1.98
.param low_supply = 1.4
.param slew = 1e6
.param wait = 500n
.param period = 20n
.include $ROOT/benches/read_row.spice

* The sequencer's bridges keep the levels of the 1.98 V supply throughout. While vdd moves, the
* only sequencer output that is high is mode_q, since reset cleared address_q and data_q, and it
* reaches the gate of one control buffer, which it drives up to 0.58 V above that buffer's supply.
* That turns the buffer's pfet off harder and changes no level. The pins stay at their 1.98 V
* levels into the ideal input bridges.
.param move = {(supply - low_supply) / slew}
.param fall_start = {3*period}
.param rise_start = {fall_start + move + 200n}
.param rise_end = {rise_start + move}
.param first_read = {(ceil((rise_end + wait) / period - 0.5) + 0.5) * period}
.param setup = {first_read - 0.25*period}
.param reads_end = {first_read + 15.75*period}
vsupply vdd 0 pwl(0 {supply} {fall_start} {supply} {fall_start+move} {low_supply} {rise_start} {low_supply} {rise_end} {supply})
* delay-line bias from its own rail
.param ibias = 10u
vbias_rail bias_rail 0 {supply}
ibias_source bias_rail ibias {ibias}
vsleep sleep_source 0 0

* Two edges for reset, then the edges of the reads. reset_n rises in the second high phase, so
* the falling edge before the clock stops ends the reset.
vclk_reset clk_source clk_reads pulse(0 {supply} {period/2} {edge} {edge} {period/2-edge} {period} 2)
vclk_reads clk_reads 0 pulse(0 {supply} {first_read} {edge} {edge} {period/2-edge} {period} 16)
vreset_n reset_n_source 0 pwl(0 0 {1.75*period} 0 {1.75*period+edge} {supply})
venable enable_source 0 pwl(0 0 {setup} 0 {setup+edge} {supply} {reads_end} {supply} {reads_end+edge} 0)
vwrite write_source 0 0
vaddress0 address0_source 0 pulse(0 {supply} {setup+period} {edge} {edge} {period-edge} {2*period})
vaddress1 address1_source 0 pulse(0 {supply} {setup+2*period} {edge} {edge} {2*period-edge} {4*period})
vaddress2 address2_source 0 pulse(0 {supply} {setup+4*period} {edge} {edge} {4*period-edge} {8*period})
vaddress3 address3_source 0 pulse(0 {supply} {setup+8*period} {edge} {edge} {8*period-edge} {16*period})
vdata_in0 data_in0_source 0 0
vdata_in1 data_in1_source 0 0
vmode mode_source 0 pwl(0 {supply} {setup} {supply} {setup+edge} 0)
.csparam period = {period}
.csparam first_read = {first_read}
.csparam fall_start = {fall_start}

* stored words, column 0 holding the low bit of the address and column 1 its inverse
.ic v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={supply} v(xcol1.xcell0.q)={supply} v(xcol1.xcell0.qb)=0
.ic v(xcol0.xcell1.q)={supply} v(xcol0.xcell1.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={supply}
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={supply} v(xcol1.xcell2.q)={supply} v(xcol1.xcell2.qb)=0
.ic v(xcol0.xcell3.q)={supply} v(xcol0.xcell3.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={supply}
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={supply} v(xcol1.xcell4.q)={supply} v(xcol1.xcell4.qb)=0
.ic v(xcol0.xcell5.q)={supply} v(xcol0.xcell5.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={supply}
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={supply} v(xcol1.xcell6.q)={supply} v(xcol1.xcell6.qb)=0
.ic v(xcol0.xcell7.q)={supply} v(xcol0.xcell7.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={supply}
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={supply} v(xcol1.xcell8.q)={supply} v(xcol1.xcell8.qb)=0
.ic v(xcol0.xcell9.q)={supply} v(xcol0.xcell9.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={supply}
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={supply} v(xcol1.xcell10.q)={supply} v(xcol1.xcell10.qb)=0
.ic v(xcol0.xcell11.q)={supply} v(xcol0.xcell11.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={supply}
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={supply} v(xcol1.xcell12.q)={supply} v(xcol1.xcell12.qb)=0
.ic v(xcol0.xcell13.q)={supply} v(xcol0.xcell13.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={supply}
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={supply} v(xcol1.xcell14.q)={supply} v(xcol1.xcell14.qb)=0
.ic v(xcol0.xcell15.q)={supply} v(xcol0.xcell15.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={supply}

.save v(vdd) v(data_out0) v(data_out1) v(vref)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.tran 10p {first_read + 16*period} 0 10n

.control
run
* every word, sampled 0.9 period after its edge
let half = 0.99
let correct = 0
let word = 0
repeat 16
  let sample_at = first_read + (word + 0.9) * period
  let zero_level = -1
  let one_level = -1
  meas tran zero_level find v(data_out0) at=$&sample_at
  meas tran one_level find v(data_out1) at=$&sample_at
  let odd = word - 2 * floor(word / 2)
  if zero_level gt -0.5
    if (zero_level gt half) eq odd
      let correct = correct + 1
    end
  end
  if one_level gt -0.5
    if (one_level gt half) eq (1 - odd)
      let correct = correct + 1
    end
  end
  let word = word + 1
end
let errors = 32 - correct
print errors

* vref at the first read against its level before the supply moved
let before_fall = fall_start - 1n
meas tran vref_before find v(vref) at=$&before_fall
meas tran vref_first find v(vref) at=$&first_read
let vref_error_mv = 1000 * (vref_first - vref_before)
print vref_error_mv

* highest wordline while idle
let idle_end = first_read - 1n
let wordline_peak_mv = 0
foreach line rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
  meas tran line_peak max v($line) from=10n to=$&idle_end
  if 1000 * line_peak gt wordline_peak_mv
    let wordline_peak_mv = 1000 * line_peak
  end
end
print wordline_peak_mv
.endc
.end
