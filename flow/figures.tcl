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

# slack, worst over the slow and fast corners
set setup {}
set hold {}
foreach name {check_fast_ss_n40C_1v60 check_fast_ss_100C_1v60 check_fast_ff_n40C_1v95
              check_lv_ss_n40C_1v40 check_lv_ss_100C_1v40} {
    set session [load_session $name]
    lappend setup [value $session setup_slack_ns]
    lappend hold [value $session hold_slack_ns]
    figure setup_slack_[string range $name 6 end]_ns [value $session setup_slack_ns]
    figure hold_slack_[string range $name 6 end]_ns [value $session hold_slack_ns]
}
figure setup_slack_ns [tcl::mathfunc::min {*}$setup]
figure hold_slack_ns [tcl::mathfunc::min {*}$hold]

# Output skew at 1.4 V: the spread over every output and edge, and the lead of the address
# over the enables from the skew checks (derated)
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
foreach name {check_lv_ss_n40C_1v40 check_lv_ss_100C_1v40} {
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
set lines [list "* Sequencer clock-to-output delays in ns, written by flow/run.sh (flow/figures.tcl) from" \
    "* the routed sequencer with its parasitics and 5 fF on each output, without derate."]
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

# sequencer current at the typical corner, 1.8 V
set power [value [load_session power_fast_tt_025C_1v80] power_total_w]
if {$power <= 0} {
    error "power report gave $power W"
}
figure sequencer_current_ua [expr {$power / 1.8 * 1e6}]
