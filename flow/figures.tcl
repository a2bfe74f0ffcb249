# Flow figures from the timing sessions of flow/run.sh, and the per-output delays of the
# macro's simulations. Usage: tclsh flow/figures.tcl SESSIONS_FOLDER TIMING_SPICE

lassign $argv folder spice_file
set outputs {precharge_n read_enable write_enable sense_start mode_q}
foreach bit {0 1 2 3} { lappend outputs address_q\[$bit\] }
for {set bit 0} {$bit < 16} {incr bit} { lappend outputs data_q\[$bit\] }

proc load_session {name} {
    set path [file join $::folder $name.txt]
    if {![file exists $path]} {
        error "timing session $name wrote nothing"
    }
    set values [dict create]
    set file [open $path]
    foreach line [split [string trim [read $file]] "\n"] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "unreadable line in $path: $line"
        }
        dict set values {*}$line
    }
    close $file
    return $values
}

proc value {session key} {
    if {![dict exists $session $key]} {
        error "timing session lacks $key"
    }
    return [dict get $session $key]
}

proc figure {name value} {
    puts [format "%s = %.3f" $name $value]
}

# slack of each session and of each path group, worst over the slow and fast corners
set checks {check_fast_ss_n40C_1v60 check_fast_ss_100C_1v60 check_fast_ff_n40C_1v95
            check_lv_ss_n40C_1v40 check_lv_ss_100C_1v40 check_lv_ff_n40C_1v65 check_lv_ff_100C_1v65}
set setup {}
set hold {}
set groups [dict create]
foreach name $checks {
    set session [load_session $name]
    lappend setup [value $session setup_slack_ns]
    lappend hold [value $session hold_slack_ns]
    figure setup_slack_[string range $name 6 end]_ns [value $session setup_slack_ns]
    figure hold_slack_[string range $name 6 end]_ns [value $session hold_slack_ns]
    dict for {key slack} $session {
        if {[regexp {^(setup|hold)_slack_(.+)_ns$} $key -> kind group]} {
            dict lappend groups ${kind}_slack_${group}_ns $slack
        }
    }
}
foreach key {setup_slack_clk_ns hold_slack_clk_ns setup_slack_gated_clock_ns hold_slack_gated_clock_ns
             setup_slack_read_enable_pin_ns hold_slack_read_enable_pin_ns
             setup_slack_write_enable_pin_ns hold_slack_write_enable_pin_ns} {
    if {![dict exists $groups $key] || [llength [dict get $groups $key]] != [llength $checks]} {
        error "not every check session gave $key"
    }
}
dict for {key slacks} $groups {
    figure $key [tcl::mathfunc::min {*}$slacks]
}
figure setup_slack_ns [tcl::mathfunc::min {*}$setup]
figure hold_slack_ns [tcl::mathfunc::min {*}$hold]

# input windows, the longest over the slow and over the fast corners of each mode
foreach {mode corner names} {
    fast ss {check_fast_ss_n40C_1v60 check_fast_ss_100C_1v60} fast ff {check_fast_ff_n40C_1v95}
    lv ss {check_lv_ss_n40C_1v40 check_lv_ss_100C_1v40} lv ff {check_lv_ff_n40C_1v65 check_lv_ff_100C_1v65}
} {
    foreach group {command address data mode} {
        foreach kind {setup hold} {
            set windows [lmap name $names {value [load_session $name] input_${kind}_${group}_ns}]
            figure input_${kind}_${group}_${mode}_${corner}_ns [tcl::mathfunc::max {*}$windows]
        }
    }
}

# phase outputs against the clock-to-output budget of fast mode at the slow corners (5 % derate)
set slacks {}
foreach name {bound_fast_ss_n40C_1v60 bound_fast_ss_100C_1v60} {
    lappend slacks [value [load_session $name] phase_slack_ns]
}
figure phase_budget_slack_ns [tcl::mathfunc::min {*}$slacks]

# address_q after the enables at the falling edge, fast corners of both supplies (5 % derate)
set margins {}
foreach name {bound_fast_ff_n40C_1v95 bound_fast_ff_100C_1v95 bound_lv_ff_n40C_1v65 bound_lv_ff_100C_1v65} {
    set session [load_session $name]
    figure enable_fall_margin_[string range $name 6 end]_ns [value $session enable_fall_margin_ns]
    lappend margins [value $session enable_fall_margin_ns]
}
figure enable_fall_margin_ns [tcl::mathfunc::min {*}$margins]

