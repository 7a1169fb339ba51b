# =============================================================================
# capbank.test : tests of the bank capacitance bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches blocks capbank_block.sp]
set cases [file join $root tests cases]

# runs the bank bench around the bank of one case file
proc run_bench {case} {
    global bench cases
    set folder [makeDirectory capbank_[clock clicks]]
    set handle [open $bench]
    set body [split [read $handle] \n]
    close $handle

    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "bank bench around [file rootname $case]"
    puts $handle ".include [file join $cases $case]"
    puts $handle [join [lrange $body 1 end] \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c "cd $folder && ngspice -b run.sp" 2>@1
    } output]
    removeDirectory [file tail $folder]
    set figures {}
    foreach name {cap_a_pf cap_b_pf ratio_ab} {
        if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
test capbank-known {known answer: 8.3 pF in range A, 3.3 pF in range B} -body {
    lassign [run_bench capbank_known.spice] status figures
    list $status \
        [near [dict get $figures cap_a_pf] 8.3 0.005] \
        [near [dict get $figures cap_b_pf] 3.3 0.005] \
        [near [dict get $figures ratio_ab] [expr {8.3 / 3.3}] 0.005]
} -result {0 1 1 1}

test capbank-ranges {coupling between top and sec counts in range B only} -body {
    lassign [run_bench capbank_coupled.spice] status figures
    list $status \
        [near [dict get $figures cap_a_pf] 3.0 0.005] \
        [near [dict get $figures cap_b_pf] 2.5 0.005] \
        [near [dict get $figures ratio_ab] 1.2 0.005]
} -result {0 1 1 1}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test capbank-open {a bank whose plates reach no port fails and prints no figure} -body {
    lassign [run_bench capbank_open.spice] status figures
    list [expr {$status != 0}] $figures
} -result {1 {}}

test capbank-garbled {a garbled bank netlist fails and prints no figure} -body {
    lassign [run_bench capbank_garbled.spice] status figures
    list [expr {$status != 0}] $figures
} -result {1 {}}

test capbank-missing {a missing bank netlist fails and prints no figure} -body {
    lassign [run_bench capbank_absent.spice] status figures
    list [expr {$status != 0}] $figures
} -result {1 {}}

cleanupTests
