# One timing session of the routed sequencer with a single Liberty corner loaded, run by
# flow/run.sh for each corner. It writes "name value" lines to $env(TIMING_OUT), times in ns.

set results $env(FLOW_RESULTS)
set task $env(TIMING_TASK)

# Fast mode runs at 50 MHz with the flow SDC's bounds, low-voltage mode at 10 MHz. At 1.4 V the
# outputs may take 3.3 ns, and the enables may lead the address by 0.17 ns, inside the decoder's
# access-enable margin at every corner's low-voltage supply (0.18 ns at ff, 125 C, 1.6 V, from
# benches/enable_delay.sp).
if {$env(TIMING_MODE) eq "lv"} {
    set period 100.0
    set output_max 3.3
    set phase_max 3.3
    set enable_lead_max 0.17
} else {
    set period 20.0
}
set phase_as_data [expr {$task in {measure bound power}}]
set forwarded_checks [expr {$task eq "check"}]
set derate $env(TIMING_DERATE)

# mode_q switches the delay line's tap select after sense_start has risen, and a select that
# switches as tap 1 rises loads and delays it. Tap 1 rose 1.17 ns after sense_start at ss and
# -40 C, 0.78 ns at ss and 125 C, 1.07 ns at ff and -40 C and 0.73 ns at ff and 125 C, at 1.4
# and 1.6 V, and a select that switched 0.11 ns before tap 1 delayed it by 0.09 ns, one 0.51 ns
# before by 0.004 ns (schematic delay line, mode_change deck with its nodes saved), so mode_q
# settles 0.2 ns ahead of tap 1, from the 125 C figures at the 100 C Liberty corners. The write
# wordline rises 0.51 to 0.56 ns after write_enable at ff and 1.98 V, 0.73 to 0.74 ns at ff and
# 1.6 V, 1.00 to 1.03 ns at ss and 1.62 V and 1.33 to 1.62 ns at ss and 1.4 V, and the write
# bitlines follow data_q in 0.21 to 0.65 ns (schematic decoder and write driver behind the
# control buffers, one transient at each corner and supply, -40 and 125 C), so data_q may trail
# write_enable by the difference.
set slow [string match *__ss_* $env(TIMING_LIB)]
set hot [string match *_100C_* $env(TIMING_LIB)]
set mode_lag_max [expr {($slow ? ($hot ? 0.78 : 1.17) : ($hot ? 0.73 : 1.07)) - 0.2}]
if {$env(TIMING_MODE) eq "lv"} {
    set data_lag_max [expr {$slow ? 0.8 : 0.4}]
} else {
    set data_lag_max [expr {$slow ? 0.6 : 0.3}]
}

read_liberty $env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $env(PROJECT_ROOT)/flow/sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set out [open $env(TIMING_OUT) w]
proc record {name value} {
    puts $::out [format "%s %.6f" $name $value]
}

set phase_ports {precharge_n read_enable write_enable sense_start}

proc only_path {paths what} {
    if {[llength $paths] != 1} {
        error "no $what"
    }
    return [lindex $paths 0]
}

proc arrival {path} {
    return [get_property [lindex [get_property $path points] end] arrival]
}

# Delay of one edge of one output as the macro runs see it. A phase output is the clock through
# its AND gate, so its rise counts from the rising edge of clk and its fall from the falling
# edge. A flop output counts from the flop's clock pin. address_q counts from the falling edge,
# where the macro runs move the address pins: it changes once its latch has opened and the pin's
# edge has passed the latch. Its delay comes from the min analysis at either kind, which with
# one Liberty corner loaded and no derate gives these arcs the same delays as the max.
proc output_delay {port edge kind} {
    if {$port in $::phase_ports} {
        set launch [expr {$edge eq "rise" ? 0.0 : $::period / 2.0}]
        set path [only_path [find_timing_paths -path_delay $kind -${edge}_from [get_ports clk] \
            -${edge}_to [get_ports $port] -group_path_count 1] "$kind $edge path from clk to $port"]
    } elseif {[string match address_q* $port]} {
        set path [only_path [find_timing_paths -path_delay min -${edge}_to [get_ports $port] \
            -group_path_count 1] "min $edge path to $port"]
        set latch [get_cells -of_objects [get_property $path startpoint]]
        if {[llength $latch] != 1 || ![string match sky130_fd_sc_hd__dlx* [get_property $latch ref_name]]} {
            error "the earliest path to $port does not start at a latch"
        }
        set opened [arrival $path]
        set after_latch [expr {$opened - [get_property [lindex [get_property $path points] 0] arrival]}]
        set data [get_pins [get_full_name $latch]/D]
        set pin [string map {address_q address} $port]
        set input [only_path [find_timing_paths -path_delay min -from [get_ports $pin] -${edge}_to $data \
            -group_path_count 1] "min $edge path from $pin to its latch"]
        set through [get_timing_edges -from $data -to [get_pins [get_full_name $latch]/Q]]
        if {[llength $through] != 1} {
            error "no D to Q arc in the latch of $port"
        }
        set passed [expr {[arrival $input] + [get_property $through delay_min_$edge] + $after_latch}]
        return [expr {max($opened, $passed) - $::input_min}]
    } else {
        set launch 0.0
        set path [only_path [find_timing_paths -path_delay $kind -from [all_registers -edge_triggered -clock_pins] \
            -${edge}_to [get_ports $port] -group_path_count 1] "$kind $edge path from a flop to $port"]
    }
    return [expr {[arrival $path] - $launch}]
}

