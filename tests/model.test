# =============================================================================
# model.test : tests of the model characterisation and comparison
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root benches model model.tcl]

proc case {name} {
    global cases
    return [model::read_log [file join $cases $name]]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------

test value-known {known answer from a log} -body {
    model::value [case caps_known.log] c_pad
} -result 2.5E-13

test value-missing {a name that was not printed fails} -body {
    model::value [case caps_known.log] v_trip
} -returnCodes error -match glob -result {no line 'v_trip = ...'}

test value-twice {a name printed twice fails} -body {
    model::value [case caps_twice.log] c_bank_a
} -returnCodes error -match glob -result {*printed 2 times}

test value-garbled {a garbled number fails} -body {
    model::value [case caps_garbled.log] c_bank_a
} -returnCodes error -match glob -result {*is not a number}

test value-empty {an empty value fails} -body {
    model::value [case caps_garbled.log] c_pad
} -returnCodes error -match glob -result {*is not a number}

test value-prefix {a longer name does not stand in for a shorter one} -body {
    model::value "c_bank_a_extra = 1.0\n" c_bank_a
} -returnCodes error -match glob -result {no line*}

test log-missing {a missing log fails} -body {
    model::read_log [file join $cases nothing.log]
} -returnCodes error -match glob -result {no log at *}

test points-known {points of both ranges in order} -body {
    set points [model::points [case block_known.log]]
    list [llength [dict get $points a]] [lindex [dict get $points b] 2]
} -result {3 {7.5E-12 0.75}}

test points-garbled {a garbled point fails} -body {
    model::points [case block_garbled.log]
} -returnCodes error -match glob -result {*is not a number}

test points-one-range {a range without points fails} -body {
    model::points [case block_one_range.log]
} -returnCodes error -result {fewer than two points in range b}

test points-missing-log {a log without points fails} -body {
    model::points [case caps_known.log]
} -returnCodes error -match glob -result {fewer than two points*}

test points-negative {a negative Vx fails} -body {
    model::points "point a 5e-12 -1.0\npoint a 6e-12 1.0\n"
} -returnCodes error -match glob -result {*must be positive}

# -----------------------------------------------------------------------------
# Fit of the charge balance
# -----------------------------------------------------------------------------

test fit-known {the ideal converter gives N = 2 VR C and D = C} -body {
    lassign [model::fit [dict get [model::points [case block_known.log]] a]] charge denominator
    list [near $charge 30e-12] [near $denominator 10e-12]
} -result {1 1}

test fit-double {twice the Vx gives twice the charge and the same denominator} -body {
    set points {}
    foreach point [dict get [model::points [case block_known.log]] b] {
        lassign $point cp vx
        lappend points [list $cp [expr {2 * $vx}]]
    }
    lassign [model::fit $points] charge denominator
    list [near $charge 15e-12] [near $denominator 2.5e-12]
} -result {1 1}

test fit-rising {Vx that grows with the electrode fails} -body {
    model::fit {{1e-12 1.0} {2e-12 1.5}}
} -returnCodes error -result {Vx does not fall as the electrode grows}

test fit-one-value {two points at one electrode value fail} -body {
    model::fit {{1e-12 1.0} {1e-12 1.0}}
} -returnCodes error -result {the points need two electrode values}

test fit-one-point {a single point fails} -body {
    model::fit {{1e-12 1.0}}
} -returnCodes error -result {a fit needs two points}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
# C 10 pF, 0.15 pF on top, 0.25 pF on the pad side and -10 fC left by the
# switches give N = (20.15 pF)(1.5 V) - 10 fC and D = 10.4 pF.

set caps [dict create c_bank_a 10e-12 c_bank_b 2.5e-12 c_pad 0.25e-12]
set fits [dict create a {30.215e-12 10.4e-12} b {7.5e-12 2.75e-12}]

test parameters-known {known answer, charge and top parasitic apart} -body {
    set parameters [model::parameters $fits $caps -2e-3]
    list [near [dict get $parameters c_top_a] 0.15e-12] \
        [near [dict get $parameters q_a] -10e-15 1e-4] \
        [near [dict get $parameters c_a] 10e-12] \
        [near [dict get $parameters c_pad] 0.25e-12] \
        [dict get $parameters v_trip]
} -result {1 1 1 1 -2e-3}

test parameters-sign {charge added on top reads positive} -body {
    set more [dict create a {30.245e-12 10.4e-12} b {7.5e-12 2.75e-12}]
    set parameters [model::parameters $more $caps 0]
    near [dict get $parameters q_a] 20e-15 1e-4
} -result 1

test parameters-negative-top {a fit below the bank and pad leaves no top and fails} -body {
    model::parameters [dict create a {30e-12 10.1e-12} b {7.5e-12 2.75e-12}] $caps 0
} -returnCodes error -match glob -result {range a: the fit leaves *}

# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

test worst-known {known answer, 2% high} -body {
    lassign [model::worst_error {{x 1.02 1.0}}] worst where
    list [format %.6f $worst] $where
} -result {2.000000 x}

test worst-orders {the largest error wins in either order} -body {
    set result {}
    foreach pairs {{{low 0.97 1.0} {high 1.01 1.0}} {{high 1.01 1.0} {low 0.97 1.0}}} {
        lassign [model::worst_error $pairs] worst where
        lappend result [format %.6f $worst] $where
    }
    set result
} -result {3.000000 low 3.000000 low}

test worst-relative {the error is relative to the transistors} -body {
    # 0.05 V off at 0.5 V is 10%, at 1.5 V about 3.3%
    lindex [model::worst_error {{small 0.55 0.5} {large 1.55 1.5}}] 1
} -result small

test worst-empty {nothing to compare fails} -body {
    model::worst_error {}
} -returnCodes error -result {nothing to compare}

test worst-zero {a transistor Vx of zero fails} -body {
    model::worst_error {{x 1.0 0.0}}
} -returnCodes error -match glob -result {*is not positive}

# -----------------------------------------------------------------------------
# Run decks
# -----------------------------------------------------------------------------

test deck-header {header and cells follow the title line} -body {
    set folder [makeDirectory deck]
    set source [makeFile "Title of a deck\n.param a = 1\n.end" source.sp $folder]
    set env(SIGNOFF_HEADER) /header.spice
    set env(SIGNOFF_NETLIST) /cells.spice
    model::write_deck $folder $source [file join $folder run.sp]
    set handle [open [file join $folder run.sp]]
    set lines [lrange [split [read $handle] \n] 0 3]
    close $handle
    removeDirectory deck
    set lines
} -result {{Title of a deck} {.include /header.spice} {.include /cells.spice} {.param a = 1}}

# a project tree with a deck that includes a netlist, which names an image
proc image_tree {image} {
    set folder [makeDirectory tree]
    file mkdir [file join $folder spice] [file join $folder build] [file join $folder run]
    makeFile "Title\n.include spice/top.spice\n.include /kit/models.lib\n.end" deck.sp $folder
    makeFile "* top\n.model deb d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/$image\"\]\n.param b = 2" \
        top.spice [file join $folder spice]
    makeFile "image" debounce [file join $folder build]
    return $folder
}

test deck-expand {project includes are read in, other includes stay, $ROOT is set} -body {
    set folder [image_tree debounce]
    set lines [model::expand $folder [file join $folder deck.sp]]
    removeDirectory tree
    string map [list $folder ROOT] [lsearch -all -inline -not -exact $lines {}]
} -result {Title {* top} {.model deb d_cosim simulation="ivlng" sim_args=["ROOT/build/debounce"]} {.param b = 2} {.include /kit/models.lib} .end}

test deck-image-link {the image is linked into the run folder under a lower-case name} -body {
    set folder [image_tree debounce]
    set env(SIGNOFF_HEADER) /header.spice
    set env(SIGNOFF_NETLIST) /cells.spice
    model::write_deck $folder [file join $folder deck.sp] [file join $folder run run.sp]
    set handle [open [file join $folder run run.sp]]
    set text [read $handle]
    close $handle
    set target [file readlink [file join $folder run cosim1]]
    set result [list [regexp {sim_args=\["\./cosim1"\]} $text] \
        [expr {$target eq [file join $folder build debounce]}]]
    removeDirectory tree
    set result
} -result {1 1}

test deck-image-missing {a missing image fails the deck} -body {
    set folder [image_tree nothing]
    set env(SIGNOFF_HEADER) /header.spice
    set env(SIGNOFF_NETLIST) /cells.spice
    set status [catch {model::write_deck $folder [file join $folder deck.sp] \
        [file join $folder run run.sp]} message]
    removeDirectory tree
    list $status [string match {no compiled image */build/nothing for d_cosim*} $message]
} -result {1 1}

test deck-include-missing {a missing project include fails} -body {
    set folder [makeDirectory tree]
    makeFile "Title\n.include spice/none.spice\n.end" deck.sp $folder
    set status [catch {model::expand $folder [file join $folder deck.sp]} message]
    removeDirectory tree
    list $status $message
} -match glob -result {1 {no file */spice/none.spice}}

cleanupTests
