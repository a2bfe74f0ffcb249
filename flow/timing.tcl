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
    set enable_lead_max 0.17
} else {
    set period 20.0
}
set phase_as_data [expr {$task in {measure power}}]
set derate $env(TIMING_DERATE)

read_liberty $env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $env(PROJECT_ROOT)/flow/sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set out [open $env(TIMING_OUT) w]
proc record {name value} {
    puts $::out [format "%s %.6f" $name $value]
}

# Clock-to-output delay of one edge of one output. A phase output falls with clk, so its fall
# counts from the falling edge.
proc output_delay {port edge kind} {
    set launch_edge rise
    set launch_time 0.0
    if {$edge eq "fall" && [lsearch {precharge_n read_enable write_enable sense_start} $port] >= 0} {
        set launch_edge fall
        set launch_time [expr {$::period / 2.0}]
    }
    set paths [find_timing_paths -path_delay $kind -${launch_edge}_from [get_clocks clk] \
        -${edge}_to [get_ports $port] -group_path_count 1]
    if {[llength $paths] != 1} {
        error "no $kind $edge path to $port"
    }
    set arrival [get_property [lindex [get_property $paths points] end] arrival]
    return [expr {$arrival - $launch_time}]
}

# Worst setup slack. An input that arrives while its latch is open borrows time, which OpenSTA
# reports as a slack of 0 at the latch and checks after the latch, so those ends are skipped.
proc setup_slack {} {
    set worst 1e9
    foreach path [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
        set slack [get_property $path slack]
        if {$slack == 0.0} {
            set cells [get_cells -quiet -of_objects [get_property $path endpoint]]
            if {[llength $cells] == 1 && [string match sky130_fd_sc_hd__dl* [get_property $cells ref_name]]} {
                continue
            }
        }
        set worst [expr {min($worst, $slack)}]
    }
    if {$worst == 1e9} {
        error "no setup check"
    }
    return $worst
}

switch $task {
    check {
        record setup_slack_ns [setup_slack]
        record hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]

        # Lead of the address over each enable from its skew check, with the clock path that
        # the two share taken out of the derate
        set lead -1e9
        foreach clock {read_enable_pin write_enable_pin} {
            set path [find_timing_paths -path_delay max -to [get_clocks $clock] -group_path_count 1]
            if {[llength $path] != 1} {
                error "no skew check to $clock"
            }
            set lead [expr {max($lead, $enable_lead_max - [get_property $path slack])}]
        }
        record enable_lead_ns $lead
        report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
        report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
        report_check_types -max_slew -max_capacitance -max_fanout -violators
    }
    measure {
        foreach port [lsort [lmap object [all_outputs] {get_full_name $object}]] {
            foreach edge {rise fall} {
                record delay_max_${edge}_$port [output_delay $port $edge max]
                record delay_min_${edge}_$port [output_delay $port $edge min]
            }
        }
    }
    power {
        read_vcd -scope activity_tb/sequencer $env(ACTIVITY_VCD)
        set power [sta::design_power [sta::cmd_scene]]
        record power_total_w [lindex $power 3]
        record power_internal_w [lindex $power 0]
        record power_switching_w [lindex $power 1]
        record power_leakage_w [lindex $power 2]
        report_power
    }
    default {
        error "unknown timing task $task"
    }
}
close $out
