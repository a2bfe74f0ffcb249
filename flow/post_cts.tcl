# Clock tree and phase gate adjustments, sourced by the flow after the clock tree.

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

# Clock gates. The read phase outputs leave their AND gate directly, and the data flops take
# their clock from one, so each of these gates takes a strong size and its clock input comes from
# the clk pin ahead of the leaf buffers, which only delayed them. The latches and the run flop
# behind the gates stay on the leaf buffers, so they switch after the gates' clock inputs at the
# falling edge, as the gating checks ask.
proc clock_from_pin {instance clock_net} {
    set moved 0
    foreach iterm [$instance getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$iterm isInputSignal] && [string match clknet_* [$net getName]]} {
            $iterm disconnect
            $iterm connect $clock_net
            incr moved
        }
    }
    if {$moved != 1} {
        error "[$instance getName] has $moved inputs on the clock tree, expected one"
    }
}

proc strong_gate {instance clock_net} {
    set master [[$instance getMaster] getName]
    if {![regexp {^(sky130_fd_sc_hd__and[23]b?)_[0-9]+$} $master -> family]} {
        error "[$instance getName] is $master, expected an AND gate"
    }
    set gate [get_cells [$instance getName]]
    replace_cell $gate ${family}_4
    clock_from_pin $instance $clock_net
    set_dont_touch $gate
    puts "post cts: [$instance getName] is ${family}_4 on the clk pin"
}

proc port_driver {block port} {
    set drivers [lmap iterm [[[$block findBTerm $port] getNet] getITerms] {
        if {![$iterm isOutputSignal]} continue
        $iterm getInst
    }]
    if {[llength $drivers] != 1} {
        error "$port has [llength $drivers] drivers, expected one AND gate"
    }
    return [lindex $drivers 0]
}

strong_gate [port_driver $block read_enable] $clock_net

set gates [lmap iterm [[$block findNet data_gate] getITerms] {
    if {![$iterm isInputSignal]} continue
    $iterm getInst
}]
if {[llength $gates] != 1} {
    error "data_gate drives [llength $gates] pins, expected one AND input"
}
strong_gate [lindex $gates 0] $clock_net

# Mode flop. mode_q switches the delay line's tap select, which must settle before tap 1 rises
# after sense_start, so the flop takes its clock from the clk pin as the gates do.
set flops [lmap instance [$block getInsts] {
    if {![string match mode_q* [$instance getName]]} continue
    set instance
}]
if {[llength $flops] != 1 || ![string match sky130_fd_sc_hd__dfxtp_* [[[lindex $flops 0] getMaster] getName]]} {
    error "expected one mode_q flop, found [llength $flops]"
}
set flop [lindex $flops 0]
set iterm [$flop findITerm CLK]
$iterm disconnect
$iterm connect $clock_net
replace_cell [get_cells [$flop getName]] $::env(MODE_FLOP_CELL)
set_dont_touch [get_cells [$flop getName]]
puts "post cts: [$flop getName] is $::env(MODE_FLOP_CELL) on the clk pin"

# Write enable padding. data_q leaves its flops after write_enable leaves its AND gate, so
# write_enable's gate stays on a leaf buffer and a fixed chain of buffers follows it, which puts
# data_q within data_lag_max of it (flow/timing.tcl). The first buffer drives the pin and the rest
# are chained ahead of it, so no weak cell drives the pin. The stage counts here are set from the
# one-corner sessions, since with its two corners in one session the flow gives a forwarded clock
# the fast corner's latency against slow data.
set net [get_nets [[[[port_driver $block write_enable] findITerm X] getNet] getName]]
for {set stage 0} {$stage < $::env(WRITE_PAD_STAGES)} {incr stage} {
    set name write_pad_$stage
    set cell [expr {$stage == 0 ? $::env(WRITE_DRIVE_CELL) : $::env(PAD_CELL)}]
    # insert_buffer appends a number to the names it is given
    set buffer [insert_buffer -net $net -buffer_cell $cell -buffer_name $name -net_name ${name}_input]
    set_dont_touch $buffer
    set net [get_nets -of_objects [get_pins [get_full_name $buffer]/A]]
}
puts "post cts: $::env(WRITE_PAD_STAGES) stages after the AND gate of write_enable"

# Address latch clock. A write row gate ends its wordline when write_enable falls, and the
# padded write_enable falls later than the leaf buffers, so the address latches take their clock
# through a chain of their own and open only after it has fallen.
set loads {}
foreach instance [$block getInsts] {
    if {[string match {address_q*} [$instance getName]] && [string match sky130_fd_sc_hd__dlxtn_* [[$instance getMaster] getName]]} {
        lappend loads [get_pins "[get_full_name [get_cells [$instance getName]]]/GATE_N"]
    }
}
if {[llength $loads] != 4} {
    error "found [llength $loads] address latches, expected 4"
}
set chain {}
for {set stage 0} {$stage < $::env(ADDRESS_CLOCK_STAGES)} {incr stage} {
    set name address_clock_$stage
    if {$stage == 0} {
        set buffer [insert_buffer -load_pins $loads -buffer_cell $::env(PAD_CELL) -buffer_name $name \
            -net_name ${name}_output]
    } else {
        set buffer [insert_buffer -net $net -buffer_cell $::env(PAD_CELL) -buffer_name $name -net_name ${name}_output]
    }
    lappend chain $buffer
    set net [get_nets -of_objects [get_pins [get_full_name $buffer]/X]]
}
foreach buffer $chain {
    set_dont_touch $buffer
}
puts "post cts: $::env(ADDRESS_CLOCK_STAGES) stages ahead of the address latches"

detailed_placement
estimate_parasitics -placement
