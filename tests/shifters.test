# =============================================================================
# shifters.test : tests of the level-up and level-down delay benches
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set benches {
    levelup   benches/blocks/levelup_delay.sp
    leveldown benches/blocks/leveldown_delay.sp
}

set defaults {
    vdd        3.3
    vddd       1.2
    rise_delay 3n
    fall_delay 7n
    out_mode   0
}

# -----------------------------------------------------------------------------
# Scratch folder
# -----------------------------------------------------------------------------
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    shifters_test_[pid]]
configure -tmpdir $scratch
set run_count 0

# Runs the bench of one shifter around the stand-in with the parameters
# given, the others at their defaults. The result is whether the run failed
# (a non-zero exit or an ngspice error line) and the figures printed with a
# number.
proc run_bench {shifter args} {
    global root cases benches defaults run_count
    set values [dict merge $defaults $args]
    set cells [file join $cases shifters_behavioural.spice]
    if {[dict exists $values cells]} {
        set cells [file join $cases [dict get $values cells]]
        dict unset values cells
    }

    set handle [open [file join $root [dict get $benches $shifter]]]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory shifters_[incr run_count]]
    try {
        set handle [open [file join $folder run.sp] w]
        puts $handle "$shifter bench around a behavioural shifter"
        dict for {name value} $values {
            puts $handle ".param $name = $value"
        }
        puts $handle ".include $cells"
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
    foreach name {rise_ns fall_ns delay_ns} {
        if {[regexp -line "^${shifter}_$name = (\[-+0-9.eE\]+)\\s*\$" $output -> value]} {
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

foreach shifter {levelup leveldown} {

    # -------------------------------------------------------------------------
    # Known answers
    # -------------------------------------------------------------------------
    # 3 ns and 7 ns within 0.2 ns: half or twice either, or the two edges
    # exchanged, lands outside.
    test $shifter-known {known answer: rise 3 ns, fall 7 ns, worst 7 ns} -body {
        lassign [run_bench $shifter] failed figures
        list $failed [near $figures rise_ns 3 0.2] [near $figures fall_ns 7 0.2] \
            [near $figures delay_ns 7 0.2]
    } -result {0 1 1 1}

    test $shifter-rise-worst {the slower rise is the worst: rise 9 ns, fall 4 ns} -body {
        lassign [run_bench $shifter rise_delay 9n fall_delay 4n] failed figures
        list $failed [near $figures rise_ns 9 0.2] [near $figures fall_ns 4 0.2] \
            [near $figures delay_ns 9 0.2]
    } -result {0 1 1 1}

    test $shifter-long {a long delay is read as long: rise 40 ns, fall 25 ns} -body {
        lassign [run_bench $shifter rise_delay 40n fall_delay 25n] failed figures
        list $failed [near $figures rise_ns 40 0.2] [near $figures fall_ns 25 0.2] \
            [near $figures delay_ns 40 0.2]
    } -result {0 1 1 1}

    # Other supplies move the thresholds with them: the weak crossing of the
    # level-up row.
    test $shifter-supplies {vdd 3.6 V, vddd 1.08 V: the same delays} -body {
        lassign [run_bench $shifter vdd 3.6 vddd 1.08] failed figures
        list $failed [near $figures rise_ns 3 0.2] [near $figures fall_ns 7 0.2] \
            [near $figures delay_ns 7 0.2]
    } -result {0 1 1 1}

    # -------------------------------------------------------------------------
    # Missing and garbled outputs
    # -------------------------------------------------------------------------
    test $shifter-stuck {an output that never switches fails and prints no figure} -body {
        run_bench $shifter out_mode 1
    } -result {1 {}}

    test $shifter-inverted {an inverted output fails and prints no figure} -body {
        run_bench $shifter out_mode 2
    } -result {1 {}}

    test $shifter-no-fall {an output that rises and never falls fails and prints no figure} -body {
        run_bench $shifter out_mode 3
    } -result {1 {}}

    test $shifter-missing {a missing cell file fails and prints no figure} -body {
        run_bench $shifter cells shifters_absent.spice
    } -result {1 {}}
}

cleanupTests
file delete -force $scratch
