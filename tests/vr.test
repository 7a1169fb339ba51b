# =============================================================================
# vr.test : tests of the VR interface figures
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
proc run_script {case args} {
    global cases script
    set folder [makeDirectory run_[clock clicks]]
    if {$case ne ""} {
        file copy -force [file join $cases $case] [file join $folder vr.dat]
    }
    set status [catch {
        exec env SIGNOFF_DIR=$folder tclsh $script vr {*}$args 2>@1
    } output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

# rows of time raw vddd top vr ivr over 3.3T, with one dip of vr and top at
# 1.5T and another at 2.5T
proc dip_rows {vr_first top_first vr_second top_second} {
    set period [expr {1.0 / 32768}]
    set rows {}
    foreach {t top vr} [list 0 1.0 1.5 \
            [expr {1.5 * $period - 1e-9}] 1.0 1.5 \
            [expr {1.5 * $period}] $top_first $vr_first \
            [expr {1.5 * $period + 1e-9}] 1.0 1.5 \
            [expr {2.2 * $period}] 1.0 1.5 \
            [expr {2.2 * $period + 1e-9}] 1.5 1.5 \
            [expr {2.5 * $period}] $top_second $vr_second \
            [expr {2.5 * $period + 1e-9}] 1.5 1.5 \
            [expr {3.3 * $period}] 1.5 1.5] {
        set raw [expr {$t < 2.5 * $period ? 1.2 : 0.0}]
        lappend rows [list $t $raw 1.2 $top $vr -1e-6]
    }
    return [table {time raw vddd top vr ivr} $rows]
}

# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

test vr-known {known answer: decisions, Vx, lowest vr and top, VR current} -body {
    lassign [run_script vr_known.dat 10e-12 10e-12] status output
    list $status [regexp -line {^raw_right = 3$} $output] \
        [regexp -line {^vx_untouched = 1.47000$} $output] \
        [regexp -line {^vx_touched = 1.02000$} $output] \
        [regexp -line {^vx_separation = 0.45000$} $output] \
        [regexp -line {^vx_untouched_error_pct = -2.0000$} $output] \
        [regexp -line {^vr_min_v = -0.25000$} $output] \
        [regexp -line {^top_min_v = -0.12000$} $output]
} -result {0 1 1 1 1 1 1 1}

test vr-current {known answer: 40 pC flat and a 2 pC spike over the second period} -body {
    # The 5 mA spike at 0.5T lies outside the period and must not count.
    lassign [run_script vr_known.dat 10e-12 10e-12] status output
    list $status [regexp -line {^vr_charge_pc = 42.0000$} $output] \
        [regexp -line {^vr_mean_ua = 1.37626$} $output] \
        [regexp -line {^vr_peak_ua = 2001.311$} $output]
} -result {0 1 1 1}

test vr-current-sign {a source that takes charge back gives a negative charge} -body {
    set rows {}
    foreach row [dict get [dip_rows 1.5 1.0 1.5 1.5] rows] {
        lappend rows [lreplace $row 5 5 1e-6]
    }
    set result [figures::vr [table {time raw vddd top vr ivr} $rows] 10e-12 10e-12]
    list [dict get $result vr_mean_ua] [dict get $result vr_peak_ua]
} -result {-1.00000 1.000}

test vr-decisions-inverted {a release read as touched fails the decision at 3T} -body {
    set rows {}
    foreach row [dict get [dip_rows 1.5 1.0 1.5 1.5] rows] {
        lappend rows [lreplace $row 1 1 1.2]
    }
    set result [figures::vr [table {time raw vddd top vr ivr} $rows] 10e-12 10e-12]
    list [dict get $result decision_03] [dict get $result raw_right]
} -result {1 2}

# -----------------------------------------------------------------------------
# Lowest voltages from unequal dips
# -----------------------------------------------------------------------------

test vr-min-first {the first dip is the lower one} -body {
    set result [figures::vr [dip_rows -0.40 -0.20 -0.10 -0.05] 10e-12 10e-12]
    list [dict get $result vr_min_v] [dict get $result top_min_v]
} -result {-0.40000 -0.20000}

test vr-min-second {the second dip is the lower one} -body {
    set result [figures::vr [dip_rows -0.10 -0.05 -0.40 -0.20] 10e-12 10e-12]
    list [dict get $result vr_min_v] [dict get $result top_min_v]
} -result {-0.40000 -0.20000}

test vr-min-columns {vr and top are read from their own columns} -body {
    set result [figures::vr [dip_rows -0.40 0.30 0.20 0.10] 10e-12 10e-12]
    list [dict get $result vr_min_v] [dict get $result top_min_v]
} -result {-0.40000 0.10000}

# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

test vr-missing-table {no table: the script fails and prints no figure} -body {
    lassign [run_script "" 10e-12 10e-12] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {no table} $output]
} -result {1 0 1}

test vr-garbled-line {a garbled number fails and prints no figure} -body {
    lassign [run_script vr_garbled.dat 10e-12 10e-12] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {not a number} $output]
} -result {1 0 1}

test vr-missing-column {a table without vr fails and prints no figure} -body {
    lassign [run_script vr_no_vr.dat 10e-12 10e-12] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {no column vr} $output]
} -result {1 0 1}

test vr-short-run {a run that ended before the last read fails} -body {
    set rows {{0 1.2 1.2 1.0 1.5 -1e-6} {80e-6 1.2 1.2 1.0 1.5 -1e-6}}
    figures::vr [table {time raw vddd top vr ivr} $rows] 10e-12 10e-12
} -returnCodes error -match glob -result {time * lies outside the table}

cleanupTests
