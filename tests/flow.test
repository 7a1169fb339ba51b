# =============================================================================
# flow.test : tests of the flow figures and the netlist writer
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root flow run.tcl]
source [file join $root flow netlist.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# the message of a call that must fail, or "passed"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return passed
}

# -----------------------------------------------------------------------------
# Slack of one corner
# -----------------------------------------------------------------------------

test slack-known {known answer: setup from the max line, hold from the min line} -body {
    flow::read_slacks [case timing_known.log]
} -result {setup 94.5043 hold 0.4165}

test slack-negative {a negative slack keeps its sign} -body {
    flow::read_slacks [case timing_negative.log]
} -result {setup 12.2500 hold -0.0500}

test slack-missing-file {a missing log fails} -body {
    failure {flow::read_slacks [case timing_none.log]}
} -match glob -result {no report at *timing_none.log}

test slack-missing-hold {a log without the hold line fails} -body {
    failure {flow::read_slacks [case timing_no_hold.log]}
} -match glob -result {*0 lines of worst slack min}

test slack-garbled {a garbled slack fails} -body {
    failure {flow::read_slacks [case timing_garbled.log]}
} -match glob -result {*'94.50.43' is not a number}

test slack-unconstrained {an infinite slack of an untimed design fails} -body {
    failure {flow::read_slacks [case timing_unconstrained.log]}
} -match glob -result {*'INF' is not a number}

test slack-error {a log with an OpenROAD error fails} -body {
    failure {flow::read_slacks [case timing_error.log]}
} -match glob -result {*ORD-0007*}

# -----------------------------------------------------------------------------
# Worst over the corners
# -----------------------------------------------------------------------------

test worst-slow {the slow corner is worst in setup, the fast one in hold} -body {
    set result [flow::figures {slow {setup 94.5043 hold 0.4165} fast {setup 94.7979 hold 0.1728}} 0]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns] \
        [dict get $result setup_slack_slow_ns] [dict get $result hold_slack_fast_ns]
} -result {94.5043 0.1728 94.5043 0.1728}

test worst-fast {the fast corner is worst in setup, the slow one in hold} -body {
    set result [flow::figures {slow {setup 94.7979 hold 0.1728} fast {setup 94.5043 hold 0.4165}} 0]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns]
} -result {94.5043 0.1728}

test worst-negative {a negative slack of one corner is the worst, not its magnitude} -body {
    set result [flow::figures {slow {setup 12.25 hold 0.2} fast {setup 30.0 hold -0.05}} 0]
    dict get $result hold_slack_ns
} -result -0.0500

test worst-names {every figure is printed, with the violations last} -body {
    dict keys [flow::figures {slow {setup 1 hold 2} fast {setup 3 hold 4}} 5]
} -result {setup_slack_slow_ns setup_slack_fast_ns setup_slack_ns hold_slack_slow_ns hold_slack_fast_ns hold_slack_ns route_violations}

test worst-empty {no corner fails} -body {
    failure {flow::worst {}}
} -result {no slack to pick from}

# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

test route-known {known answer: the last count, not that of an iteration} -body {
    flow::read_route_violations [case route_known.json]
} -result 3

test route-last {the key ends the object} -body {
    flow::read_route_violations [case route_last.json]
} -result 0

test route-missing-file {a missing json fails} -body {
    failure {flow::read_route_violations [case route_none.json]}
} -match glob -result {no report at *}

test route-missing-key {a json without the final count fails} -body {
    failure {flow::read_route_violations [case route_missing.json]}
} -match glob -result {*0 entries of detailedroute__route__drc_errors}

test route-garbled {a count that is no number fails} -body {
    failure {flow::read_route_violations [case route_garbled.json]}
} -match glob -result {*is '"N/A"', not a count}

test route-negative {a negative count fails} -body {
    failure {flow::read_route_violations [case route_negative.json]}
} -match glob -result {*is '-1', not a count}

# -----------------------------------------------------------------------------
# Derate of the routed constraints
# -----------------------------------------------------------------------------

test derate-both {both derates pass} -body {
    flow::check_derate [case derate_both.sdc]
} -result {}

