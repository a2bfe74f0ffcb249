# Sequencer constraints. The flow reads them as they stand, for fast mode. flow/timing.tcl sets
# the variables below before it reads them, for low-voltage mode and for delay measurements.
foreach {name value} {period 20.0 output_max 1.7 phase_max 1.5 enable_lead_max 0.12 data_lag_max 0.3
                      mode_lag_max 0.8 phase_as_data 0 forwarded_checks 0 derate 1} {
    if {![info exists $name]} { set $name $value }
}

create_clock -name clk -period $period [get_ports clk]
set phase_outputs [get_ports {precharge_n read_enable write_enable sense_start}]
set mode_outputs [get_ports mode_q]
set address_outputs [get_ports {address_q[*]}]
set write_data_outputs [get_ports {data_q[*]}]

# inputs change while clk is low, as at the macro pins
set input_min [expr {0.5 * $period}]
set input_max [expr {0.75 * $period}]
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max $input_max $inputs
set_input_delay -clock clk -min $input_min $inputs

# reset_n and sleep are asynchronous. They clear the run flop at once, and the flop takes their
# release at whichever falling edge comes next, so no path from them is timed.
set_false_path -from [get_ports {reset_n sleep}]

# Each output drives a periphery buffer (about 2.5 fF) placed at the pin, with 2.5 fF of wire.
# The buffers drive the long wires to the decoder, the delay line and the columns.
set_load 0.005 [all_outputs]

# data_q feeds only the write drivers, which must settle before the write wordline rises, a
# decoder delay after write_enable, so it may come data_lag_max after the phase outputs' bound.
set_output_delay -clock clk -max [expr {$period - $output_max}] $mode_outputs
set_output_delay -clock clk -min 0.0 $mode_outputs
set_output_delay -clock clk -max [expr {$period - $output_max - $data_lag_max}] $write_data_outputs
set_output_delay -clock clk -min 0.0 $write_data_outputs

if {$phase_as_data} {
    # Phase outputs as data: each edge counts from the clk edge that makes it, so the rise from
    # the rising edge and the fall from the falling edge, and only the clock's own path through
    # the AND gates is timed. The latches and the run flop change while clk is low, which the
    # gating checks cover.
    set_output_delay -clock clk -max [expr {$period - $phase_max}] $phase_outputs
    set_output_delay -clock clk -min 0.0 $phase_outputs
    set_output_delay -clock clk -clock_fall -max [expr {$period - $phase_max}] -add_delay $phase_outputs
    set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $phase_outputs
    set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks clk] -through $phase_outputs
    set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks clk] -through $phase_outputs
    set_false_path -from [all_registers] -to $phase_outputs

    # address_q settles by the next rising edge
    set_output_delay -clock clk -max 0.0 $address_outputs
    set_output_delay -clock clk -min 0.0 $address_outputs
} else {
    # Phase outputs are clk gated by the phase latches, so they are forwarded clocks on their
    # pins. OpenSTA infers the gating checks on the AND gates.
    foreach port {precharge_n read_enable write_enable sense_start} {
        create_generated_clock -name ${port}_pin -source [get_ports clk] -combinational [get_ports $port]
    }
}

# Outputs against the forwarded clocks. The flow leaves these checks out, because with its two
# corners in one session it gives a forwarded clock the fast corner's latency against slow data,
# and it padded address_q for hold misses that no single corner has.
if {$forwarded_checks && !$phase_as_data} {
    # A read_enable or write_enable that rises ahead of the address opens the previous
    # address's row until the decoder's access enable closes it, so address_q may trail them by
    # enable_lead_max at most. At the falling edge each row gate ends its wordline when its
    # enable falls, so a new address_q must leave after both enables have fallen.
    foreach port {read_enable write_enable} {
        set_output_delay -clock ${port}_pin -max [expr {-$enable_lead_max}] -add_delay $address_outputs
        set_output_delay -clock ${port}_pin -clock_fall -min 0.0 -add_delay $address_outputs
    }

    # data_q may trail write_enable by data_lag_max. Both start at the same clk edge, hence the
    # multicycle of 0.
    set_output_delay -clock write_enable_pin -max [expr {-$data_lag_max}] -add_delay $write_data_outputs
    set_multicycle_path 0 -setup -rise_from [get_clocks clk] -to [get_clocks write_enable_pin]

    # mode_q switches the delay line's tap mux, which may happen after sense_start has risen,
    # while both taps are still low, as long as it settles mode_lag_max after sense_start, before
    # tap 1 can fire.
    set_output_delay -clock sense_start_pin -max [expr {-$mode_lag_max}] -add_delay $mode_outputs
    set_multicycle_path 0 -setup -rise_from [get_clocks clk] -to [get_clocks sense_start_pin]
}

# Delays for the macro's simulations are read without the derate.
if {$derate} {
    set_timing_derate -late 1.05
    set_timing_derate -early 0.95
}
