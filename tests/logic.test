# =============================================================================
# logic.test : tests of the logic bench script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases logic]
set script [file join $root benches logic logic.tcl]
source $script

proc bench_log {name} {
    global cases
    return [logic::read_log [file join $cases $name] failures checks FAIL]
}

proc reset_log {name} {
    global cases
    return [logic::read_log [file join $cases $name] unknown_outputs samples UNKNOWN]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    logic_test_[pid]]
file mkdir $scratch

# -----------------------------------------------------------------------------
# Summary lines
# -----------------------------------------------------------------------------

test bench-pass {known answer: a clean bench log} -body {
    set values [bench_log bench_pass.log]
    list [dict get $values failures] [dict get $values checks] [dict get $values events]
} -result {0 362 {}}

test bench-failures {two failures are counted as two} -body {
    set values [bench_log bench_failures.log]
    list [dict get $values failures] [llength [dict get $values events]]
} -result {2 2}

test reset-pass {known answer: a clean reset log} -body {
    set values [reset_log reset_pass.log]
    list [dict get $values unknown_outputs] [dict get $values samples]
} -result {0 177}

test reset-unknown {three unknown outputs are counted as three} -body {
    dict get [reset_log reset_unknown.log] unknown_outputs
} -result 3

test reset-marker {the reset log is not read with the bench's marker} -body {
    logic::read_log [file join $cases reset_unknown.log] unknown_outputs samples FAIL
} -returnCodes error -match glob -result {*0 FAIL lines against unknown_outputs = 3}

# -----------------------------------------------------------------------------
# Missing and garbled logs
# -----------------------------------------------------------------------------

test missing-log {no log fails} -body {
    bench_log no_such.log
} -returnCodes error -match glob -result {no log at *}

test miscounted {a summary that disagrees with the failure lines fails} -body {
    bench_log bench_miscounted.log
} -returnCodes error -match glob -result {*2 FAIL lines against failures = 1}

test garbled {a summary that is no count fails} -body {
    bench_log bench_garbled.log
} -returnCodes error -match glob -result {*garbled summary line 'failures = 0x'}

test negative {a negative count fails} -body {
    bench_log bench_negative.log
} -returnCodes error -match glob -result {*garbled summary line 'failures = -2'}

test no-summary {a log without its summary line fails} -body {
    bench_log bench_no_summary.log
} -returnCodes error -match glob -result {*has no line 'failures = N'}

test twice {a summary line given twice fails} -body {
    bench_log bench_twice.log
} -returnCodes error -match glob -result {*a second failures line}

test watchdog {a bench stopped by its watchdog fails} -body {
    bench_log bench_no_done.log
} -returnCodes error -match glob -result {*has no line 'failures = N'}

test unfinished {a log without the done line fails} -body {
    bench_log bench_unfinished.log
} -returnCodes error -match glob -result {*has no done line*}

test after-done {a summary after the done line fails} -body {
    bench_log bench_after_done.log
} -returnCodes error -match glob -result {*failures after the done line}

test nothing-checked {a bench that checked nothing fails} -body {
    bench_log bench_nothing_checked.log
} -returnCodes error -match glob -result {*checks = 0, so the bench checked nothing}

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

test simulate-known {known answer through Icarus} -body {
    set folder [file join $scratch known]
    file mkdir $folder
    set log [logic::simulate $folder known_tb [list [file join $cases known_tb.sv]]]
    dict get [logic::read_log $log failures checks FAIL] failures
} -result 1

test simulate-broken {a bench that does not compile fails and leaves no log} -body {
    set folder [file join $scratch broken]
    file mkdir $folder
    set status [catch {logic::simulate $folder broken_tb [list [file join $cases broken_tb.sv]]} message]
    list $status [string match {broken_tb does not compile*} $message] \
        [file exists [file join $folder broken_tb.log]]
} -result {1 1 0}

test simulate-fatal {a bench that stops with a fatal error fails} -body {
    set folder [file join $scratch fatal]
    file mkdir $folder
    logic::simulate $folder fatal_tb [list [file join $cases fatal_tb.sv]]
} -returnCodes error -match glob -result {fatal_tb stopped with an error*}

test simulate-no-tool {a missing compiler fails} -body {
    set folder [file join $scratch no_tool]
    file mkdir $folder
    set logic::compiler no-such-iverilog
    try {
        logic::simulate $folder known_tb [list [file join $cases known_tb.sv]]
    } finally {
        set logic::compiler iverilog
    }
} -returnCodes error -match glob -result {known_tb does not compile*}

test no-folder {without SIGNOFF_DIR the script fails and prints no figure} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output]
    list $status [regexp -line {^\w+ = } $output] [regexp {SIGNOFF_DIR is not set} $output]
} -result {1 0 1}

# -----------------------------------------------------------------------------
# Whole script
# -----------------------------------------------------------------------------

# runs the script's main in a child with its own list of benches, and
# returns its status, what it printed and its messages
proc run_main {benches} {
    global script scratch
    set folder [file join $scratch main_[clock clicks]]
    set program [list source $script]\n
    append program [list set logic::benches $benches]\n
    append program [list set logic::sources {}]\n
    append program {if {[catch logic::main message]} {puts stderr $message; exit 1}}
    set printed [file join $scratch main_printed.log]
    set errors [file join $scratch main_errors.log]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh << $program > $printed 2> $errors}]
    set result [list $status]
    foreach path [list $printed $errors] {
        set handle [open $path]
        lappend result [string trim [read $handle]]
        close $handle
    }
    return $result
}

test main-known {known answer: each figure from its own bench} -body {
    lassign [run_main [list [file join $cases known_tb.sv] failures checks FAIL]] status output
    list $status $output
} -result {0 {failures = 1}}

test main-broken {a second bench that does not compile leaves no figure} -body {
    lassign [run_main [list [file join $cases known_tb.sv] failures checks FAIL \
        [file join $cases broken_tb.sv] unknown_outputs samples UNKNOWN]] status output messages
    list $status $output [regexp {broken_tb does not compile} $messages]
} -result {1 {} 1}

test main-fatal {a bench that stops early leaves no figure} -body {
    lassign [run_main [list [file join $cases fatal_tb.sv] failures checks FAIL \
        [file join $cases known_tb.sv] unknown_outputs samples UNKNOWN]] status output messages
    list $status $output [regexp {fatal_tb stopped with an error} $messages]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