# Output skew at 1.4 V: the spread over every output and edge, and the lead of the enables
# over the address from the skew checks (derated) at the slow and fast corners of 1.4 to 1.65 V
set spread {}
foreach name {measure_lv_ss_n40C_1v40 measure_lv_ss_100C_1v40} {
    set session [load_session $name]
    set late {}
    set early {}
    foreach output $outputs {
        foreach edge {rise fall} {
            lappend late [value $session delay_max_${edge}_$output]
            lappend early [value $session delay_min_${edge}_$output]
        }
    }
    lappend spread [expr {[tcl::mathfunc::max {*}$late] - [tcl::mathfunc::min {*}$early]}]
}
figure output_skew_lv_ns [tcl::mathfunc::max {*}$spread]
set lead {}
foreach name {check_lv_ss_n40C_1v40 check_lv_ss_100C_1v40 check_lv_ff_n40C_1v65 check_lv_ff_100C_1v65} {
    lappend lead [value [load_session $name] enable_lead_ns]
}
figure enable_lead_lv_ns [tcl::mathfunc::max {*}$lead]

# per-output delays: the slower of the two slow corners and the faster of the two fast ones
set sets {
    fast ss max {measure_fast_ss_n40C_1v60 measure_fast_ss_100C_1v60}
    fast ff min {measure_fast_ff_n40C_1v95 measure_fast_ff_100C_1v95}
    lv ss max {measure_lv_ss_n40C_1v40 measure_lv_ss_100C_1v40}
    lv ff min {measure_lv_ff_n40C_1v65 measure_lv_ff_100C_1v65}
}
set lines [list "* Sequencer output delays in ns, written by flow/run.sh (flow/figures.tcl) from the routed" \
    "* sequencer with its parasitics and 5 fF on each output, without derate. Each counts from the" \
    "* clk edge that moves it, address_q from the falling edge with its address pin moving there."]
foreach {mode corner kind names} $sets {
    set sessions [lmap name $names {load_session $name}]
    lappend lines "* $mode mode, [expr {$kind eq "max" ? "slower" : "faster"}] of [join $names { and }]"
    foreach output $outputs {
        set node [string map {[ "" ] ""} $output]
        foreach edge {rise fall} {
            set delays [lmap session $sessions {value $session delay_${kind}_${edge}_$output}]
            set delay [tcl::mathfunc::$kind {*}$delays]
            lappend lines [format ".param delay_%s_%s_%s_%s = %.3fn" $mode $corner $node $edge $delay]
        }
    }

    # Group bounds. Every distinct delay is a breakpoint of the macro runs, so the address and
    # data bits each take their group's slowest delay at the slow corner and fastest at the fast.
    foreach group {address_q data_q} {
        foreach edge {rise fall} {
            set delays {}
            foreach output $outputs {
                if {[string match "${group}\\\[*" $output]} {
                    foreach session $sessions {
                        lappend delays [value $session delay_${kind}_${edge}_$output]
                    }
                }
            }
            if {[llength $delays] == 0} {
                error "no output of group $group"
            }
            lappend lines [format ".param delay_%s_%s_%s_%s = %.3fn" $mode $corner $group $edge \
                [tcl::mathfunc::$kind {*}$delays]]
        }
    }
}
set file [open $spice_file w]
puts $file [join $lines "\n"]
close $file

# sequencer current at the typical corner, 1.8 V, and its leakage for the standby budget
set power [value [load_session power_fast_tt_025C_1v80] power_total_uw]
if {$power <= 0} {
    error "power report gave $power uW"
}
figure sequencer_current_ua [expr {$power / 1.8}]
foreach {name supply} {power_fast_tt_025C_1v80 1.8 power_lv_ff_100C_1v65 1.65} {
    set leakage [value [load_session $name] power_leakage_uw]
    if {$leakage <= 0} {
        error "power report of $name gave a leakage of $leakage uW"
    }
    figure sequencer_leakage_[string range $name [string first _ $name 6]+1 end]_na [expr {$leakage / $supply * 1e3}]
}
