* Sense latch figures for the real-number model: offset with the kick, and resolve time against
* input difference. The including deck sets supply, the .ic of both hold latches, and the control
* variables small_input, resolve_window, half_supply and supply_value.
* Column a starts with data_out low and column b with data_out high, so a trial with rbl above
* vref on a and below it on b moves both outputs, one rising and one falling.
.include $ROOT/cells/column.spice

vsupply vdd 0 {supply}
vground vss 0 0
xreference vref vdd vdd vss reference

* columns, every wordline low
xcola 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ precharge_n sense_enable vref data data_out_a rbl_a vdd vdd vss column
xcolb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ precharge_n sense_enable vref data data_out_b rbl_b vdd vdd vss column
cload_a data_out_a 0 10f
cload_b data_out_b 0 10f

* control inputs, precharge off throughout
vprecharge precharge_source 0 {supply}
rprecharge precharge_source precharge_n 300
vsense sense_source 0 pwl(0 0 0.5n 0 0.6n {supply})
rsense sense_source sense_enable 300
vdata data_source 0 0
rdata data_source data 300

* bench switches that set each rbl and open before sense enable, as in the offset bench
vswitch switch_source 0 pwl(0 {supply} 0.2n {supply} 0.3n 0)
rswitch switch_source switch_gate 300
vswitch_n switch_n_source 0 pwl(0 0 0.2n 0 0.3n {supply})
rswitch_n switch_n_source switch_gate_n 300
vlevel_a level_a_source 0 dc 1.0
rlevel_a level_a_source level_a 300
vlevel_b level_b_source 0 dc 1.0
rlevel_b level_b_source level_b 300
XSWNA level_a switch_gate rbl_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSWPA level_a switch_gate_n rbl_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSWNB level_b switch_gate rbl_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSWPB level_b switch_gate_n rbl_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.control
set num_threads=1
save v(rbl_a) v(rbl_b) v(vref) v(sense_enable) v(data_out_a) v(data_out_b) v(xcola.xlatch.out_rbl) v(xcola.xlatch.out_ref)

op
let vref_dc = v(vref)
let start_low = vref_dc - 0.08
let start_high = vref_dc + 0.08
set low = "$&start_low"
set high = "$&start_high"
set found_one = 0
set found_zero = 0
set input_one = 0
set input_zero = 0

* offset, bounded bisection on column a
repeat 7
  let level = ($low + $high) / 2
  set level_value = "$&level"
  alter vlevel_a dc = $level_value
  tran 10p 1.3n
  meas tran rbl_before find v(rbl_a) at=0.5n
  meas tran vref_before find v(vref) at=0.5n
  let input = rbl_before - vref_before
  let last = length(v(rbl_a)) - 1
  let decision = v(xcola.xlatch.out_ref)[last] - v(xcola.xlatch.out_rbl)[last]
  set input_value = "$&input"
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
if $found_one = 1 and $found_zero = 1
  let offset = ($input_one + $input_zero) / 2
  echo offset_v = $&offset
else
  echo offset search found no decision change within 80 mV of vref
end

* resolve, a small and a large input on each side
* The large trial puts rbl at the supply on a and at 0 V on b, near the inputs of a real read.
let small_one = vref_dc + $small_input
let small_zero = vref_dc - $small_input
set small_one_value = "$&small_one"
set small_zero_value = "$&small_zero"
alter vlevel_a dc = $small_one_value
alter vlevel_b dc = $small_zero_value
  tran 10p $resolve_window
  meas tran rbl_a_before find v(rbl_a) at=0.5n
  meas tran rbl_b_before find v(rbl_b) at=0.5n
  meas tran vref_before find v(vref) at=0.5n
  meas tran rise_delay trig v(sense_enable) val=$half_supply rise=1 targ v(data_out_a) val=$half_supply rise=1
  meas tran fall_delay trig v(sense_enable) val=$half_supply rise=1 targ v(data_out_b) val=$half_supply fall=1
  let input_a = rbl_a_before - vref_before
  let input_b = rbl_b_before - vref_before
  echo resolve_small_one_input_v = $&input_a
  echo resolve_small_one_s = $&rise_delay
  echo resolve_small_zero_input_v = $&input_b
  echo resolve_small_zero_s = $&fall_delay
  destroy

alter vlevel_a dc = $supply_value
alter vlevel_b dc = 0
  tran 10p $resolve_window
  meas tran rbl_a_before find v(rbl_a) at=0.5n
  meas tran rbl_b_before find v(rbl_b) at=0.5n
  meas tran vref_before find v(vref) at=0.5n
  meas tran rise_delay trig v(sense_enable) val=$half_supply rise=1 targ v(data_out_a) val=$half_supply rise=1
  meas tran fall_delay trig v(sense_enable) val=$half_supply rise=1 targ v(data_out_b) val=$half_supply fall=1
  let input_a = rbl_a_before - vref_before
  let input_b = rbl_b_before - vref_before
  echo resolve_large_one_input_v = $&input_a
  echo resolve_large_one_s = $&rise_delay
  echo resolve_large_zero_input_v = $&input_b
  echo resolve_large_zero_s = $&fall_delay
  destroy
.endc
.end