test derate-swapped {early and late derates swapped fail} -body {
    failure {flow::check_derate [case derate_swapped.sdc]}
} -match glob -result {*no set_timing_derate -early 0.95}

test derate-late-only {a missing early derate fails} -body {
    failure {flow::check_derate [case derate_late_only.sdc]}
} -match glob -result {*no set_timing_derate -early 0.95}

# -----------------------------------------------------------------------------
# Whole script
# -----------------------------------------------------------------------------

test script-flow-fails {a failed flow prints no figure and exits non-zero} -body {
    set work [makeDirectory flow_work]
    set status [catch {
        exec env FLOW_HOME=[makeDirectory no_flow] tclsh [file join $root flow run.tcl] $work 2>@1
    } output]
    list $status [regexp -line {^\S+ = } $output] [string match *flow\ failed* $output]
} -cleanup {
    removeDirectory flow_work
    removeDirectory no_flow
} -result {1 0 1}

test script-inside-flow-home {a work folder inside FLOW_HOME is refused} -body {
    set home [makeDirectory fake_flow]
    set status [catch {
        exec env FLOW_HOME=$home tclsh [file join $root flow run.tcl] [file join $home work] 2>@1
    } output]
    list $status [string match *inside\ FLOW_HOME* $output] [file exists [file join $home work]]
} -cleanup {
    removeDirectory fake_flow
} -result {1 1 0}

# -----------------------------------------------------------------------------
# Netlist writer
# -----------------------------------------------------------------------------

test cells-read {pins in the kit's order, continuation lines joined} -body {
    set cells [netlist::read_cells [case cells.spice]]
    list [dict get $cells sg13g2_dfrbpq_1 pins] [dict get $cells sg13g2_inv_1 devices] \
        [dict get $cells sg13g2_fill_1 devices]
} -result {{Q CLK D RESET_B VDD VSS} 1 0}

test cells-missing {a missing kit file fails} -body {
    failure {netlist::read_cells [case cells_none.spice]}
} -match glob -result {no cell library at *}

test cells-empty {a file without subcircuits fails} -body {
    failure {netlist::read_cells [case route_known.json]}
} -match glob -result {*holds no .subckt}

set instances {
    {{count\[0\]$_DFF_NN0_} sg13g2_dfrbpq_1 {RESET_B rst_n VSS VSS VDD VDD D next Q {count\[0\]} CLK clk}}
    {_15_ sg13g2_inv_1 {VDD VDD Y next A {count\[0\]} VSS VSS}}
    {FILLER_0 sg13g2_fill_1 {VDD VDD VSS VSS}}
    {FILLER_1 sg13g2_fill_1 {VDD VDD VSS VSS}}
    {clkload0 sg13g2_inv_1 {VDD VDD Y {} A clk VSS VSS}}
}

test netlist-by-name {pins follow the kit's order, supplies become vddd and vss} -body {
    set text [netlist::write $instances [netlist::read_cells [case cells.spice]] 6_final.odb]
    list [regexp -line {^X_15_ next count_0_ vddd vss sg13g2_inv_1$} $text] \
        [regexp -line {^Xcount_0___DFF_NN0_ count_0_ clk next rst_n vddd vss sg13g2_dfrbpq_1$} $text] \
        [regexp -line {^\.subckt cotap_debounce clk rst_n range_a raw touch vddd vss$} $text]
} -result {1 1 1}

test netlist-open-pin {an open output gets a node of its own} -body {
    set text [netlist::write $instances [netlist::read_cells [case cells.spice]] 6_final.odb]
    regexp -line {^Xclkload0 open_clkload0_Y clk vddd vss sg13g2_inv_1$} $text
} -result 1

test netlist-fill {cells without devices are left out and listed} -body {
    set text [netlist::write $instances [netlist::read_cells [case cells.spice]] 6_final.odb]
    list [regexp {XFILLER} $text] [regexp -line {^\* Left out as cells without devices: sg13g2_fill_1 2\.$} $text]
} -result {0 1}

test netlist-generated {the first lines say that the file is generated and by what} -body {
    set text [netlist::write $instances [netlist::read_cells [case cells.spice]] 6_final.odb]
    string match "*generated by flow/netlist.tcl*Generated from 6_final.odb*" \
        [join [lrange [split $text \n] 0 4] \n]
} -result 1

