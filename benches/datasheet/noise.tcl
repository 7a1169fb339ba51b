# =============================================================================
# noise.tcl : noise of a decision from the comparator spectrum
# =============================================================================
#
# Run after benches/datasheet/noise.sp as `tclsh benches/datasheet/noise.tcl`. The deck writes
# noise.dat (frequency, input-referred spectrum) and contributions.txt (the
# integrated noise of every generator) into $SIGNOFF_DIR.

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable kelvin    273.15

    # nominal bank of each range, and the electrode against it
    variable ranges    {a 10e-12 b 2.5e-12}
    variable states    {untouched 1 touched 2}

    # agreement asked of the integral with ngspice's own total
    variable agreement 0.02
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

proc noise::finite {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
        && ![string match -nocase *inf* $text]}]
}

# frequency and input-referred density (V/sqrt(Hz)) of every point
proc noise::read_spectrum {path} {
    if {![file readable $path]} {
        error "no spectrum at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne {frequency inoise_spectrum}} {
        error "$path: the first line must name frequency and inoise_spectrum"
    }
    set points {}
    set previous 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$number: [llength $fields] fields where 2 are named"
        }
        lassign $fields frequency density
        foreach field $fields {
            if {![finite $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        if {$frequency <= $previous} {
            error "$path:$number: the frequency does not rise"
        }
        if {$density <= 0} {
            error "$path:$number: noise density $density is not positive"
        }
        set previous $frequency
        lappend points [list $frequency $density]
    }
    if {[llength $points] < 2} {
        error "$path: fewer than two points"
    }
    return $points
}

# integrated rms of every generator, and ngspice's total as "total"
# A negative or nan entry fails: the kit gives a fully-on switch negative
# thermal noise, which would lower the total without a trace in the spectrum.
proc noise::read_contributions {path} {
    if {![file readable $path]} {
        error "no noise contributions at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*inoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![finite $value]} {
            error "$path: inoise_total$name is '$value', not a number"
        }
        if {$value < 0} {
            error "$path: inoise_total$name is negative ($value)"
        }
        dict set result [expr {$name eq "" ? "total" : [string trimleft $name _]}] $value
    }
    if {![dict exists $result total]} {
        error "$path: no inoise_total"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

# Integral of the density squared, each segment taken as a power law, which
# is exact for white and for 1/f noise, as ngspice integrates it.
proc noise::integrate {points} {
    set sum 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left f0 d0
        lassign $right f1 d1
        set y0 [expr {$d0 * $d0}]
        set y1 [expr {$d1 * $d1}]
        set ratio [expr {$f1 / $f0}]
        set slope [expr {log($y1 / $y0) / log($ratio)}]
        if {abs($slope + 1) < 1e-9} {
            set sum [expr {$sum + $y0 * $f0 * log($ratio)}]
        } else {
            set sum [expr {$sum + $y0 * $f0 / ($slope + 1) * (pow($ratio, $slope + 1) - 1)}]
        }
    }
    return $sum
}

# sampled noise of the shared node, kT/(C + Cp), in V^2
proc noise::ktc {celsius capacitance} {
    variable boltzmann
    variable kelvin
    if {$capacitance <= 0} {
        error "capacitance $capacitance is not positive"
    }
    return [expr {$boltzmann * ($celsius + $kelvin) / $capacitance}]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc noise::figures {points contributions celsius} {
    variable ranges
    variable states
    variable agreement

    set comparator [integrate $points]
    set total [dict get $contributions total]
    set own [expr {sqrt($comparator)}]
    if {abs($own - $total) > $agreement * $total} {
        error "the spectrum integrates to [format %.4g $own] V where ngspice gives [format %.4g $total] V"
    }

    set result [list comparator_noise_uv [format %.2f [expr {$own * 1e6}]]]
    foreach {range capacitance} $ranges {
        foreach {state factor} $states {
            set sampled [ktc $celsius [expr {$capacitance * (1 + $factor)}]]
            lappend result ktc_uv_${range}_$state [format %.2f [expr {sqrt($sampled) * 1e6}]]
            lappend result noise_decision_uv_${range}_$state \
                [format %.2f [expr {sqrt($comparator + $sampled) * 1e6}]]
        }
    }
    return $result
}

proc noise::main {arguments} {
    global env
    if {[llength $arguments] != 0} {
        error "usage: noise.tcl"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {![finite $env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is '$env(SIGNOFF_TEMP)', not a temperature"
    }
    set points [read_spectrum [file join $env(SIGNOFF_DIR) noise.dat]]
    set contributions [read_contributions [file join $env(SIGNOFF_DIR) contributions.txt]]
    foreach {name value} [figures $points $contributions $env(SIGNOFF_TEMP)] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} message]} {
        puts stderr "noise.tcl: $message"
        exit 1
    }
}
