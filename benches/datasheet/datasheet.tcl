# =============================================================================
# datasheet.tcl : tables of the datasheet curves from the runs
# =============================================================================
#
# Run from the project's root as
#   tclsh benches/datasheet/datasheet.tcl params FILE
#   tclsh benches/datasheet/datasheet.tcl power TABLE ROOT CORNER...
#   tclsh benches/datasheet/datasheet.tcl offset TABLE FOLDER COUNT
#   tclsh benches/datasheet/datasheet.tcl timing TABLE ROOT CORNER...
# where ROOT holds one --out folder a run, named BENCH_CORNER.

source [file join [file dirname [file dirname [file normalize [info script]]]] top figures.tcl]

namespace eval datasheet {
    variable required {c_a c_b c_top_a c_top_b c_pad q_a q_b v_trip}
    variable ignored  {t_settle t_raw}
    variable supplies {vdd vddd vr vth}
    variable clockgen {dead_rise_ns dead_fall_ns strobe_width_ns reset_to_p2_ns}
    variable period   [expr {1.0 / 32768}]
    variable edge     5e-9
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

proc datasheet::finite {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
        && ![string match -nocase *inf* $text]}]
}

proc datasheet::slurp {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# figures printed as "name = number", each exactly once over the logs given
proc datasheet::figures {logs names} {
    set text {}
    foreach log $logs {
        append text [slurp $log] \n
    }
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "[join $logs {, }]: [expr {[llength $found] / 2}] values of $name where one is expected"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            error "[join $logs {, }]: $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# model parameters from the characterisation bench, one "name = value" a line
proc datasheet::params {path} {
    variable required
    variable ignored
    set result {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$number: '$line' is not 'name = value'"
        }
        if {$name ni $required && $name ni $ignored} {
            error "$path:$number: $name is no parameter of the model"
        }
        if {![finite $value]} {
            error "$path:$number: $name is '$value', not a number"
        }
        if {[dict exists $result $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$path: no value of $name"
        }
    }
    foreach name {c_a c_b} {
        if {[dict get $result $name] <= 0} {
            error "$path: $name is [dict get $result $name], not a capacitance"
        }
    }
    foreach name {c_top_a c_top_b c_pad} {
        if {[dict get $result $name] < 0} {
            error "$path: $name is [dict get $result $name], a negative capacitance"
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Raw valid after the clock edge
# -----------------------------------------------------------------------------

# first time after t0 at which a column crosses level in the given direction
proc datasheet::crossing {table name level direction t0 t1} {
    set index [figures::column $table $name]
    set previous {}
    foreach row [dict get $table rows] {
        set t [lindex $row 0]
        set y [lindex $row $index]
        if {$t >= $t0 && $previous ne {}} {
            lassign $previous tp yp
            set passed [expr {$direction eq "rise"
                ? ($yp < $level && $y >= $level) : ($yp > $level && $y <= $level)}]
            if {$passed} {
                return [expr {$tp + ($level - $yp) * ($t - $tp) / ($y - $yp)}]
            }
        }
        if {$t > $t1} {
            break
        }
        set previous [list $t $y]
    }
    error "$name does not $direction through $level between $t0 and $t1"
}

# Delay of raw from the middle of the clock edge at 2T (first touched
# decision) and at 8T (first untouched one) in the top_a bench.
proc datasheet::raw_valid {table} {
    variable period
    variable edge
    set result {}
    foreach {k direction} {2 rise 8 fall} {
        set clock [expr {$k * $period + $edge / 2}]
        set level [expr {[figures::value_at $table vddd $clock] / 2}]
        set t [crossing $table raw $level $direction [expr {$k * $period}] \
            [expr {($k + 0.5) * $period}]]
        lappend result raw_${direction}_ns [format %.2f [expr {($t - $clock) * 1e9}]]
    }
    set worst [expr {max([dict get $result raw_rise_ns], [dict get $result raw_fall_ns])}]
    lappend result raw_valid_ns [format %.2f $worst]
    return $result
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

proc datasheet::power {table root corners} {
    variable supplies
    set names [lmap supply $supplies {string cat power_ $supply _uw}]
    lappend names total_uw
    set lines [list "# corner range [join $supplies { }] total (uW)"]
    foreach corner $corners {
        foreach range {a b} {
            set log [file join $root power_${range}_$corner spec power_$range $corner post.log]
            set values [figures [list $log] $names]
            set sum 0.0
            foreach supply $supplies {
                set sum [expr {$sum + [dict get $values power_${supply}_uw]}]
            }
            if {abs($sum - [dict get $values total_uw]) > 1e-4} {
                error "$log: the supplies add to $sum uW, not to the total"
            }
            lappend lines [join [list $corner [string toupper $range] \
                {*}[lmap name $names {dict get $values $name}]] { }]
        }
    }
    write $table $lines
    return [lrange $lines 1 end]
}

proc datasheet::offset {table folder count} {
    set samples [lsort -dictionary [glob -nocomplain -directory $folder -type d *_sample_*]]
    if {[llength $samples] != $count} {
        error "$folder: [llength $samples] samples where $count are expected"
    }
    set values {}
    foreach sample $samples {
        lappend values [dict get [figures [list [file join $sample run.log]] offset_mv] offset_mv]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    set lines [list "# offset_mv of $count samples, mean [format %.3f $mean] sigma [format %.3f $sigma]"]
    lappend lines {*}$values
    write $table $lines
    return [list offset_mean_mv [format %.3f $mean] offset_sigma_mv [format %.3f $sigma] \
        offset_low_mv [format %.3f [expr {$mean - 3 * $sigma}]] \
        offset_high_mv [format %.3f [expr {$mean + 3 * $sigma}]]]
}

proc datasheet::timing {table root corners} {
    variable clockgen
    set lines [list "# corner [join $clockgen { }] resolve_ns raw_rise_ns raw_fall_ns raw_valid_ns"]
    foreach corner $corners {
        set log [file join $root clockgen_$corner spec clockgen $corner run.log]
        set values [figures [list $log] $clockgen]
        set log [file join $root resolve_$corner spec resolve $corner run.log]
        set values [dict merge $values [figures [list $log] resolve_ns]]
        set data [file join $root top_a_$corner spec top_a $corner top.dat]
        set values [dict merge $values [raw_valid [figures::read_table $data]]]
        lappend lines [join [list $corner {*}[dict values $values]] { }]
    }
    write $table $lines
    return [lrange $lines 1 end]
}

proc datasheet::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc datasheet::main {arguments} {
    variable required
    set command [lindex $arguments 0]
    switch -- $command {
        params {
            if {[llength $arguments] != 2} {
                error "usage: datasheet.tcl params FILE"
            }
            set values [params [lindex $arguments 1]]
            puts [join [lmap name $required {
                string cat -Pmodel_curve. $name = [dict get $values $name]
            }] { }]
        }
        power - timing {
            if {[llength $arguments] < 4} {
                error "usage: datasheet.tcl $command TABLE ROOT CORNER..."
            }
            lassign $arguments - table root
            puts [join [$command $table $root [lrange $arguments 3 end]] \n]
        }
        offset {
            if {[llength $arguments] != 4 || ![string is integer -strict [lindex $arguments 3]]
                    || [lindex $arguments 3] < 2} {
                error "usage: datasheet.tcl offset TABLE FOLDER COUNT"
            }
            lassign $arguments - table folder count
            foreach {name value} [offset $table $folder $count] {
                puts "$name = $value"
            }
        }
        default {
            error "usage: datasheet.tcl params|power|offset|timing ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
