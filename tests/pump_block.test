# =============================================================================
# pump_block.test : tests of the pump and capacitor bank bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set bench  [file join $root benches blocks pump_block.sp]
set phases [file join $root benches blocks pump_phases.sp]
set cases  [file join $root tests cases]

set figure_names {
    vx_a_untouched_v vx_a_touched_v vx_b_untouched_v vx_b_touched_v
    error_a_untouched_pct error_a_touched_pct error_b_untouched_pct error_b_touched_pct
    top_min_v
    vr_a_untouched_uw vr_a_touched_uw vr_b_untouched_uw vr_b_touched_uw
    bank_a_pf bank_b_pf range_step_mv
}

# -----------------------------------------------------------------------------
# Copies of the bench
# -----------------------------------------------------------------------------
# The top parasitic is ctop of the bench and the comparator's 20 fF.
set copies        {au at bu bt}
set copy_names    {au a_untouched at a_touched bu b_untouched bt b_touched}
set electrode     {au 10e-12 at 20e-12 bu 2.5e-12 bt 5e-12}
set vref          1.5
set frequency     32768
set top_parasitic 40e-15

# The stand-ins read these as global parameters, and those that a stand-in
# does not use are ignored.
set defaults {
    vdd             3.3
    vddd            1.2
    inject_a        0
    inject_b        0
    inject_start    {period - 300n}
    kick            0
    halt_time       1
    pad_capacitance 0.25e-12
    bank_fixed      2.5e-12
    bank_range      7.5e-12
    step_au         0
    step_at         0
    step_bu         0
    step_bt         0
    dip_au          0
    dip_at          0
    dip_bu          0
    dip_bt          0
}

# -----------------------------------------------------------------------------
# Scratch folder
# -----------------------------------------------------------------------------
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    pump_block_test_[pid]]
configure -tmpdir $scratch
set run_count 0

