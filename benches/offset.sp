* Sense latch offset on the floating read bitline of one column
.include $ROOT/cells/column.spice

* supply and shared reference
vsupply vdd 0 {vdd}
vground vss 0 0
xreference vref vdd vdd vss reference

* column, every wordline held low
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ precharge_n sense_enable vref data data_out rbl vdd vdd vss column
cload data_out 0 10f

* control inputs, precharge off throughout
vprecharge precharge_source 0 {vdd}
rprecharge precharge_source precharge_n 300
vsense sense_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rsense sense_source sense_enable 300
vdata data_source 0 0
rdata data_source data 300

* bench switch that sets rbl, open before sense enable
* rbl starts from the operating point with the switch closed, because a switch that pulls rbl down
* from vdd settles too slowly at sf and -40 C. The switch is small to keep its own load off rbl.
vlevel level_source 0 dc 1.0
rlevel level_source level 300
vswitch switch_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rswitch switch_source switch_gate 300
vswitch_n switch_n_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
rswitch_n switch_n_source switch_gate_n 300
XSWN level switch_gate rbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSWP level switch_gate_n rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Every cell holds a 1, and the hold latch starts at 0 so that only a decision for rbl sets it.
.ic v(xcol.xlatch.q)=0 v(xcol.xlatch.qb)={vdd}
+ v(xcol.xcell0.q)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)={vdd} v(xcol.xcell3.q)={vdd}
+ v(xcol.xcell4.q)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)={vdd} v(xcol.xcell7.q)={vdd}
+ v(xcol.xcell8.q)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)={vdd} v(xcol.xcell11.q)={vdd}
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)={vdd} v(xcol.xcell15.q)={vdd}

.control
set num_threads=1
save v(rbl) v(vref) v(data_out) v(vdd) v(xcol.xlatch.out_rbl) v(xcol.xlatch.out_ref)

* search range
op
let start_low = v(vref) - 0.2
let start_high = v(vdd)
set low = "$&start_low"
set high = "$&start_high"
set found_one = 0
set found_zero = 0
set input_one = 0
set input_zero = 0
set kick = 0

* bounded bisection on the level behind the switch
* Each trial's decision is the side on which the latch fell, taken at the end because a trial
* near the flip can still be settling in the hold latch. The input is the measured rbl minus vref
* just before sense enable, so the switch's own charge injection stays out of the offset while the
* latch's kick stays in.
repeat 10
  let level = ($low + $high) / 2
  set level_value = "$&level"
  alter vlevel dc = $level_value
  tran 10p 1.3n
  meas tran rbl_before find v(rbl) at=0.5n
  meas tran vref_before find v(vref) at=0.5n
  meas tran rbl_lowest min v(rbl) from=0.5n to=1.3n
  let input = rbl_before - vref_before
  let drop = rbl_before - rbl_lowest
  let last = length(v(data_out)) - 1
  let decision = v(xcol.xlatch.out_ref)[last] - v(xcol.xlatch.out_rbl)[last]
  set input_value = "$&input"
  set kick = "$&drop"
  if decision > 0
    set high = $level_value
    set found_one = 1
    set input_one = $input_value
  else
    set low = $level_value
    set found_zero = 1
    set input_zero = $input_value
  end
  destroy
end

* result
if $found_one = 1 and $found_zero = 1
  let offset = 1000 * ($input_one + $input_zero) / 2
  let kick_value = 1000 * $kick
  echo offset_mv = $&offset
  echo kick_mv = $&kick_value
else
  echo offset search found no decision change between vref - 0.2 V and vdd
end
.endc
.end
