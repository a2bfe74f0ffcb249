# Sequencer constraints. The flow reads them as they stand, for fast mode. flow/timing.tcl sets
# the variables below before it reads them, for low-voltage mode and for delay measurements.
foreach {name value} {period 20.0 output_max 1.7 enable_lead_max 0.12 phase_as_data 0 derate 1} {
    if {![info exists $name]} { set $name $value }
}

# data_q feeds only the write drivers, which must settle before the write wordline rises, a
# decoder delay after write_enable, so it may come 0.3 ns after the read path's outputs.
set data_output_max [expr {$output_max + 0.3}]

create_clock -name clk -period $period [get_ports clk]
set phase_outputs [get_ports {precharge_n read_enable write_enable sense_start}]
set data_outputs [get_ports {mode_q address_q[*]}]
set write_data_outputs [get_ports {data_q[*]}]

# inputs change while clk is low, as at the macro pins
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.75 * $period}] $inputs
set_input_delay -clock clk -min [expr {0.5 * $period}] $inputs

# Each output drives a periphery buffer (about 2.5 fF) placed at the pin, with 2.5 fF of wire.
# The buffers drive the long wires to the decoder, the delay line and the columns.
set_load 0.005 [all_outputs]

set_output_delay -clock clk -max [expr {$period - $output_max}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs
set_output_delay -clock clk -max [expr {$period - $data_output_max}] $write_data_outputs
set_output_delay -clock clk -min 0.0 $write_data_outputs

if {$phase_as_data} {
    # Phase outputs as data: each edge counts from the clk edge that makes it, so the rise from
    # the rising edge and the fall from the falling edge. The paths from the latches through the
    # AND gates end in the gating checks, since clk is low while a latch is open.
    set_output_delay -clock clk -max [expr {$period - $output_max}] $phase_outputs
    set_output_delay -clock clk -min 0.0 $phase_outputs
    set_output_delay -clock clk -clock_fall -max [expr {$period - $output_max}] -add_delay $phase_outputs
    set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $phase_outputs
    set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks clk] -through $phase_outputs
    set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks clk] -through $phase_outputs
    set_false_path -through [get_nets {read_gate write_gate}] -to $phase_outputs
} else {
    # Phase outputs are clk gated by the phase latches, so they are forwarded clocks on their
    # pins. OpenSTA infers the gating checks on the AND gates.
    foreach port {precharge_n read_enable write_enable sense_start} {
        create_generated_clock -name ${port}_pin -source [get_ports clk] -combinational [get_ports $port]
    }

    # A read_enable or write_enable that rises ahead of the address opens the previous address's
    # row until the decoder's access enable closes it, so address_q may trail them by
    # enable_lead_max at most. Both start at the same clk edge, hence the multicycle of 0.
    foreach port {read_enable write_enable} {
        set_output_delay -clock ${port}_pin -max [expr {-$enable_lead_max}] -add_delay [get_ports {address_q[*]}]
        set_multicycle_path 0 -setup -from [get_clocks clk] -to [get_clocks ${port}_pin]
    }
}

# Delays for the macro's simulations are read without the derate.
if {$derate} {
    set_timing_derate -late 1.05
    set_timing_derate -early 0.95
}
