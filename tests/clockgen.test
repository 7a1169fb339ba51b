# =============================================================================
# clockgen.test : tests of the clock generator and level shifter bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches blocks clockgen_block.sp]
set cases [file join $root tests cases]

set figure_names {
    strobe_to_p2_ns dead_rise_ns dead_fall_ns dead_max_ns
    strobe_width_ns reset_to_p2_ns rnga_follows rnga_holds
    clockgen_uw levelup_uw vdd_uw vddd_uw idle_vdd_na
}

# Every edge is counted from the clk edge that moves it, the first group from
# the rising edge and the second from the falling one. With these delays the
# bench should print strobe_to_p2 143 ns, dead_rise 12 ns, dead_fall 15 ns,
# dead_max 20 ns, strobe_width 77 ns and reset_to_p2 66 ns.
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
    clockgen_test_[pid]]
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

    set folder [makeDirectory clockgen_[incr run_count]]
    try {
        set handle [open [file join $folder run.sp] w]
        puts $handle "clockgen bench around a behavioural clock generator"
        # The deck takes its options from the sign-off tool. The stand-in
        # needs only gear and the operating point from gmin stepping.
        puts $handle ".option method=gear reltol=1e-4 noopiter"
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

proc absent {figures names} {
    set printed {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend printed $name
        }
    }
    return $printed
}

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
test clockgen-edges {known answer: strobe lead, dead times and strobe fall} -body {
    lassign [run_bench] failed figures
    list $failed [near $figures strobe_to_p2_ns 143 0.5] \
        [near $figures dead_rise_ns 12 0.5] \
        [near $figures dead_fall_ns 15 0.5] \
        [near $figures dead_max_ns 20 0.5] \
        [near $figures strobe_width_ns 77 0.5] \
        [near $figures reset_to_p2_ns 66 0.5]
} -result {0 1 1 1 1 1 1}

# Each switch pair moves its other gate first, so the later outgoing and the
# earlier incoming gate change sides and every figure must stay.
test clockgen-edges-mirrored {the pmos and nmos gate of every pair in the other order} -body {
    lassign [run_bench rise_p2b 150n fall_p2 146n fall_p1b 165n rise_p1 162n \
        fall_p1db 171n rise_p1d 168n rise_p1b 7n fall_p1 4n \
        rise_p1db 12n fall_p1d 9n fall_p2b 30n rise_p2 27n] failed figures
    list $failed [near $figures strobe_to_p2_ns 143 0.5] \
        [near $figures dead_rise_ns 12 0.5] \
        [near $figures dead_fall_ns 15 0.5] \
        [near $figures dead_max_ns 20 0.5] \
        [near $figures strobe_width_ns 77 0.5] \
        [near $figures reset_to_p2_ns 66 0.5]
} -result {0 1 1 1 1 1 1}

# p1 now leaves after p1d, so the fall dead time is counted from p1 and the
# longest dead time is the one before p1d.
test clockgen-p1-late {p1 falls after p1d: dead_fall from p1, dead_max from p1d} -body {
    lassign [run_bench fall_p1 14n rise_p1b 11n] failed figures
    list $failed [near $figures dead_fall_ns 13 0.5] \
        [near $figures dead_max_ns 18 0.5] \
        [near $figures dead_rise_ns 12 0.5]
} -result {0 1 1 1}

# The mirror case at the rising edge: p1d now comes on 29 ns before p1, so
# the S2 gap is the shortest and the S1 gap the longest.
test clockgen-p1d-early {p1d comes on before p1: dead_rise from p1d, dead_max from p1} -body {
    lassign [run_bench rise_p1 200n fall_p1b 197n] failed figures
    list $failed [near $figures dead_rise_ns 18 0.5] \
        [near $figures dead_max_ns 47 0.5] \
        [near $figures dead_fall_ns 15 0.5]
} -result {0 1 1 1}

test clockgen-strobe-late {a late strobe shortens its lead on p2} -body {
    lassign [run_bench rise_strobe 41n fall_strobe 120n] failed figures
    list $failed [near $figures strobe_to_p2_ns 105 0.5] \
        [near $figures strobe_width_ns 79 0.5] \
        [near $figures reset_to_p2_ns 26 0.5]
} -result {0 1 1 1}

