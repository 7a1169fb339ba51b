# =============================================================================
# figures.test : tests of the bench figures script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root benches top figures.tcl]
source $script

proc table {names rows} {
    return [dict create names $names rows $rows]
}

# runs the script as the sign-off tool does, on one case file
proc run_script {case name args} {
    global cases script
    set folder [makeDirectory run_[clock clicks]]
    if {$case ne ""} {
        file copy -force [file join $cases $case] [file join $folder $name]
    }
    set status [catch {
        exec env SIGNOFF_DIR=$folder tclsh $script {*}$args 2>@1
    } output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

# -----------------------------------------------------------------------------
# Decisions and Vx
# -----------------------------------------------------------------------------

test top-right {known answer: every judged decision right} -body {
    lassign [run_script top_right.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp -line {^raw_right = 10$} $output] \
        [regexp -line {^vx_untouched = 1.47000$} $output] \
        [regexp -line {^vx_touched = 1.02000$} $output] \
        [regexp -line {^vx_separation = 0.45000$} $output] \
        [regexp -line {^vx_untouched_error_pct = -2.0000$} $output] \
        [regexp -line {^top_min_v = -0.12000$} $output]
} -result {0 1 1 1 1 1 1}

test top-inverted {raw of the wrong sign scores no decision} -body {
    lassign [run_script top_inverted.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp -line {^raw_right = 0$} $output]
} -result {0 1}

# -----------------------------------------------------------------------------
# Debounced flag
# -----------------------------------------------------------------------------

test touch-right {known answer: the flag rises at 5.5T and falls at 11.5T} -body {
    lassign [run_script top_right.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp -line {^touch_right = 4$} $output] \
        [regexp -line {^touch_0525 = 0$} $output] [regexp -line {^touch_0575 = 1$} $output] \
        [regexp -line {^touch_1125 = 1$} $output] [regexp -line {^touch_1175 = 0$} $output]
} -result {0 1 1 1 1 1}

test touch-inverted {a flag of the wrong sign scores no check} -body {
    lassign [run_script top_inverted.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp -line {^touch_right = 0$} $output]
} -result {0 1}

proc figures::touch_top {table} {
    return [figures::touch $table $figures::flag]
}

proc flag_rows {rise fall} {
    set period [expr {1.0 / 32768}]
    set rows {{0 1.2 0}}
    foreach {t before after} [list $rise 0 1.2 $fall 1.2 0] {
        set edge [expr {$t * $period}]
        lappend rows [list [expr {$edge - 1e-9}] 1.2 $before] [list $edge 1.2 $after]
    }
    lappend rows {380e-6 1.2 0}
    return [table {time vddd touch} $rows]
}

test touch-early {a flag set one sample early fails its check before 5.5T} -body {
    dict get [figures::touch_top [flag_rows 4.5 11.5]] touch_right
} -result 3

test touch-late {a flag set one sample late fails its check after 5.5T} -body {
    dict get [figures::touch_top [flag_rows 6.5 11.5]] touch_right
} -result 3

test touch-clear-early {a flag cleared one sample early fails its check before 11.5T} -body {
    dict get [figures::touch_top [flag_rows 5.5 10.5]] touch_right
} -result 3

test touch-clear-late {a flag that never clears fails its check after 11.5T} -body {
    dict get [figures::touch_top [flag_rows 5.5 13.0]] touch_right
} -result 3

test touch-mid-level {a flag at half vddd is no level} -body {
    set rows {{0 1.2 0.6} {380e-6 1.2 0.6}}
    set result [figures::touch_top [table {time vddd touch} $rows]]
    list [dict get $result touch_0575] [dict get $result touch_right]
} -result {x 0}

test touch-missing-column {a table without touch fails} -body {
    figures::touch_top [table {time raw vddd top} {{0 0 1.2 1.5} {380e-6 0 1.2 1.5}}]
} -returnCodes error -result {the table has no column touch}

test top-ideal-ratio {the ideal Vx follows C and Cp, not their sum alone} -body {
    # 2.5 pF against 5 pF gives 1.0 V; 1.47 V is then 47% high
    lassign [run_script top_right.dat top.dat top 2.5e-12 5e-12] status output
    list $status [regexp -line {^vx_untouched_error_pct = 47.0000$} $output]
} -result {0 1}

test top-late-decision {a first decision still mid-swing when read counts as wrong} -body {
    # raw crosses 0.6 V at the read point of k = 2 (2.25T = 68.66 us)
    set period [expr {1.0 / 32768}]
    set t2 [expr {2.25 * $period}]
    set rows [list {0 0 1.2 1.5} [list [expr {$t2 - 1e-6}] 0 1.2 1.5] \
        [list [expr {$t2 + 1e-6}] 1.2 1.2 1.0] {244.0e-6 1.2 1.2 1.0} \
        {244.2e-6 0 1.2 1.5} {380e-6 0 1.2 1.5}]
    set result [figures::top [table {time raw vddd top} $rows] 10e-12 10e-12]
    list [dict get $result decision_02] [dict get $result raw_right]
} -result {x 9}

test top-early-release {a release seen one period early fails the last touched decision} -body {
    # raw falls at 7T, so the decision at 7T (read at 7.25T) reads untouched
    set rows {{0 0 1.2 1.5} {61.0e-6 0 1.2 1.5} {61.2e-6 1.2 1.2 1.0} {213.6e-6 1.2 1.2 1.0}
        {213.8e-6 0 1.2 1.5} {380e-6 0 1.2 1.5}}
    set result [figures::top [table {time raw vddd top} $rows] 10e-12 10e-12]
    list [dict get $result decision_07] [dict get $result raw_right]
} -result {0 9}

test top-minimum-early {the lowest top voltage is found early in the run} -body {
    set rows {{0 0 1.2 -0.20} {1e-6 0 1.2 1.5} {200e-6 0 1.2 -0.05} {380e-6 0 1.2 1.5}}
    dict get [figures::top [table {time raw vddd top} $rows] 10e-12 10e-12] top_min_v
} -result -0.20000

test top-minimum-late {the lowest top voltage is found late in the run} -body {
    set rows {{0 0 1.2 -0.05} {1e-6 0 1.2 1.5} {200e-6 0 1.2 -0.20} {380e-6 0 1.2 1.5}}
    dict get [figures::top [table {time raw vddd top} $rows] 10e-12 10e-12] top_min_v
} -result -0.20000

# -----------------------------------------------------------------------------
# Range changes
# -----------------------------------------------------------------------------

test range-right {known answer: 11 decisions and the flag one sample after them} -body {
    lassign [run_script range_right.dat range.dat range] status output
    list $status [regexp -line {^raw_right = 11$} $output] \
        [regexp -line {^touch_right = 4$} $output] [regexp -line {^touch_0625 = 0$} $output]
} -result {0 1 1 1}

test range-no-skip {a flag that counts the sample after the change sets early} -body {
    set period [expr {1.0 / 32768}]
    set rows [list {0 0 0 1.2} [list [expr {5.5 * $period}] 1.2 1.2 1.2] {380e-6 0 0 1.2}]
    set result [figures::touch [table {time raw touch vddd} $rows] $figures::range_flag]
    # it also never clears, so two of the four checks fail
    list [dict get $result touch_0625] [dict get $result touch_right]
} -result {1 2}

test range-missing {no range table: the script fails and prints no figure} -body {
    lassign [run_script "" range.dat range] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

test power-flat {known answer: constant currents out of every source} -body {
    lassign [run_script power_flat.dat power.dat power] status output
    list $status [regexp -line {^power_vdd_uw = 0.33000$} $output] \
        [regexp -line {^power_vddd_uw = 0.01200$} $output] \
        [regexp -line {^power_vr_uw = 1.50000$} $output] \
        [regexp -line {^power_vth_uw = 0.00000$} $output] \
        [regexp -line {^total_uw = 1.84200$} $output]
} -result {0 1 1 1 1 1}

test power-window {only periods 2 to 4 count} -body {
    # 10 uA from vr before T, 1 uA from T on: the window sees 1.5 uW
    set period [expr {1.0 / 32768}]
    set before [expr {$period - 1e-9}]
    set rows [list {0 3.3 0 1.2 0 1.5 -1e-5 1.25 0} [list $before 3.3 0 1.2 0 1.5 -1e-5 1.25 0] \
        [list $period 3.3 0 1.2 0 1.5 -1e-6 1.25 0] {130e-6 3.3 0 1.2 0 1.5 -1e-6 1.25 0}]
    set names {time vdd ivdd vddd ivddd vr ivr vth ivth}
    dict get [figures::power [table $names $rows]] total_uw
} -result 1.50000

test power-pulse {a pulse of current over half the window gives half its power} -body {
    set period [expr {1.0 / 32768}]
    set middle [expr {2.5 * $period}]
    set rows [list {0 3.3 -2e-7 1.2 0 1.5 0 1.25 0} [list $middle 3.3 -2e-7 1.2 0 1.5 0 1.25 0] \
        [list [expr {$middle + 1e-12}] 3.3 0 1.2 0 1.5 0 1.25 0] {130e-6 3.3 0 1.2 0 1.5 0 1.25 0}]
    set names {time vdd ivdd vddd ivddd vr ivr vth ivth}
    format %.3f [dict get [figures::power [table $names $rows]] power_vdd_uw]
} -result 0.330

test power-sign {a source that takes current back counts as negative power} -body {
    set rows {{0 3.3 1e-7 1.2 0 1.5 0 1.25 0} {130e-6 3.3 1e-7 1.2 0 1.5 0 1.25 0}}
    set names {time vdd ivdd vddd ivddd vr ivr vth ivth}
    dict get [figures::power [table $names $rows]] power_vdd_uw
} -result -0.33000

# -----------------------------------------------------------------------------
# Duty bench: 40% clock, flag sampled at 5.4T
# -----------------------------------------------------------------------------

test duty-right {known answer: five decisions and the flag rising at 5.4T} -body {
    lassign [run_script duty_right.dat top.dat duty] status output
    list $status [regexp -line {^raw_right = 5$} $output] \
        [regexp -line {^touch_right = 2$} $output] \
        [regexp -line {^touch_0515 = 0$} $output] [regexp -line {^touch_0565 = 1$} $output]
} -result {0 1 1 1 1}

test duty-late {a flag two samples late scores one check} -body {
    lassign [run_script duty_late.dat top.dat duty] status output
    list $status [regexp -line {^raw_right = 5$} $output] \
        [regexp -line {^touch_right = 1$} $output] [regexp -line {^touch_0565 = 0$} $output]
} -result {0 1 1 1}

test duty-early {decisions and flag one period early lose a decision and a check} -body {
    lassign [run_script duty_early.dat top.dat duty] status output
    list $status [regexp -line {^raw_right = 4$} $output] [regexp -line {^decision_01 = 1$} $output] \
        [regexp -line {^touch_right = 1$} $output] [regexp -line {^touch_0515 = 1$} $output]
} -result {0 1 1 1 1}

test duty-missing {no table: the duty figures fail and print nothing} -body {
    lassign [run_script "" top.dat duty] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test duty-short-run {a duty run that ended before 5.65T fails} -body {
    set rows {{0 0 1.2 0} {170e-6 1.2 1.2 0}}
    figures::touch [table {time raw vddd touch} $rows] $figures::duty_flag
} -returnCodes error -match glob -result {time * lies outside the table}

# The macro's bench probes its pins alone, so its table has no top column.
test duty-macro {known answer: the macro's table of raw, vddd and touch} -body {
    lassign [run_script macro_right.dat top.dat duty] status output
    list $status [regexp -line {^raw_right = 5$} $output] \
        [regexp -line {^touch_right = 2$} $output]
} -result {0 1 1}

test duty-macro-no-touch {a macro table without touch fails and prints no flag} -body {
    lassign [run_script macro_no_touch.dat top.dat duty] status output
    list $status [regexp -line {^touch_right = } $output]
} -result {1 0}

# -----------------------------------------------------------------------------
# Debounce bench: set, clear and restart after a range change
# -----------------------------------------------------------------------------

# touch rises and falls at the times given, in periods, in a table of 12T
proc debounce_rows {rise fall} {
    set period [expr {1.0 / 32768}]
    set rows {{0 0 1.2}}
    foreach {t before after} [list $rise 0 1.2 $fall 1.2 0] {
        set edge [expr {$t * $period}]
        lappend rows [list [expr {$edge - 1e-9}] $before 1.2] [list $edge $after 1.2]
    }
    lappend rows [list [expr {12 * $period}] 0 1.2]
    return [table {time touch vddd} $rows]
}

proc debounce_checks {rise fall} {
    set result [figures::debounce [debounce_rows $rise $fall]]
    return [list [dict get $result set_checks] [dict get $result clear_checks] \
        [dict get $result restart_checks]]
}

test debounce-right {known answer: set at 7.5T, cleared at 11.5T, low through the restart} -body {
    lassign [run_script debounce_right.dat debounce.dat debounce] status output
    list $status [regexp -line {^set_checks = 2$} $output] \
        [regexp -line {^clear_checks = 2$} $output] \
        [regexp -line {^restart_checks = 3$} $output] \
        [regexp -line {^touch_0725 = 0$} $output] [regexp -line {^touch_0775 = 1$} $output] \
        [regexp -line {^touch_1125 = 1$} $output] [regexp -line {^touch_1175 = 0$} $output]
} -result {0 1 1 1 1 1 1 1}

test debounce-no-restart {a count that ignores the range change sets at 4.5T} -body {
    debounce_checks 4.5 11.5
} -result {1 2 0}

test debounce-three {a flag set at the third sample after the restart} -body {
    debounce_checks 6.5 11.5
} -result {1 2 2}

test debounce-five {a flag set one sample late} -body {
    debounce_checks 8.5 11.5
} -result {1 2 3}

test debounce-clear-early {a flag cleared at the third untouched sample} -body {
    debounce_checks 7.5 10.5
} -result {2 1 3}

test debounce-clear-late {a flag that never clears} -body {
    debounce_checks 7.5 13.0
} -result {2 1 3}

test debounce-rising-edge {a flag that changes at the rising clk edge before each sample} -body {
    debounce_checks 7.0 11.0
} -result {1 1 3}

test debounce-inverted {a flag of the wrong sign scores no check} -body {
    set period [expr {1.0 / 32768}]
    set rows [list {0 1.2 1.2} [list [expr {7.5 * $period}] 1.2 1.2] \
        [list [expr {7.5 * $period + 1e-9}] 0 1.2] [list [expr {11.5 * $period}] 0 1.2] \
        [list [expr {11.5 * $period + 1e-9}] 1.2 1.2] [list [expr {12 * $period}] 1.2 1.2]]
    set result [figures::debounce [table {time touch vddd} $rows]]
    list [dict get $result set_checks] [dict get $result clear_checks] \
        [dict get $result restart_checks]
} -result {0 0 0}

test debounce-missing {no table: the debounce figures fail and print nothing} -body {
    lassign [run_script "" debounce.dat debounce] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test debounce-short-run {a run that ended before 11.75T fails} -body {
    set rows {{0 0 1.2} {350e-6 0 1.2}}
    figures::debounce [table {time touch vddd} $rows]
} -returnCodes error -match glob -result {time * lies outside the table}

test debounce-garbled {a table with a word for a number fails} -body {
    set folder [makeDirectory garbled_[clock clicks]]
    set handle [open [file join $folder debounce.dat] w]
    puts $handle " time touch vddd\n 0 0 1.2\n 1e-4 high 1.2\n 4e-4 0 1.2"
    close $handle
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh $script debounce 2>@1} output]
    removeDirectory [file tail $folder]
    list $status [regexp {not a number} $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

test missing-table {no table: the script fails and prints no figure} -body {
    lassign [run_script "" top.dat top 10e-12 10e-12] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test garbled-number {a nan in the table fails} -body {
    lassign [run_script top_garbled.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {not a number} $output]
} -result {1 0 1}

test short-row {a row with a missing field fails} -body {
    lassign [run_script top_short.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp {fields where} $output]
} -result {1 1}

test missing-column {a table without the top column fails} -body {
    lassign [run_script power_flat.dat top.dat top 10e-12 10e-12] status output
    list $status [regexp {no column} $output]
} -result {1 1}

test short-run {a run that ended before the last read fails} -body {
    set rows {{0 0 1.2 1.5} {200e-6 0 1.2 1.5}}
    figures::top [table {time raw vddd top} $rows] 10e-12 10e-12
} -returnCodes error -match glob -result {time * lies outside the table}

test bad-capacitance {a capacitance that is no number fails} -body {
    lassign [run_script top_right.dat top.dat top 10p 10e-12] status output
    list $status [regexp {no capacitance} $output]
} -result {1 1}

cleanupTests
