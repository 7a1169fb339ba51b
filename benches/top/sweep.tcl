# =============================================================================
# sweep.tcl : Vx against the electrode and the touch threshold
# =============================================================================
#
# Run after `signoff sim benches/top/sweep.toml sweep_a --corner tt --at cp=...`
# as `tclsh benches/top/sweep.tcl RUNS C TABLE`, where RUNS is the folder that
# holds one run folder for each electrode value and C the nominal bank.

namespace eval sweep {
    variable vr        1.5
    variable vth       1.25
    variable least     8
}

# -----------------------------------------------------------------------------
# Reading the runs
# -----------------------------------------------------------------------------

# value of a SPICE number with an engineering suffix
proc sweep::number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "'$text' is not a number"
    }
    set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} \
        [string tolower $suffix]]
    return [expr {$mantissa * $factor}]
}

# figure printed as "name = number" in one run log
proc sweep::figure {log name} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "$log: [expr {[llength $found] / 2}] values of $name where one is expected"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$log: $name is '$value', not a number"
    }
    return $value
}

# one point a run folder named CORNER_cp_VALUE, sorted by the electrode
proc sweep::points {folder} {
    set points {}
    foreach run [glob -nocomplain -directory $folder -type d *_cp_*] {
        if {![regexp {_cp_([^_/]+)$} $run -> text]} {
            error "$run: no electrode value in the folder name"
        }
        set log [file join $run run.log]
        if {![file readable $log]} {
            error "$run: no run log"
        }
        set touched [figure $log touched]
        if {$touched != 0 && $touched != 1} {
            error "$log: touched is $touched"
        }
        lappend points [list [number $text] [figure $log vx_v] [expr {int($touched)}]]
    }
    return [lsort -real -index 0 $points]
}

# -----------------------------------------------------------------------------
# Threshold
# -----------------------------------------------------------------------------

# Electrode value at which Vx crosses vth, by linear interpolation between
# the two points around it. The decisions must flip once, at the same place.
proc sweep::threshold {points} {
    variable vth
    variable least
    if {[llength $points] < $least} {
        error "[llength $points] electrode values where $least are needed"
    }
    set crossing {}
    set flips 0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left cp0 vx0 touched0
        lassign $right cp1 vx1 touched1
        if {$touched1 != $touched0} {
            incr flips
            if {$touched0 != 0} {
                error "the decision turns untouched as the electrode grows at [format %.4g $cp1] F"
            }
        }
        if {$vx0 >= $vth && $vx1 < $vth} {
            set crossing [expr {$cp0 + ($vx0 - $vth) * ($cp1 - $cp0) / ($vx0 - $vx1)}]
            if {$touched0 != 0 || $touched1 != 1} {
                error "Vx crosses vth between [format %.4g $cp0] and [format %.4g $cp1] F, where the decision does not flip"
            }
        }
    }
    if {$flips != 1} {
        error "the decision flips $flips times over the sweep"
    }
    if {$crossing eq {}} {
        error "Vx does not fall through vth over the sweep"
    }
    return $crossing
}

proc sweep::main {arguments} {
    variable vr
    if {[llength $arguments] != 3} {
        error "usage: sweep.tcl RUNS C TABLE"
    }
    lassign $arguments folder capacitance table
    set capacitance [number $capacitance]
    set points [points $folder]
    set crossing [threshold $points]

    set handle [open $table w]
    puts $handle "# cp_pf vx_v ideal_v touched"
    foreach point $points {
        lassign $point cp vx touched
        set ideal [expr {2 * $vr * $capacitance / ($capacitance + $cp)}]
        puts $handle [format "%8.4f %9.5f %9.5f %d" [expr {$cp * 1e12}] $vx $ideal $touched]
    }
    close $handle
    puts "threshold_pf = [format %.4f [expr {$crossing * 1e12}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep.tcl: $message"
        exit 1
    }
}