# A strobe that falls after p2 opens gives a negative reset margin.
test clockgen-strobe-past-p2 {a strobe falling after p2 opens: reset_to_p2 below zero} -body {
    lassign [run_bench fall_strobe 200n] failed figures
    list $failed [near $figures strobe_width_ns 197 0.5] \
        [near $figures reset_to_p2_ns -54 0.5]
} -result {0 1 1}

# -----------------------------------------------------------------------------
# Range latch
# -----------------------------------------------------------------------------
test clockgen-latch {a latch transparent in p1 follows and holds} -body {
    lassign [run_bench] failed figures
    list $failed [dict get $figures rnga_follows] [dict get $figures rnga_holds]
} -result {0 1 1}

test clockgen-latch-open {a latch that is always transparent does not hold} -body {
    lassign [run_bench latch_mode 3] failed figures
    list $failed [dict get $figures rnga_follows] [dict get $figures rnga_holds]
} -result {0 1 0}

test clockgen-latch-p2 {a latch transparent in p2 neither follows nor holds} -body {
    lassign [run_bench latch_mode 2] failed figures
    list $failed [dict get $figures rnga_follows] [dict get $figures rnga_holds]
} -result {0 0 0}

# One output at a time takes the wrong level at one sample of the latch:
# the first precharge, the second precharge after range_a drops, or the
# third precharge after it rises again.
foreach {case output from to level} {
    first-rnga   rnga  0      15u    0
    first-rngab  rngab 0      15u    1
    follow-rnga  rnga  30.6u  45.7u  1
    follow-rngab rngab 30.6u  45.7u  0
    next-rnga    rnga  61.1u  122.1u 0
    next-rngab   rngab 61.1u  122.1u 1
} {
    test clockgen-latch-$case "a wrong $output at one sample does not follow ($case)" -body {
        lassign [run_bench ${output}_force_from $from ${output}_force_to $to \
            ${output}_force_level $level] failed figures
        list $failed [dict get $figures rnga_follows] [dict get $figures rnga_holds]
    } -result {0 0 1}
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
test clockgen-power {known answer: power of each supply and the idle current} -body {
    lassign [run_bench] failed figures
    list $failed [near $figures clockgen_uw 0.297 0.003] \
        [near $figures levelup_uw 0.132 0.0013] \
        [near $figures vdd_uw 0.429 0.004] \
        [near $figures vddd_uw 0.036 0.0004] \
        [near $figures idle_vdd_na 160 1.6]
} -result {0 1 1 1 1 1}

test clockgen-power-phases {the idle current takes p2 when p2 draws more} -body {
    lassign [run_bench clockgen_p1_current 60n clockgen_p2_current 120n] failed figures
    list $failed [near $figures clockgen_uw 0.297 0.003] \
        [near $figures idle_vdd_na 160 1.6]
} -result {0 1 1}

test clockgen-power-supply {power follows the corner supplies of fast_hot} -body {
    lassign [run_bench vdd 3.6 vddd 1.32] failed figures
    list $failed [near $figures clockgen_uw 0.324 0.003] \
        [near $figures levelup_uw 0.144 0.0014] \
        [near $figures vdd_uw 0.468 0.005] \
        [near $figures vddd_uw 0.0396 0.0004] \
        [near $figures idle_vdd_na 160 1.6] \
        [near $figures dead_rise_ns 12 0.5]
} -result {0 1 1 1 1 1 1}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test clockgen-strobe-stuck {a strobe that never moves fails both strobe figures} -body {
    lassign [run_bench stuck_strobe 1] failed figures
    list $failed [absent $figures {strobe_to_p2_ns strobe_width_ns reset_to_p2_ns}]
} -result {1 {}}

test clockgen-p1d-stuck {a p1d that never rises fails the dead times that use it} -body {
    lassign [run_bench stuck_p1d 1] failed figures
    list $failed [absent $figures {dead_fall_ns dead_max_ns}]
} -result {1 {}}

test clockgen-missing {a missing cell file fails and prints no figure} -body {
    lassign [run_bench cells clockgen_absent.spice] failed figures
    list $failed $figures
} -result {1 {}}

# The run stops in the fourth period, after every edge and latch sample but
# before the end of the power window.
test clockgen-stopped {a run that stops early fails and prints no figure} -body {
    lassign [run_bench halt_time 106.8u] failed figures
    list $failed $figures
} -result {1 {}}

cleanupTests
file delete -force $scratch
