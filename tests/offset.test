# =============================================================================
# offset.test : tests of the offset bisection of benches/blocks/offset.sp
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches blocks offset.sp]
set cells [file join $root tests cases comparator_behavioural.spice]

# runs the offset bench around a behavioural comparator with offset vos
proc run_offset {vos} {
    global bench cells
    set folder [makeDirectory offset_[clock clicks]]
    set handle [open $bench]
    set body [split [read $handle] \n]
    close $handle

    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "offset bench around a behavioural comparator"
    puts $handle ".param vdd = 3.3"
    puts $handle ".param vddd = 1.2"
    puts $handle ".param vos = $vos"
    puts $handle ".include $cells"
    puts $handle [join [lrange $body 1 end] \n]
    close $handle

    set status [catch {exec sh -c "cd $folder && ngspice -b run.sp" 2>@1} output]
    removeDirectory [file tail $folder]
    set offset {}
    regexp -line {^offset_mv\s*=\s*(\S+)} $output -> offset
    return [list $status $offset]
}

test offset-positive {known answer: a planted offset of +7.3 mV} -body {
    lassign [run_offset 7.3m] status offset
    list $status [expr {abs($offset - 7.3) < 0.15}]
} -result {0 1}

test offset-negative {known answer of the other sign: -12.0 mV} -body {
    lassign [run_offset -12m] status offset
    list $status [expr {abs($offset + 12.0) < 0.15}]
} -result {0 1}

test offset-window-edge {an offset of -45 mV still lies inside the window} -body {
    lassign [run_offset -45m] status offset
    list $status [expr {abs($offset + 45.0) < 0.15}]
} -result {0 1}

test offset-beyond-window {an offset of 60 mV lies outside the window and fails} -body {
    lassign [run_offset 60m] status offset
    list [expr {$status != 0}] $offset
} -result {1 {}}

test offset-outside {an offset beyond the window fails and prints no figure} -body {
    lassign [run_offset 0.2] status offset
    list [expr {$status != 0}] $offset
} -result {1 {}}

test offset-outside-low {an offset below the window fails and prints no figure} -body {
    lassign [run_offset -0.2] status offset
    list [expr {$status != 0}] $offset
} -result {1 {}}

cleanupTests
