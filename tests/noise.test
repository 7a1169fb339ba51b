# =============================================================================
# noise.test : tests of the noise estimate script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches datasheet noise.tcl]
source $script

# spectrum of density(f) on a log grid, as wrdata writes it
proc spectrum {density low high {per_decade 20}} {
    set lines [list " frequency         inoise_spectrum  "]
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$low * pow(10.0, double($i) / $per_decade)}]
        lappend lines [format " %.10e  %.10e " $f [apply $density $f]]
    }
    return [join $lines \n]
}

# run folder with the two files of the deck, or without one of them
proc run_script {spectrum total {temp 27}} {
    global script
    set folder [makeDirectory noise_[clock clicks]]
    if {$spectrum ne ""} {
        set handle [open [file join $folder noise.dat] w]
        puts $handle $spectrum
        close $handle
    }
    if {$total ne ""} {
        set handle [open [file join $folder contributions.txt] w]
        puts $handle "inoise_total = $total"
        puts $handle "inoise_total_n.xcmp.x14.nsg13_hv_pmos = $total"
        puts $handle "onoise_total = 1.0e-03"
        close $handle
    }
    set environment [list SIGNOFF_DIR=$folder]
    if {$temp ne ""} {
        lappend environment SIGNOFF_TEMP=$temp
    }
    set status [catch {exec env {*}$environment tclsh $script 2>@1} output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return {}
    }
    return $value
}

set white {{f} {expr {10e-9}}}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test white-known {known answer: 10 nV/sqrt(Hz) over 99 MHz is 99.50 uV} -body {
    lassign [run_script [spectrum $white 1e6 100e6] 99.50e-6] status output
    list $status [figure $output comparator_noise_uv]
} -result {0 99.50}

test white-double {twice the density gives twice the noise} -body {
    lassign [run_script [spectrum {{f} {expr {20e-9}}} 1e6 100e6] 199.0e-6] status output
    list $status [figure $output comparator_noise_uv]
} -result {0 199.00}

test flicker-known {known answer: 1/f noise integrates to A ln(f1/f0)} -body {
    # density^2 = 1e-12/f from 1 Hz to 1 MHz: sqrt(1e-12 ln 1e6) = 3.717 uV
    lassign [run_script [spectrum {{f} {expr {sqrt(1e-12 / $f)}}} 1 1e6] 3.717e-6] status output
    list $status [figure $output comparator_noise_uv]
} -result {0 3.72}

test ktc-known {known answer: kT/(C + Cp) at 27 C for each range and state} -body {
    lassign [run_script [spectrum $white 1e6 100e6] 99.50e-6] status output
    list $status [figure $output ktc_uv_a_untouched] [figure $output ktc_uv_a_touched] \
        [figure $output ktc_uv_b_untouched] [figure $output ktc_uv_b_touched]
} -result {0 14.39 11.75 28.79 23.51}

test decision-sum {the comparator and kT/C add in power} -body {
    # sqrt(99.50^2 + 28.79^2) = 103.58
    lassign [run_script [spectrum $white 1e6 100e6] 99.50e-6] status output
    list $status [figure $output noise_decision_uv_b_untouched] \
        [figure $output noise_decision_uv_a_touched]
} -result {0 103.58 100.19}

test ktc-temperature {kT/C follows the corner's temperature} -body {
    # 358.15 K against 300.15 K: 28.79 uV grows by sqrt(1.1932) to 31.45 uV
    lassign [run_script [spectrum $white 1e6 100e6] 99.50e-6 85] status output
    list $status [figure $output ktc_uv_b_untouched]
} -result {0 31.45}

# -----------------------------------------------------------------------------
# Wrong or missing input
# -----------------------------------------------------------------------------

test missing-spectrum {no spectrum: the script fails and prints no figure} -body {
    lassign [run_script "" 99.50e-6] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {no spectrum} $output]
} -result {1 0 1}

test missing-contributions {no contributions: the script fails} -body {
    lassign [run_script [spectrum $white 1e6 100e6] ""] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {no noise contributions} $output]
} -result {1 0 1}

test missing-temperature {no corner temperature: the script fails} -body {
    lassign [run_script [spectrum $white 1e6 100e6] 99.50e-6 ""] status output
    list $status [regexp {SIGNOFF_TEMP is not set} $output]
} -result {1 1}

test garbled-density {a nan in the spectrum fails} -body {
    set text [spectrum $white 1e6 100e6]
    set lines [split $text \n]
    lset lines 5 " 1.9952623150e+06  nan "
    lassign [run_script [join $lines \n] 99.50e-6] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {not a number} $output]
} -result {1 0 1}

test falling-frequency {a spectrum whose frequency falls fails} -body {
    set lines [split [spectrum $white 1e6 100e6] \n]
    set swapped [lindex $lines 3]
    lset lines 3 [lindex $lines 4]
    lset lines 4 $swapped
    lassign [run_script [join $lines \n] 99.50e-6] status output
    list $status [regexp {does not rise} $output]
} -result {1 1}

test negative-contribution {a negative generator, the kit's fully-on switch trap, fails} -body {
    set folder [makeDirectory negative]
    set handle [open [file join $folder contributions.txt] w]
    puts $handle "inoise_total = 9.950e-05"
    puts $handle "inoise_total_n.xcmp.x4.nsg13_hv_nmos_idid = -2.0e-06"
    close $handle
    set result [catch {noise::read_contributions [file join $folder contributions.txt]} message]
    removeDirectory negative
    list $result [regexp {is negative} $message]
} -result {1 1}

test total-disagrees {a spectrum at half ngspice's total fails} -body {
    lassign [run_script [spectrum $white 1e6 100e6] 199.0e-6] status output
    list $status [regexp -line {^\w+ = } $output] [regexp {where ngspice gives} $output]
} -result {1 0 1}

test wrong-header {a spectrum of another vector fails} -body {
    set lines [split [spectrum $white 1e6 100e6] \n]
    lset lines 0 " frequency         onoise_spectrum  "
    lassign [run_script [join $lines \n] 99.50e-6] status output
    list $status [regexp {must name frequency and inoise_spectrum} $output]
} -result {1 1}

cleanupTests