# Runs the bench in a folder of its own around the stand-in pump, loads and
# pad cell, with the parameters given and the others at their defaults. The
# stand-ins take the place of the cells that the sign-off tool puts at the
# deck's head, and the bench reads its phases from benches/blocks/ in that folder.
# The result is whether the run failed (a non-zero exit or an ngspice error
# line) and the figures printed with a number.
proc run_bench {args} {
    global bench phases cases defaults figure_names run_count
    set values [dict merge $defaults $args]
    set cells {pump pump_ideal.spice loads pump_loads.spice padcell pump_padcell.spice}
    foreach cell [dict keys $cells] {
        if {[dict exists $values $cell]} {
            dict set cells $cell [dict get $values $cell]
            dict unset values $cell
        }
    }

    set handle [open $bench]
    set body [split [read $handle] \n]
    close $handle

    set folder [makeDirectory pump_block_[incr run_count]]
    try {
        file mkdir [file join $folder benches blocks]
        file mkdir [file join $folder build padcell]
        file copy [file join $cases padcell_wiring.spice] \
            [file join $folder build padcell padcell_wiring.spice]
        file copy $phases [file join $folder benches blocks]

        set handle [open [file join $folder run.sp] w]
        puts $handle "pump block bench around an ideal pump and linear loads"
        dict for {name value} $values {
            puts $handle ".param $name = {$value}"
        }
        dict for {cell file} $cells {
            puts $handle ".include [file join $cases $file]"
        }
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

# The figures that stray from the wanted ones by more than the absolute
# tolerance plus the relative one, with what was printed.
proc misfits {figures wanted absolute {relative 0}} {
    set misfits {}
    dict for {name value} $wanted {
        if {![dict exists $figures $name]} {
            lappend misfits "no $name"
            continue
        }
        set printed [dict get $figures $name]
        if {abs($printed - $value) > $absolute + $relative * abs($value)} {
            lappend misfits [format "%s = %.6g, not %.6g" $name $printed $value]
        }
    }
    return $misfits
}

proc pick {figures pattern} {
    return [dict filter $figures key $pattern]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
# Every copy is linear with ideal switches, so Vx is the charge of C and the
# top parasitic over the capacitance of the shared node. Each period vr puts
# back on top what the share took, and on bot C (2 VR - Vx) and the charge of
# any bottom plate capacitance.

proc bank {copy values} {
    set bank [dict get $values bank_fixed]
    if {[string match a* $copy]} {
        set bank [expr {$bank + [dict get $values bank_range]}]
    }
    return $bank
}

proc shared {copy values} {
    global electrode top_parasitic
    return [expr {[bank $copy $values] + $top_parasitic \
        + [dict get $electrode $copy] + [dict get $values pad_capacitance]}]
}

proc settled {copy values {charge 0}} {
    global vref top_parasitic
    set capacitance [bank $copy $values]
    return [expr {($vref*(2*$capacitance + $top_parasitic) + $charge) \
        / [shared $copy $values]}]
}

proc vr_charge {copy values bottom} {
    global vref top_parasitic
    set capacitance [bank $copy $values]
    set vx [settled $copy $values]
    return [expr {2*$capacitance*(2*$vref - $vx) + $top_parasitic*($vref - $vx) \
        + $bottom*$vref}]
}

# Vx and its error against VR untouched and 2 VR/3 touched, with charges
# added to the shared node of some copies before the reading
proc expected_vx {args} {
    global defaults copy_names vref
    set values [dict merge $defaults $args]
    set wanted {}
    dict for {copy name} $copy_names {
        set charge 0
        if {[dict exists $values charge_$copy]} {
            set charge [dict get $values charge_$copy]
        }
        set vx [settled $copy $values $charge]
        set ideal [expr {[string match *untouched $name] ? $vref : 2*$vref/3}]
        dict set wanted vx_${name}_v $vx
        dict set wanted error_${name}_pct [expr {100*($vx/$ideal - 1)}]
    }
    return $wanted
}

proc expected_vr {bottom args} {
    global defaults copy_names vref frequency
    set values [dict merge $defaults $args]
    set wanted {}
    dict for {copy name} $copy_names {
        dict set wanted vr_${name}_uw \
            [expr {1e6*$vref*$frequency*[vr_charge $copy $values $bottom]}]
    }
    return $wanted
}

proc expected_bank {bottom args} {
    global defaults vref
    set values [dict merge $defaults $args]
    set wanted {}
    foreach copy {au bu} range {a b} {
        set vx [settled $copy $values]
        dict set wanted bank_${range}_pf \
            [expr {1e12*[vr_charge $copy $values $bottom]/(2*(2*$vref - $vx))}]
    }
    return $wanted
}

# The default loads hold the nominal bank with 0.5 pF from bot to vss.
set loads_bottom 0.5e-12

test pump-block-vx {known answer: Vx and its error with the nominal bank and 0.25 pF on the pad} -body {
    lassign [run_bench] failed figures
    list $failed [misfits $figures [pick [expected_vx] vx_*] 0.5e-3] \
        [misfits $figures [pick [expected_vx] error_*] 0.05]
} -result {0 {} {}}

test pump-block-vx-sized {known answer: a bank of 12 and 3 pF and no pad capacitance raise Vx} -body {
    set sizes {bank_fixed 3e-12 bank_range 9e-12 pad_capacitance 0}
    lassign [run_bench loads pump_sized_loads.spice {*}$sizes] failed figures
    list $failed [misfits $figures [pick [expected_vx {*}$sizes] vx_*] 0.5e-3] \
        [misfits $figures [pick [expected_vx {*}$sizes] error_*] 0.05]
} -result {0 {} {}}

test pump-block-vr {known answer: vr power with the nominal bank and its bottom plate capacitance} -body {
    lassign [run_bench] failed figures
    list $failed [misfits $figures [expected_vr $loads_bottom] 0 0.005]
} -result {0 {}}

test pump-block-vr-sized {known answer: vr power of 2 C (2 VR - Vx) VR f with a bank of 12 and 3 pF} -body {
    set sizes {bank_fixed 3e-12 bank_range 9e-12}
    lassign [run_bench loads pump_sized_loads.spice {*}$sizes] failed figures
    list $failed [misfits $figures [expected_vr 0 {*}$sizes] 0 0.005]
} -result {0 {}}

test pump-block-bank-sized {known answer: the bank figures give 12 and 3 pF, not the electrode} -body {
    set sizes {bank_fixed 3e-12 bank_range 9e-12}
    lassign [run_bench loads pump_sized_loads.spice {*}$sizes] failed figures
    list $failed [misfits $figures [expected_bank 0 {*}$sizes] 0 0.005]
} -result {0 {}}

# The bottom plate capacitance draws its charge from vr as well, so the bank
# figures count it as bank.
test pump-block-bank-bottom {known answer: the bank figures with 0.5 pF from bot to vss} -body {
    lassign [run_bench] failed figures
    list $failed [misfits $figures [expected_bank $loads_bottom] 0 0.005]
} -result {0 {}}

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
test pump-block-charge-before {charge put on top 300 ns before the strobe moves Vx} -body {
    lassign [run_bench inject_a 300f inject_b -150f] failed figures
    set charges {charge_au 300e-15 charge_at 300e-15 charge_bu -150e-15 charge_bt -150e-15}
    list $failed [misfits $figures [pick [expected_vx {*}$charges] vx_*] 0.5e-3] \
        [misfits $figures [pick [expected_vx {*}$charges] error_*] 0.05]
} -result {0 {} {}}

test pump-block-charge-after {charge put on top 50 ns before the strobe, after the reading, is not counted} -body {
    lassign [run_bench inject_a 300f inject_b -150f inject_start {period - 50n}] \
        failed figures
    list $failed [misfits $figures [pick [expected_vx] vx_*] 0.5e-3] \
        [misfits $figures [pick [expected_vx] error_*] 0.05]
} -result {0 {} {}}

test pump-block-after-strobe {the comparator's charge after the strobe rises is neither Vx nor a range step} -body {
    lassign [run_bench kick 50f] failed figures
    list $failed [misfits $figures [pick [expected_vx] vx_*] 0.5e-3] \
        [misfits $figures {range_step_mv 0} 0.1]
} -result {0 {} {}}

# -----------------------------------------------------------------------------
# Range step
# -----------------------------------------------------------------------------
# The marked pump moves Vx of one share after the range change, so the step
# of each copy is known. Vx of the fourth share stays as it was.

proc marked_run {kind volts} {
    global defaults
    set charges {}
    dict for {copy volt} $volts {
        lappend charges ${kind}_$copy [expr {$volt * [shared $copy $defaults]}]
    }
    return [run_bench pump pump_marked.spice loads pump_sized_loads.spice {*}$charges]
}

test pump-block-step-none {with no charge the range step is within 0.1 mV of zero} -body {
    lassign [marked_run step {}] failed figures
    list $failed [misfits $figures {range_step_mv 0} 0.1] \
        [misfits $figures [pick [expected_vx] vx_*] 0.5e-3]
} -result {0 {} {}}

test pump-block-step-rise {known answer: a rise of 30 mV in one copy is a step of 30 mV} -body {
    lassign [marked_run step {bt 0.030}] failed figures
    list $failed [misfits $figures {range_step_mv 30} 0.2]
} -result {0 {}}

set steps {-0.040 0.025 -0.015 0.010}
foreach carrier $copies {
    set shift [lsearch $copies $carrier]
    set volts {}
    foreach copy $copies {
        dict set volts $copy [lindex $steps [expr {([lsearch $copies $copy] - $shift) % 4}]]
    }
    test pump-block-step-$carrier "the largest step, a fall of 40 mV in $carrier, is the figure" -body {
        lassign [marked_run step $volts] failed figures
        list $failed [misfits $figures {range_step_mv 40} 0.2] \
            [misfits $figures [pick [expected_vx] vx_*] 0.5e-3]
    } -result {0 {} {}}
}

# -----------------------------------------------------------------------------
# Lowest top
# -----------------------------------------------------------------------------
# The copies of range A start on the bank of range B, so the touched one
# shares 2.5 pF with 20 pF in the first period.
test pump-block-top-min-start {known answer: the lowest top is the first share of the touched copy of range A} -body {
    lassign [marked_run dip {}] failed figures
    set start [expr {$vref*(2*2.5e-12 + $top_parasitic) \
        / (2.5e-12 + $top_parasitic + 20e-12 + 0.25e-12)}]
    list $failed [misfits $figures [list top_min_v $start] 1e-3]
} -result {0 {}}

# Each dip takes top from its settled Vx in the third share down to the level
# given, which is neither read as Vx nor counted as a range step.
set levels {-0.25 -0.10 0.05 0.20}
foreach carrier $copies {
    set shift [lsearch $copies $carrier]
    set volts {}
    foreach copy $copies {
        set level [lindex $levels [expr {([lsearch $copies $copy] - $shift) % 4}]]
        dict set volts $copy [expr {[settled $copy $defaults] - $level}]
    }
    test pump-block-top-min-$carrier "the lowest top, -0.25 V in $carrier, is the figure" -body {
        lassign [marked_run dip $volts] failed figures
        list $failed [misfits $figures {top_min_v -0.25} 1e-3] \
            [misfits $figures [pick [expected_vx] vx_*] 0.5e-3] \
            [misfits $figures {range_step_mv 0} 0.1]
    } -result {0 {} {} {}}
}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test pump-block-open {a pump that leaves top open in the precharge fails} -body {
    lassign [run_bench pump pump_open.spice] failed figures
    list $failed $figures
} -result {1 {}}

test pump-block-missing-pump {a missing pump file fails and prints no figure} -body {
    lassign [run_bench pump pump_absent.spice] failed figures
    list $failed $figures
} -result {1 {}}

test pump-block-missing-padcell {a missing pad cell file fails and prints no figure} -body {
    lassign [run_bench padcell pump_padcell_absent.spice] failed figures
    list $failed $figures
} -result {1 {}}

test pump-block-stopped-share {a run that stops in the second share fails} -body {
    lassign [run_bench halt_time 50u] failed figures
    list $failed $figures
} -result {1 {}}

# The run stops 50 ns before its end, after the last reading of Vx.
test pump-block-stopped-late {a run that stops after the last Vx reading fails all the same} -body {
    lassign [run_bench halt_time {4*period - 50n}] failed figures
    list $failed $figures
} -result {1 {}}

cleanupTests
file delete -force $scratch
