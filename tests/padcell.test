# =============================================================================
# padcell.test : tests of the pad cell wiring script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root benches top padcell.tcl]

# Runs the script on one case in a folder of its own. The result is the
# exit status, the printed lines and the subcircuit it wrote, if any.
proc run_script {case} {
    global cases script
    set folder [makeDirectory padcell_[clock clicks]]
    set written [file join $folder wiring.spice]
    set status [catch {
        exec tclsh $script [file join $cases $case] $written 2>@1
    } output]
    set text ""
    if {[file exists $written]} {
        set handle [open $written]
        set text [read $handle]
        close $handle
    }
    removeDirectory [file tail $folder]
    return [list $status $output $text]
}

# -----------------------------------------------------------------------------
# Known extraction
# -----------------------------------------------------------------------------

test known-totals {known answer: 321 fF on pad and 8 fF on padres} -body {
    lassign [run_script padcell_known.spice] status output
    list $status [regexp -line {^pad_wiring_ff = 321.00$} $output] \
        [regexp -line {^padres_wiring_ff = 8.00$} $output]
} -result {0 1 1}

test known-pairs {inner nets count to vss and supplies keep their own pairs} -body {
    lassign [run_script padcell_known.spice] status output text
    list [regexp -line {^Cpad_vss\s+pad\s+vss\s+220f$} $text] \
        [regexp -line {^Ciovdd_pad\s+iovdd\s+pad\s+100f$} $text] \
        [regexp -line {^Cpad_padres\s+pad\s+padres\s+1f$} $text] \
        [regexp -line {^Cpadres_vdd\s+padres\s+vdd\s+7f$} $text] \
        [regexp {iovdd\s+vss} $text]
} -result {1 1 1 1 0}

test known-subcircuit {the subcircuit takes the pad cell's port order} -body {
    lassign [run_script padcell_known.spice] status output text
    list [regexp -line {^\.subckt padcell_wiring vss vdd iovss iovdd pad padres$} $text] \
        [regexp -line {^\.ends padcell_wiring$} $text]
} -result {1 1}

test units {values in pF, fF and plain farads agree} -body {
    list [padcell::farads 0.2p] [padcell::farads 200f] [padcell::farads 2e-13]
} -setup {
    source $script
} -result {2e-13 2e-13 2e-13}

# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

test missing {no extraction: the script fails and writes nothing} -body {
    lassign [run_script padcell_absent.spice] status output text
    list $status [regexp -line {^\w+ = } $output] [string length $text]
} -result {1 0 0}

test garbled {a value with a space in it fails and writes nothing} -body {
    lassign [run_script padcell_garbled.spice] status output text
    list $status [regexp {needs a name, two nets and a value} $output] [string length $text]
} -result {1 1 0}

test no-pad {an extraction with nothing on pad fails} -body {
    lassign [run_script padcell_nopad.spice] status output text
    list $status [regexp {no capacitance on the pad net} $output] [string length $text]
} -result {1 1 0}

test bad-unit {a value that is no capacitance fails} -body {
    padcell::farads 0.2pF
} -setup {
    source $script
} -returnCodes error -result {'0.2pF' is no capacitance}

cleanupTests
