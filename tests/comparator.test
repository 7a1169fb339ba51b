# =============================================================================
# comparator.test : tests of the comparator block and resolve benches
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cells [file join $root tests cases comparator_delayed.spice]

# Runs a bench around the behavioural comparator of comparator_delayed.spice.
# Every parameter not given takes the value below.
proc run_bench {bench args} {
    global root cells
    set values [dict merge {
        vos 0 invert 0 rise_delay 6n fall_delay 11n
        kick_t1 31.52u kick_t2 62.04u
        kick1_up 0 kick1_down 0 kick2_up 0 kick2_down 0
    } $args]

    set handle [open [file join $root benches blocks $bench]]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory ${bench}_[clock clicks]]
    set handle [open [file join $folder run.sp] w]
    puts $handle "$bench around a behavioural comparator"
    puts $handle ".param vdd = 3.3"
    puts $handle ".param vddd = 1.2"
    dict for {name value} $values {
        puts $handle ".param $name = $value"
    }
    puts $handle ".include $cells"
    puts $handle [join [lrange $body 1 end] \n]
    close $handle

    set status [catch {exec sh -c "cd $folder && ngspice -b run.sp" 2>@1} output]
    removeDirectory [file tail $folder]
    set figures {}
    foreach {- name value} [regexp -all -inline -line \
            {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures]
}

proc near {figures name value tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name"
    }
    return [expr {abs([dict get $figures $name] - $value) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Resolve bench
# -----------------------------------------------------------------------------

test resolve-known {known answer: rise 6 ns, fall 11 ns, worst is the fall} -body {
    lassign [run_bench comparator_resolve.sp kick_t1 320n kick_t2 620n] status figures
    list $status [near $figures resolve_touched_ns 6.0 0.2] \
        [near $figures resolve_untouched_ns 11.0 0.2] \
        [near $figures resolve_ns 11.0 0.2]
} -result {0 1 1 1}

test resolve-rise-worst {the worst is the rise when the rise is slower} -body {
    lassign [run_bench comparator_resolve.sp kick_t1 320n kick_t2 620n \
        rise_delay 13n fall_delay 4n] status figures
    list $status [near $figures resolve_touched_ns 13.0 0.2] \
        [near $figures resolve_untouched_ns 4.0 0.2] \
        [near $figures resolve_ns 13.0 0.2]
} -result {0 1 1 1}

test resolve-offset-inside {an offset of 30 mV still decides both 50 mV steps} -body {
    lassign [run_bench comparator_resolve.sp kick_t1 320n kick_t2 620n vos 30m] status figures
    list $status [near $figures resolve_ns 11.0 0.2]
} -result {0 1}

test resolve-stuck {an offset beyond the overdrive fails and prints no figure} -body {
    lassign [run_bench comparator_resolve.sp kick_t1 320n kick_t2 620n vos 80m] status figures
    list [expr {$status != 0}] [dict exists $figures resolve_ns]
} -result {1 0}

test resolve-inverted {an output of the wrong sign fails and prints no figure} -body {
    lassign [run_bench comparator_resolve.sp kick_t1 320n kick_t2 620n invert 1] status figures
    list [expr {$status != 0}] [dict exists $figures resolve_ns]
} -result {1 0}

# -----------------------------------------------------------------------------
# Block bench
# -----------------------------------------------------------------------------

test block-delays {known answer: dec and raw delays of each edge} -body {
    lassign [run_bench comparator_block.sp] status figures
    list $status [near $figures resolve_touched_ns 6.0 0.2] \
        [near $figures resolve_untouched_ns 11.0 0.2] \
        [near $figures raw_touched_ns 6.0 0.3] \
        [near $figures raw_untouched_ns 11.0 0.3] \
        [near $figures kickback_mv 0.0 0.05]
} -result {0 1 1 1 1 1}

# The largest of the four excursions of inn is 4 mV, placed at each in turn.
foreach {case up1 down1 up2 down2} {
    first-up    4m   1.5m 1.5m 1.5m
    first-down  1.5m 4m   1.5m 1.5m
    second-up   1.5m 1.5m 4m   1.5m
    second-down 1.5m 1.5m 1.5m 4m
} {
    test block-kickback-$case "kickback takes the largest excursion ($case)" -body {
        lassign [run_bench comparator_block.sp kick1_up $up1 kick1_down $down1 \
            kick2_up $up2 kick2_down $down2] status figures
        list $status [near $figures kickback_mv 4.0 0.05]
    } -result {0 1}
}

test block-stuck {a comparator that never calls untouched fails} -body {
    lassign [run_bench comparator_block.sp vos 80m] status figures
    list [expr {$status != 0}] [dict exists $figures resolve_touched_ns]
} -result {1 0}

test block-inverted {an output of the wrong sign fails} -body {
    lassign [run_bench comparator_block.sp invert 1] status figures
    list [expr {$status != 0}] [dict exists $figures kickback_mv]
} -result {1 0}

cleanupTests
