# =============================================================================
# sweep.test : tests of the electrode sweep script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches top sweep.tcl]
source $script

# run folders as signoff writes them, one for each electrode value
proc make_runs {points} {
    set folder [makeDirectory sweep_[clock clicks]]
    foreach {cp vx touched} $points {
        set run [file join $folder tt_cp_$cp]
        file mkdir $run
        set handle [open [file join $run run.log] w]
        puts $handle "vx_v = $vx"
        puts $handle "vx_settle_mv = 0"
        puts $handle "touched = $touched"
        close $handle
    }
    return $folder
}

# ideal charge sharing with C = 2.5 pF, decision at 1.25 V
proc ideal_points {values} {
    set points {}
    foreach cp $values {
        set farads [sweep::number $cp]
        set vx [expr {3.0 * 2.5e-12 / (2.5e-12 + $farads)}]
        lappend points $cp $vx [expr {$vx < 1.25}]
    }
    return $points
}

proc run_script {folder capacitance} {
    global script
    set table [file join $folder table.dat]
    set status [catch {exec tclsh $script $folder $capacitance $table 2>@1} output]
    return [list $status $output $table]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test threshold-known {known answer: crossing between 3 and 4 pF at 3.5417 pF} -body {
    set folder [make_runs [ideal_points {1p 2p 3p 4p 5p 6p 7p 8p}]]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp -line {^threshold_pf = 3.5417$} $output]
} -result {0 1}

test threshold-order {folders that sort in another order than their values} -body {
    # 10p sorts before 2p by name, so the script must sort by value
    set folder [make_runs [ideal_points {10p 2p 3p 4p 5p 6p 7p 1p}]]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp -line {^threshold_pf = 3.5417$} $output]
} -result {0 1}

test table-ideal {the table gives the ideal Vx of the nominal bank} -body {
    set folder [make_runs [ideal_points {1p 2p 2.5p 4p 5p 6p 7p 8p}]]
    lassign [run_script $folder 2.5p] status output table
    set handle [open $table]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    removeDirectory [file tail $folder]
    # 2.5 pF against the 2.5 pF bank shares to exactly VR
    list $status [lindex $rows 3]
} -result {0 {  2.5000   1.50000   1.50000 0}}

test table-bank {the ideal column follows the bank given, not a fixed one} -body {
    set folder [make_runs [ideal_points {1p 2p 2.5p 4p 5p 6p 7p 8p}]]
    lassign [run_script $folder 5p] status output table
    set handle [open $table]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    removeDirectory [file tail $folder]
    # 2 VR 5/(5 + 2.5) = 2.0 V
    list $status [lindex [lindex $rows 3] 2]
} -result {0 2.00000}

test engineering-suffix {suffixes scale the electrode value} -body {
    lmap text {2.5p 30f 1e-12 4.7n} {format %.4g [sweep::number $text]}
} -result {2.5e-12 3e-14 1e-12 4.7e-09}

# -----------------------------------------------------------------------------
# Wrong or missing input
# -----------------------------------------------------------------------------

test inverted-decision {a decision of the wrong sign fails} -body {
    set points {}
    foreach {cp vx touched} [ideal_points {1p 2p 3p 4p 5p 6p 7p 8p}] {
        lappend points $cp $vx [expr {!$touched}]
    }
    set folder [make_runs $points]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp {turns untouched} $output] [regexp -line {^threshold_pf} $output]
} -result {1 1 0}

test decision-elsewhere {a decision that flips away from the Vx crossing fails} -body {
    set points [ideal_points {1p 2p 3p 4p 5p 6p 7p 8p}]
    # the decision at 4 pF reads untouched although Vx is below vth
    lset points 11 0
    set folder [make_runs $points]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp {does not flip} $output]
} -result {1 1}

test too-few {fewer than eight electrode values fail} -body {
    set folder [make_runs [ideal_points {1p 2p 3p 4p 5p 6p 7p}]]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp {7 electrode values} $output]
} -result {1 1}

test missing-log {a run folder without its log fails} -body {
    set folder [make_runs [ideal_points {1p 2p 3p 4p 5p 6p 7p 8p}]]
    file delete [file join $folder tt_cp_5p run.log]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp {no run log} $output]
} -result {1 1}

test garbled-figure {a figure that is no number fails} -body {
    set points [ideal_points {1p 2p 3p 4p 5p 6p 7p 8p}]
    lset points 4 nan
    set folder [make_runs $points]
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp {not a number} $output]
} -result {1 1}

test stopped-run {a run that stopped before its figures fails} -body {
    set folder [make_runs [ideal_points {1p 2p 3p 4p 5p 6p 7p 8p}]]
    set handle [open [file join $folder tt_cp_3p run.log] w]
    puts $handle "doAnalyses: TRAN:  Timestep too small"
    close $handle
    lassign [run_script $folder 2.5p] status output
    removeDirectory [file tail $folder]
    list $status [regexp {tt_cp_3p/run.log: 0 values of} $output]
} -result {1 1}

cleanupTests
