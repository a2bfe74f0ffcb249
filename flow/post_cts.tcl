# Clock tree and phase output adjustments, sourced by the flow after the clock tree.

# Root buffer bypass. The tree builder always puts a root buffer above its leaf buffers, which
# for 24 sinks only adds 0.15 ns to every output at the slow corner. The clk pin drives the two
# leaf buffers directly instead.
set block [ord::get_db_block]
set clock_net [[$block findBTerm clk] getNet]
set clock_loads [$clock_net getITerms]
if {[llength $clock_loads] != 1} {
    error "clk drives [llength $clock_loads] pins, expected the tree's root buffer alone"
}
set root [[lindex $clock_loads 0] getInst]
set root_output [[$root findITerm X] getNet]
foreach iterm [$root_output getITerms] {
    if {[$iterm getInst] ne $root} {
        $iterm disconnect
        $iterm connect $clock_net
    }
}
puts "post cts: root buffer [$root getName] bypassed"
odb::dbInst_destroy $root
odb::dbNet_destroy $root_output

# Phase output padding. The phase outputs leave through one AND gate and the address through a
# flop, 0.2 to 0.4 ns later at the slow corner, so a fixed chain of buffers follows each phase
# AND gate. The stage counts in flow/config.mk are set from the lead that flow/timing.tcl reports
# with one corner loaded. The flow cannot size the chain itself, because with its two corners in
# one session a generated clock takes the fast corner's latency against slow data.
# The first buffer drives the outputs and the rest are chained ahead of it, so no weak cell
# drives the pins. The AND gate's clock input is never delayed, because the latch behind it
# opens at the undelayed falling edge.
foreach {gate stages} $::env(PHASE_PAD_STAGES) {
    set gate_pins [get_pins -of_objects [get_nets $gate] -filter "direction == input"]
    if {[llength $gate_pins] != 1} {
        error "phase gate $gate drives [llength $gate_pins] pins, expected one AND input"
    }
    set and_output [get_pins -of_objects [get_cells -of_objects $gate_pins] -filter "direction == output"]
    set net [get_nets -of_objects $and_output]

    for {set stage 0} {$stage < $stages} {incr stage} {
        set name phase_pad_${gate}_$stage
        if {$stage == 0} {
            set cell $::env(PHASE_DRIVE_CELL)
        } else {
            set cell $::env(PHASE_PAD_CELL)
        }
        # insert_buffer appends a number to the names it is given
        set buffer [insert_buffer -net $net -buffer_cell $cell -buffer_name $name -net_name ${name}_input]
        set_dont_touch $buffer
        set net [get_nets -of_objects [get_pins [get_full_name $buffer]/A]]
    }
    puts "post cts: $stages stages after the AND gate of $gate"
}

# Data clock gate. The tree covers clk alone, so the AND gate that gates clk for the 16 data
# flops drives them itself, and the flow leaves a clock net's driver at its synthesised size.
set gate_pins [get_pins -of_objects [get_nets data_gate] -filter "direction == input"]
if {[llength $gate_pins] != 1} {
    error "data_gate drives [llength $gate_pins] pins, expected one AND input"
}
set data_gate_cell [get_cells -of_objects $gate_pins]
replace_cell $data_gate_cell sky130_fd_sc_hd__and2_4
set_dont_touch $data_gate_cell
puts "post cts: data clock gate [get_full_name $data_gate_cell] is and2_4"

detailed_placement
estimate_parasitics -placement