# Worst slack of one path group. An input that arrives while its latch is open borrows time,
# which OpenSTA reports as a slack of 0 at the latch and checks after the latch, so those ends
# are skipped. A group that holds no path of the kind fails the session.
proc group_slack {group kind} {
    set worst 1e9
    set paths [find_timing_paths -path_delay $kind -path_group [list $group] -group_path_count 1000 \
        -endpoint_path_count 1]
    foreach path $paths {
        set slack [get_property $path slack]
        if {$kind eq "max" && $slack == 0.0} {
            set cells [get_cells -quiet -of_objects [get_property $path endpoint]]
            if {[llength $cells] == 1 && [string match sky130_fd_sc_hd__dl* [get_property $cells ref_name]]} {
                continue
            }
        }
        set worst [expr {min($worst, $slack)}]
    }
    if {$worst == 1e9} {
        error "no [expr {$kind eq "max" ? "setup" : "hold"}] check in path group $group"
    }
    return $worst
}

# Setup or hold of one pin group by bisection on its input delay, in ps steps. A check that
# borrows through a latch ends at a slack of 0, which passes.
proc input_window {ports kind} {
    set pins [get_ports $ports]
    set low -2.0
    set high [expr {$::period / 2.0}]
    while {$high - $low > 0.001} {
        set window [expr {($low + $high) / 2.0}]
        if {$kind eq "max"} {
            set_input_delay -clock clk -max [expr {$::period - $window}] $pins
        } else {
            set_input_delay -clock clk -min $window $pins
        }
        if {[sta::worst_slack_cmd $kind] >= 0.0} {
            set high $window
        } else {
            set low $window
        }
    }
    set_input_delay -clock clk -max $::input_max $pins
    set_input_delay -clock clk -min $::input_min $pins
    if {$high >= $::period / 2.0} {
        error "no $kind window of $ports within half a period"
    }
    return $high
}