test netlist-no-multiplier {no instance carries m=} -body {
    set text [netlist::write $instances [netlist::read_cells [case cells.spice]] 6_final.odb]
    regexp {m=} $text
} -result 0

test netlist-unknown-cell {a cell the kit lacks fails} -body {
    failure {netlist::write {{u1 sg13g2_nokit_1 {A a Y y VDD VDD VSS VSS}}} \
        [netlist::read_cells [case cells.spice]] 6_final.odb}
} -result {the kit has no subcircuit sg13g2_nokit_1 (instance u1)}

test netlist-missing-pin {an instance without a pin of the kit's cell fails} -body {
    failure {netlist::write {{u1 sg13g2_inv_1 {A a VDD VDD VSS VSS}}} \
        [netlist::read_cells [case cells.spice]] 6_final.odb}
} -result {instance u1 has no pin Y of sg13g2_inv_1}

test netlist-extra-pin {a pin that the kit's cell lacks fails} -body {
    failure {netlist::write {{u1 sg13g2_inv_1 {A a Y y Z z VDD VDD VSS VSS}}} \
        [netlist::read_cells [case cells.spice]] 6_final.odb}
} -result {instance u1 has pin Z, which sg13g2_inv_1 lacks in the kit}

test netlist-net-clash {two nets with one SPICE name fail} -body {
    failure {netlist::write {{u1 sg13g2_inv_1 {A {a\[0\]} Y a_0_ VDD VDD VSS VSS}}} \
        [netlist::read_cells [case cells.spice]] 6_final.odb}
} -match glob -result {nets * both become node a_0_}

test netlist-no-devices {a netlist of fill alone fails} -body {
    failure {netlist::write {{FILLER_0 sg13g2_fill_1 {VDD VDD VSS VSS}}} \
        [netlist::read_cells [case cells.spice]] 6_final.odb}
} -result {no instance with devices}

# -----------------------------------------------------------------------------
# Debounce block bench
# -----------------------------------------------------------------------------
# The bench runs in plain ngspice around a stand-in debounce, whose touch is a
# source, and a resistor in place of the kit's inverter. Its table then goes
# through the figures script, as the sign-off tool runs it.
proc run_debounce {standin} {
    global root cases
    set handle [open [file join $root benches blocks debounce_block.sp]]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory debounce_[file rootname $standin]]
    try {
        set handle [open [file join $folder run.sp] w]
        puts $handle "debounce block bench around a stand-in"
        puts $handle ".param vddd = 1.2"
        foreach line [lrange $body 1 end] {
            if {[string match .include* $line]} {
                set line ".include [file join $cases $standin]"
            }
            puts $handle $line
        }
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1"
        close $handle
        set status [catch {
            exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && ngspice -b run.sp} sh $folder 2>@1
        } output]
        if {$status == 0 && ![regexp -line -nocase {^\s*error\M} $output]} {
            set status [catch {
                exec env SIGNOFF_DIR=$folder tclsh [file join $root benches top figures.tcl] \
                    debounce 2>@1
            } output]
        } else {
            set status 1
        }
    } finally {
        removeDirectory [file tail $folder]
    }

    set figures {}
    foreach name {set_checks clear_checks restart_checks} {
        if {[regexp -line "^$name = (\\d+)\\s*\$" $output -> value]} {
            lappend figures $value
        }
    }
    return [list $status $figures]
}

test debounce-on-time {known answer: touch at 7.5T and 11.5T passes every check} -body {
    run_debounce debounce_on_time.spice
} -result {0 {2 2 3}}

test debounce-early {touch at the fourth sample without the restart is caught} -body {
    run_debounce debounce_early.spice
} -result {0 {1 2 0}}

test debounce-short {touch that falls two samples early is caught} -body {
    run_debounce debounce_short.spice
} -result {0 {2 1 3}}

test debounce-stuck {touch that never rises fails set and clear} -body {
    run_debounce debounce_stuck.spice
} -result {0 {1 1 3}}

test debounce-stopped {a run that stops before 12T fails and gives no figure} -body {
    run_debounce debounce_halt.spice
} -result {1 {}}

cleanupTests
