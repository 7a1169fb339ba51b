# =============================================================================
# clockgen_dead.test : tests of the clock generator's short dead-time bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches blocks clockgen_dead.sp]
set cases [file join $root tests cases]

set figure_names {dead_rise_ns dead_fall_ns dead_max_ns}

# The stand-in of clockgen.test, with the same edges: every edge counted from
# the clk edge that moves it. The bench should print dead_rise 12 ns,
# dead_fall 15 ns and dead_max 20 ns, at 1T and 1.5T as clockgen_block.sp
# does at 2T and 2.5T. The ideal lines copy clk on the bench's 10 ns time
# grid, which moves the edges at 1T by up to 0.7 ns, so the tests allow 1 ns.
set defaults {
    vdd                  3.3
    vddd                 1.2
    rise_strobe          3n
    rise_p2b             146n
    fall_p2              150n
    fall_p1b             162n
    rise_p1              165n
    fall_p1db            168n
    rise_p1d             171n
    fall_strobe          80n
    rise_p1b             4n
    fall_p1              7n
    rise_p1db            9n
    fall_p1d             12n
    fall_p2b             27n
    rise_p2              30n
    clockgen_p1_current  120n
    clockgen_p2_current  60n
    levelup_vdd_current  20n
    levelup_vddd_current 15n
    latch_mode           1
    rnga_force_from      0
    rnga_force_to        0
    rnga_force_level     0
    rngab_force_from     0
    rngab_force_to       0
    rngab_force_level    0
    stuck_p1d            0
    stuck_strobe         0
    halt_time            1
}

# -----------------------------------------------------------------------------
# Scratch folder
# -----------------------------------------------------------------------------
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clockgen_dead_test_[pid]]
configure -tmpdir $scratch
set run_count 0

# Runs the bench around the stand-in with the parameters given, the others
# at their defaults. The result is whether the run failed (a non-zero exit
# or an ngspice error line) and the figures printed with a number.
proc run_bench {args} {
    global bench cases defaults figure_names run_count
    set values [dict merge $defaults $args]
    set cells [file join $cases clockgen_behavioural.spice]
    if {[dict exists $values cells]} {
        set cells [file join $cases [dict get $values cells]]
        dict unset values cells
    }

    set handle [open $bench]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory clockgen_dead_[incr run_count]]
    try {
        set handle [open [file join $folder run.sp] w]
        puts $handle "clockgen_dead bench around a behavioural clock generator"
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
    foreach name $figure_names {
        if {[regexp -line "^$name = (\[-+0-9.eE\]+)\\s*\$" $output -> value]} {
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
# Dead times
# -----------------------------------------------------------------------------
test clockgen-dead-edges {known answer: dead times at both clk edges} -body {
    lassign [run_bench] failed figures
    list $failed [near $figures dead_rise_ns 12 1] \
        [near $figures dead_fall_ns 15 1] \
        [near $figures dead_max_ns 20 1]
} -result {0 1 1 1}

# Each switch pair moves its other gate first, so the later outgoing and the
# earlier incoming gate change sides and every figure must stay.
test clockgen-dead-mirrored {the pmos and nmos gate of every pair in the other order} -body {
    lassign [run_bench rise_p2b 150n fall_p2 146n fall_p1b 165n rise_p1 162n \
        fall_p1db 171n rise_p1d 168n rise_p1b 7n fall_p1 4n \
        rise_p1db 12n fall_p1d 9n fall_p2b 30n rise_p2 27n] failed figures
    list $failed [near $figures dead_rise_ns 12 1] \
        [near $figures dead_fall_ns 15 1] \
        [near $figures dead_max_ns 20 1]
} -result {0 1 1 1}

# p1 now leaves after p1d, so the fall dead time is counted from p1 and the
# longest dead time is the one before p1d.
test clockgen-dead-p1-late {p1 falls after p1d: dead_fall from p1, dead_max from p1d} -body {
    lassign [run_bench fall_p1 14n rise_p1b 11n] failed figures
    list $failed [near $figures dead_fall_ns 13 1] \
        [near $figures dead_max_ns 18 1] \
        [near $figures dead_rise_ns 12 1]
} -result {0 1 1 1}

# The mirror case at the rising edge: p1d now comes on 29 ns before p1, so
# the S2 gap is the shortest and the S1 gap the longest.
test clockgen-dead-p1d-early {p1d comes on before p1: dead_rise from p1d, dead_max from p1} -body {
    lassign [run_bench rise_p1 200n fall_p1b 197n] failed figures
    list $failed [near $figures dead_rise_ns 18 1] \
        [near $figures dead_max_ns 47 1] \
        [near $figures dead_fall_ns 15 1]
} -result {0 1 1 1}

# p1 rising before p2 has fallen overlaps the phases: a negative dead time.
test clockgen-dead-overlap {p1 opens 6 ns before p2 has closed: dead_rise below zero} -body {
    lassign [run_bench rise_p1 144n fall_p1b 147n] failed figures
    list $failed [near $figures dead_rise_ns -6 1]
} -result {0 1}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test clockgen-dead-p1d-stuck {a p1d that never rises fails and prints no figure} -body {
    lassign [run_bench stuck_p1d 1] failed figures
    list $failed $figures
} -result {1 {}}

test clockgen-dead-missing {a missing cell file fails and prints no figure} -body {
    lassign [run_bench cells clockgen_absent.spice] failed figures
    list $failed $figures
} -result {1 {}}

# The run stops after the rising edge is measured but before the falling one.
test clockgen-dead-stopped {a run that stops early fails and prints no figure} -body {
    lassign [run_bench halt_time 40u] failed figures
    list $failed $figures
} -result {1 {}}

cleanupTests
file delete -force $scratch