switch $task {
    check {
        # Every group that the SDC and the gating checks must fill. asynchronous stays empty,
        # since reset_n and sleep are not timed.
        set checks {
            clk max clk min
            {gated clock} max {gated clock} min
            read_enable_pin max read_enable_pin min
            write_enable_pin max write_enable_pin min
            sense_start_pin max
        }
        set setup 1e9
        set hold 1e9
        foreach {group kind} $checks {
            set slack [group_slack $group $kind]
            set name [string map {" " _} $group]
            if {$kind eq "max"} {
                record setup_slack_${name}_ns $slack
                set setup [expr {min($setup, $slack)}]
            } else {
                record hold_slack_${name}_ns $slack
                set hold [expr {min($hold, $slack)}]
            }
        }
        foreach group [sta::path_group_names] {
            if {[string map {" " _} $group] ni [lmap {name kind} $checks {string map {" " _} $name}]} {
                foreach kind {max min} {
                    if {[llength [find_timing_paths -path_delay $kind -path_group [list $group]]] > 0} {
                        error "path group $group holds checks that the session does not report"
                    }
                }
            }
        }
        record setup_slack_ns $setup
        record hold_slack_ns $hold

        # Lead of the enables over the address from the skew checks, with the clock path that
        # the two share taken out of the derate
        set lead -1e9
        foreach clock {read_enable_pin write_enable_pin} {
            set found 0
            foreach path [find_timing_paths -path_delay max -path_group $clock -group_path_count 100 \
                              -endpoint_path_count 1] {
                if {[string match address_q* [get_full_name [get_property $path endpoint]]]} {
                    set lead [expr {max($lead, $enable_lead_max - [get_property $path slack])}]
                    incr found
                }
            }
            if {$found != 4} {
                error "skew checks of $found address bits to $clock, expected 4"
            }
        }
        record enable_lead_ns $lead

        # Input windows of the datasheet: the shortest setup before the rising edge and hold after
        # it with which no check of the session fails, each pin group moved alone
        foreach {group ports} {command {enable write} address {address[*]} data {data_in[*]} mode mode} {
            record input_setup_${group}_ns [input_window $ports max]
            record input_hold_${group}_ns [input_window $ports min]
        }
        report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
        report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
        report_check_types -max_slew -max_capacitance -max_fanout -violators
    }
    bound {
        # Phase outputs against their clock-to-output budget
        set worst 1e9
        foreach port $phase_ports {
            foreach edge {rise fall} {
                set path [only_path [find_timing_paths -path_delay max -${edge}_from [get_ports clk] \
                    -${edge}_to [get_ports $port] -group_path_count 1] "$edge path from clk to $port"]
                set slack [get_property $path slack]
                record phase_slack_${edge}_$port $slack
                set worst [expr {min($worst, $slack)}]
            }
        }
        record phase_slack_ns $worst

        # Order at the falling edge: the earliest change of address_q, through its latch's gate
        # or from an address pin that moves at the falling edge, after the latest fall of
        # read_enable and write_enable
        set enable_fall -1e9
        foreach port {read_enable write_enable} {
            set path [only_path [find_timing_paths -path_delay max -fall_from [get_ports clk] \
                -fall_to [get_ports $port] -group_path_count 1] "fall path from clk to $port"]
            set enable_fall [expr {max($enable_fall, [arrival $path])}]
        }
        set address_change 1e9
        foreach port [get_ports {address_q[*]}] {
            set name [get_full_name $port]
            set path [only_path [find_timing_paths -path_delay min -to $port -group_path_count 1] \
                "min path to $name"]
            set points [get_property $path points]
            set latch [get_cells -of_objects [get_property $path startpoint]]
            if {[llength $latch] != 1 || ![string match sky130_fd_sc_hd__dlx* [get_property $latch ref_name]]} {
                error "the earliest path to $name does not start at a latch"
            }
            set address_change [expr {min($address_change, [arrival $path])}]

            # An address pin that moves at the falling edge passes the latch from D once it opens.
            set output [get_pins [get_full_name $latch]/Q]
            if {[get_full_name [get_property [lindex $points 0] pin]] ne [get_full_name $output]} {
                error "the earliest path to $name does not start at its latch's Q pin"
            }
            set gate [get_timing_edges -from [get_pins [get_full_name $latch]/GATE_N] -to $output]
            if {[llength $gate] != 1} {
                error "no gate to Q arc in the latch of $name"
            }
            set opening [expr {[get_property [lindex $points 0] arrival]
                               - min([get_property $gate delay_min_rise], [get_property $gate delay_min_fall])}]
            set after_latch [expr {[arrival $path] - [get_property [lindex $points 0] arrival]}]
            set data [get_pins [get_full_name $latch]/D]
            set path [only_path [find_timing_paths -path_delay min -to $data -group_path_count 1] \
                "min path to the D pin of $name"]
            set through [get_timing_edges -from $data -to $output]
            if {[llength $through] != 1} {
                error "no D to Q arc in the latch of $name"
            }
            set pass [expr {min([get_property $through delay_min_rise], [get_property $through delay_min_fall])}]
            set address_change [expr {min($address_change, max([arrival $path], $opening) + $pass + $after_latch)}]
        }
        record enable_fall_ns [expr {$enable_fall - $period / 2.0}]
        record address_change_ns [expr {$address_change - $period / 2.0}]
        record enable_fall_margin_ns [expr {$address_change - $enable_fall}]
    }
    measure {
        foreach port [lsort [lmap object [all_outputs] {get_full_name $object}]] {
            foreach edge {rise fall} {
                record delay_max_${edge}_$port [output_delay $port $edge max]
                record delay_min_${edge}_$port [output_delay $port $edge min]
            }
        }

        # cell and wire delays of this corner for gate-level runs
        write_sdf -no_timestamp -no_version -include_typ $env(TIMING_SDF)
    }
    power {
        read_vcd -scope activity_tb/sequencer $env(ACTIVITY_VCD)
        set power [sta::design_power [sta::cmd_scene]]
        record power_total_uw [expr {[lindex $power 3] * 1e6}]
        record power_internal_uw [expr {[lindex $power 0] * 1e6}]
        record power_switching_uw [expr {[lindex $power 1] * 1e6}]
        record power_leakage_uw [expr {[lindex $power 2] * 1e6}]
        report_power
    }
    default {
        error "unknown timing task $task"
    }
}
close $out
