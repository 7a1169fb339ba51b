# =============================================================================
# vddd_off.test : tests of the bench with the logic supply off
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches top vddd_off.sp]
set cases [file join $root tests cases]

set figure_names {idle_vdd_ua undefined_nets}
set net_names {clk_hv rng_hv p1 p1b p1d p1db p2 p2b strobe rnga rngab dec}

# Levels are fractions of vdd.
set defaults {
    vdd           3.3
    vddd          1.2
    level_clk_hv  1
    level_rng_hv  1
    level_p1      1
    level_p1b     0
    level_p1d     1
    level_p1db    0
    level_p2      0
    level_p2b     1
    level_strobe  0
    level_rnga    1
    level_rngab   0
    level_dec     0
    start_current 30u
    idle_current  0.42u
    halt_time     1
}

# -----------------------------------------------------------------------------
# Scratch folder
# -----------------------------------------------------------------------------
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vddd_off_test_[pid]]
configure -tmpdir $scratch
set run_count 0

# Runs the bench in a folder whose spice/cotap.spice holds the stand-in top
# cell, with the parameters given and the others at their defaults. The kit's
# pad cell comes from the deck's head, as the sign-off tool supplies it. The
# result is whether the run failed (a non-zero exit or an ngspice error line)
# and the figures printed with a number.
proc run_bench {args} {
    global bench cases defaults figure_names run_count
    set values [dict merge $defaults $args]
    set top vddd_off_behavioural.spice
    if {[dict exists $values top]} {
        set top [dict get $values top]
        dict unset values top
    }

    set handle [open $bench]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory vddd_off_[incr run_count]]
    try {
        file mkdir [file join $folder spice]
        file mkdir [file join $folder build padcell]
        file copy [file join $cases padcell_wiring.spice] \
            [file join $folder build padcell padcell_wiring.spice]
        if {$top ne ""} {
            set handle [open [file join $folder spice cotap.spice] w]
            puts $handle ".include [file join $cases $top]"
            close $handle
        }

        set handle [open [file join $folder run.sp] w]
        puts $handle "vddd_off bench around a behavioural top cell"
        dict for {name value} $values {
            puts $handle ".param $name = $value"
        }
        puts $handle ".include [file join $cases vddd_off_padcell.spice]"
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
# Known answers
# -----------------------------------------------------------------------------
test vddd-off-known {known answer: 0.42 uA after the start, every net defined} -body {
    lassign [run_bench] failed figures
    list $failed [near $figures idle_vdd_ua 0.42 0.004] \
        [near $figures undefined_nets 0 0]
} -result {0 1 1}

test vddd-off-supply {at 3.0 V the current is read and 93% of vdd is still defined} -body {
    lassign [run_bench vdd 3.0 idle_current 0.87u level_p2b 0.93 level_p1b 0.07] \
        failed figures
    list $failed [near $figures idle_vdd_ua 0.87 0.009] \
        [near $figures undefined_nets 0 0]
} -result {0 1 1}

# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------
foreach net $net_names {
    test vddd-off-net-$net "a mid-rail $net is counted" -body {
        lassign [run_bench level_$net 0.5] failed figures
        list $failed [near $figures undefined_nets 1 0] \
            [near $figures idle_vdd_ua 0.42 0.004]
    } -result {0 1 1}
}

test vddd-off-low-side {13% of vdd is undefined and 7% is defined} -body {
    lassign [run_bench level_p1 0.13 level_p1b 0.07] failed figures
    list $failed [near $figures undefined_nets 1 0]
} -result {0 1}

test vddd-off-high-side {87% of vdd is undefined and 93% is defined} -body {
    lassign [run_bench level_p2 0.87 level_p2b 0.93] failed figures
    list $failed [near $figures undefined_nets 1 0]
} -result {0 1}

test vddd-off-several {three undefined nets count three} -body {
    lassign [run_bench level_clk_hv 0.5 level_strobe 0.3 level_dec 0.7] failed figures
    list $failed [near $figures undefined_nets 3 0]
} -result {0 1}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test vddd-off-missing {a missing top cell file fails and prints no figure} -body {
    lassign [run_bench top ""] failed figures
    list $failed $figures
} -result {1 {}}

test vddd-off-renamed {a top cell without a dec net fails and prints no figure} -body {
    lassign [run_bench top vddd_off_renamed.spice] failed figures
    list $failed $figures
} -result {1 {}}

test vddd-off-stopped-early {a run that stops before the idle window prints no figure} -body {
    lassign [run_bench halt_time 10u] failed figures
    list $failed $figures
} -result {1 {}}

test vddd-off-stopped-late {a run that stops inside the idle window prints no figure} -body {
    lassign [run_bench halt_time 30u] failed figures
    list $failed $figures
} -result {1 {}}

cleanupTests
file delete -force $scratch
