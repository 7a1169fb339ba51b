# =============================================================================
# pump.test : tests of the pump charge bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set bench  [file join $root benches blocks pump_charge.sp]
set phases [file join $root benches blocks pump_phases.sp]
set cases  [file join $root tests cases]

set figure_names {shared_a_pf shared_b_pf charge_left_a_fc charge_left_b_fc}

# The stand-in puts its charge on top 300 ns before the strobe rises.
set defaults {
    vdd          3.3
    vddd         1.2
    inject_a     30f
    inject_b     20f
    inject_start {period - 300n}
    kick         0
    halt_time    1
}

# -----------------------------------------------------------------------------
# Scratch folder
# -----------------------------------------------------------------------------
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    pump_test_[pid]]
configure -tmpdir $scratch
set run_count 0

# Runs the bench in a folder of its own around the stand-in pump and loads,
# with the parameters given and the others at their defaults. The bench
# reads its phases from benches/blocks/ in that folder. The result is whether the
# run failed (a non-zero exit or an ngspice error line) and the figures
# printed with a number.
proc run_bench {args} {
    global bench phases cases defaults figure_names run_count
    set values [dict merge $defaults $args]
    set pump pump_ideal.spice
    if {[dict exists $values pump]} {
        set pump [dict get $values pump]
        dict unset values pump
    }

    set handle [open $bench]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory pump_[incr run_count]]
    try {
        file mkdir [file join $folder benches blocks]
        file copy $phases [file join $folder benches blocks]

        set handle [open [file join $folder run.sp] w]
        puts $handle "pump charge bench around an ideal pump"
        dict for {name value} $values {
            puts $handle ".param $name = {$value}"
        }
        puts $handle ".include [file join $cases pump_loads.spice]"
        puts $handle ".include [file join $cases $pump]"
        puts $handle [join [lrange $body 1 end] \n]
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1"
        close $handle

        set status [catch {
            exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && ngspice -b run.sp} sh $folder 2>@1
        } output]
    } finally {
        removeDirectory [file tail $folder]
    }

    set failed [expr {$status != 0 || [regexp -line -nocase {^\s*error\M} $output]}]
    set figures {}
    foreach name $figure_names {
        if {[regexp -line "^$name\\s*= (\[-+0-9.eE\]+)\\s*\$" $output -> value]} {
            dict set figures $name $value
        }
    }
    return [list $failed $figures]
}

proc near {figures name value tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name"
    }
    return [expr {abs([dict get $figures $name] - $value) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Known charge
# -----------------------------------------------------------------------------
# The shared node holds the bank of the range, the 2.5 or 10 pF electrode and
# the 20 fF of the comparator.
test pump-known {known answer: 30 fC in range A, 20 fC in range B} -body {
    lassign [run_bench] failed figures
    list $failed [near $figures charge_left_a_fc 30 0.6] \
        [near $figures charge_left_b_fc 20 0.4] \
        [near $figures shared_a_pf 20.02 0.1] \
        [near $figures shared_b_pf 5.02 0.025]
} -result {0 1 1 1 1}

test pump-ranges-swapped {the larger charge in range B comes out in range B} -body {
    lassign [run_bench inject_a 20f inject_b 30f] failed figures
    list $failed [near $figures charge_left_a_fc 20 0.4] \
        [near $figures charge_left_b_fc 30 0.6]
} -result {0 1 1}

test pump-negative {a charge taken from top comes out negative} -body {
    lassign [run_bench inject_a -30f inject_b -20f] failed figures
    list $failed [near $figures charge_left_a_fc -30 0.6] \
        [near $figures charge_left_b_fc -20 0.4]
} -result {0 1 1}

test pump-double {twice the charge gives twice the figure} -body {
    lassign [run_bench inject_a 60f inject_b 40f] failed figures
    list $failed [near $figures charge_left_a_fc 60 1.2] \
        [near $figures charge_left_b_fc 40 0.8]
} -result {0 1 1}

test pump-none {no charge gives a figure within 0.5 fC of zero} -body {
    lassign [run_bench inject_a 0 inject_b 0] failed figures
    list $failed [near $figures charge_left_a_fc 0 0.5] \
        [near $figures charge_left_b_fc 0 0.5]
} -result {0 1 1}

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
test pump-precharge {charge put on top in the precharge is taken off by S1} -body {
    lassign [run_bench inject_start {period/4}] failed figures
    list $failed [near $figures charge_left_a_fc 0 0.5] \
        [near $figures charge_left_b_fc 0 0.5]
} -result {0 1 1}

test pump-after-strobe {the comparator's charge after the strobe rises is not counted} -body {
    lassign [run_bench kick 50f] failed figures
    list $failed [near $figures charge_left_a_fc 30 0.6] \
        [near $figures charge_left_b_fc 20 0.4]
} -result {0 1 1}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test pump-open {a pump that leaves top open in the precharge fails} -body {
    lassign [run_bench pump pump_open.spice] failed figures
    list $failed $figures
} -result {1 {}}

test pump-missing {a missing cell file fails and prints no figure} -body {
    lassign [run_bench pump pump_absent.spice] failed figures
    list $failed $figures
} -result {1 {}}

test pump-stopped-share {a run that stops in the share phase fails} -body {
    lassign [run_bench halt_time 50u] failed figures
    list $failed $figures
} -result {1 {}}

# The run stops 80 ns after the strobe rises, after every measure.
test pump-stopped-late {a run that stops after the measures fails all the same} -body {
    lassign [run_bench halt_time {2*period + 80n}] failed figures
    list $failed $figures
} -result {1 {}}

cleanupTests
file delete -force $scratch
