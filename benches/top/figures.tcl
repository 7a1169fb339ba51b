# =============================================================================
# figures.tcl : figures of the whole-circuit and power benches
# =============================================================================
#
# Run after a bench as `tclsh benches/top/figures.tcl top C CP`,
# `tclsh benches/top/figures.tcl vr C CP`, `... range`, `... duty`,
# `... power` or `... debounce`.
# The bench writes its table with
# wr_singlescale and wr_vecnames into $SIGNOFF_DIR. Any fault in the table
# ends the script with an error before a single figure is printed.

namespace eval figures {
    variable period      [expr {1.0 / 32768}]
    variable vr          1.5
    variable read_early  100e-9

    # judged decisions and the electrode state behind each one
    # The first decision after each step (2 and 8) and the last one before it
    # (1 and 7) are among them.
    variable judged {1 0  2 1  3 1  4 1  6 1  7 1  8 0  9 0  11 0  12 0}

    # samples at which the debounced flag changes, and its level after them
    variable flag {5.5 1  11.5 0}

    # The range bench reads its 10 pF electrode in range B from 1.25T to
    # 6.75T. The debounce skips the sample at 2.5T after the first change,
    # so the flag rises at 6.5T, one sample later than the decisions alone
    # allow. The sample that it skips at 7.5T still reads touched, so the
    # flag falls at 11.5T.
    variable range_judged {1 0  2 1  3 1  4 1  5 1  6 1  7 1  8 0  9 0  10 0  11 0}
    variable range_flag   {6.5 1  11.5 0}

    # The duty bench samples on the falling edge at 0.4T, so the flag rises
    # at 5.4T. Its run ends at 5.8T.
    variable duty_judged {1 0  2 1  3 1  4 1  5 1}
    variable duty_flag   {5.4 1}

    # The debounce bench restarts its count at the range change caught at
    # 3T. The flag must stay low at 4.5T, where four touched samples without
    # the restart would set it, and up to 6.5T, and it rises at 7.5T and
    # falls at 11.5T.
    variable debounce_set     {7.5 1}
    variable debounce_clear   {11.5 0}
    variable debounce_restart {4.75 0  5.75 0  6.75 0}

    # The VR bench is touched until 2.25T. Its current is taken over the
    # second period, the first one that starts from a touched share.
    variable vr_judged {1 1  2 1  3 0}
}

# -----------------------------------------------------------------------------
# Table reading
# -----------------------------------------------------------------------------

proc figures::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path: the first line must name the columns, starting with time"
    }
    set rows {}
    set previous -inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields where [llength $names] are named"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "$path:$number: time runs backwards"
        }
        set previous $time
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return [dict create names $names rows $rows]
}

proc figures::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "the table has no column $name"
    }
    return $index
}

# -----------------------------------------------------------------------------
# Waveform arithmetic
# -----------------------------------------------------------------------------

# linear interpolation of one column at time t
proc figures::value_at {table name t} {
    set index [column $table $name]
    set rows [dict get $table rows]
    if {$t < [lindex $rows 0 0] || $t > [lindex $rows end 0]} {
        error "time $t lies outside the table"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set y0 [lindex $rows $low $index]
    set y1 [lindex $rows $high $index]
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

proc figures::minimum {table name} {
    set index [column $table $name]
    set lowest inf
    foreach row [dict get $table rows] {
        set lowest [expr {min($lowest, [lindex $row $index])}]
    }
    return $lowest
}

# the rows of a table, once the interval t0 to t1 is known to lie inside it
proc figures::rows_within {table t0 t1} {
    set rows [dict get $table rows]
    if {$t0 < [lindex $rows 0 0] || $t1 > [lindex $rows end 0] || $t1 <= $t0} {
        error "interval $t0 to $t1 does not lie inside the table"
    }
    return $rows
}

# mean of the product of two columns between t0 and t1, by trapezoids
proc figures::mean_product {table first second t0 t1} {
    set a [column $table $first]
    set b [column $table $second]
    set rows [rows_within $table $t0 $t1]
    set sum 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set p [expr {[lindex $row $a] * [lindex $row $b]}]
        if {$previous ne {}} {
            lassign $previous tp pp
            set left [expr {max($tp, $t0)}]
            set right [expr {min($t, $t1)}]
            if {$right > $left && $t > $tp} {
                set pl [expr {$pp + ($p - $pp) * ($left - $tp) / ($t - $tp)}]
                set pr [expr {$pp + ($p - $pp) * ($right - $tp) / ($t - $tp)}]
                set sum [expr {$sum + 0.5 * ($pl + $pr) * ($right - $left)}]
            }
        }
        set previous [list $t $p]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# mean of one column between t0 and t1, by trapezoids
proc figures::mean {table name t0 t1} {
    set index [column $table $name]
    set rows [rows_within $table $t0 $t1]
    set sum 0.0
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        set tp [lindex $previous 0]
        set t [lindex $row 0]
        set left [expr {max($tp, $t0)}]
        set right [expr {min($t, $t1)}]
        if {$right > $left && $t > $tp} {
            set yp [lindex $previous $index]
            set y [lindex $row $index]
            set yl [expr {$yp + ($y - $yp) * ($left - $tp) / ($t - $tp)}]
            set yr [expr {$yp + ($y - $yp) * ($right - $tp) / ($t - $tp)}]
            set sum [expr {$sum + 0.5 * ($yl + $yr) * ($right - $left)}]
        }
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# largest magnitude of one column between t0 and t1, at the table's points
proc figures::peak {table name t0 t1} {
    set index [column $table $name]
    set rows [rows_within $table $t0 $t1]
    set largest 0.0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $t0 && $t <= $t1} {
            set largest [expr {max($largest, abs([lindex $row $index]))}]
        }
    }
    return $largest
}

# -----------------------------------------------------------------------------
# Logic level of raw
# -----------------------------------------------------------------------------

# 1 above 70% of vddd, 0 below 30%, else x
proc figures::level {value vddd} {
    if {$value > 0.7 * $vddd} {
        return 1
    }
    if {$value < 0.3 * $vddd} {
        return 0
    }
    return x
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Decisions are taken at kT and read a quarter period later, before the
# debounce samples them and before the run ends.
proc figures::decisions {table judged} {
    variable period

    set result {}
    set right 0
    foreach {k touched} $judged {
        set t [expr {($k + 0.25) * $period}]
        set raw [level [value_at $table raw $t] [value_at $table vddd $t]]
        lappend result [format decision_%02d $k] $raw
        if {$raw eq $touched} {
            incr right
        }
    }
    lappend result raw_right $right
    return $result
}

proc figures::top {table capacitance panel} {
    variable period
    variable read_early
    variable judged

    set result [decisions $table $judged]

    set untouched [value_at $table top [expr {12 * $period - $read_early}]]
    set touched [value_at $table top [expr {6 * $period - $read_early}]]

    lappend result {*}[vx $untouched $touched $capacitance $panel]
    lappend result top_min_v [format %.5f [minimum $table top]]
    return $result
}

# Vx in both states, their separation and the untouched error against
# 2 VR C/(C + Cp) with the nominal C
proc figures::vx {untouched touched capacitance panel} {
    variable vr
    set ideal [expr {2 * $vr * $capacitance / ($capacitance + $panel)}]
    return [list vx_untouched [format %.5f $untouched] \
        vx_touched [format %.5f $touched] \
        vx_separation [format %.5f [expr {$untouched - $touched}]] \
        vx_untouched_error_pct [format %.4f [expr {100.0 * ($untouched - $ideal) / $ideal}]]]
}

# Vx touched at 2T and untouched at 3T, the lowest vr and top over the run,
# and the current of the VR source over the second period. ngspice counts
# the current into the source's positive pin, so the delivered charge is -I.
proc figures::vr {table capacitance panel} {
    variable period
    variable read_early
    variable vr_judged

    set result [decisions $table $vr_judged]

    set touched [value_at $table top [expr {2 * $period - $read_early}]]
    set untouched [value_at $table top [expr {3 * $period - $read_early}]]
    set current [expr {0.0 - [mean $table ivr $period [expr {2 * $period}]]}]

    lappend result {*}[vx $untouched $touched $capacitance $panel]
    lappend result vr_min_v [format %.5f [minimum $table vr]]
    lappend result top_min_v [format %.5f [minimum $table top]]
    lappend result vr_charge_pc [format %.4f [expr {$current * $period * 1e12}]]
    lappend result vr_mean_ua [format %.5f [expr {$current * 1e6}]]
    lappend result vr_peak_ua \
        [format %.3f [expr {[peak $table ivr $period [expr {2 * $period}]] * 1e6}]]
    return $result
}

# touch is read at each time given, in periods, against the level given.
proc figures::held {table checks} {
    variable period

    set result {}
    set right 0
    foreach {time expected} $checks {
        set t [expr {$time * $period}]
        set touch [level [value_at $table touch $t] [value_at $table vddd $t]]
        lappend result [format touch_%04d [expr {round(100 * $time)}]] $touch
        if {$touch eq $expected} {
            incr right
        }
    }
    lappend result held_right $right
    return $result
}

# touch is read a quarter period before and after each sample of the flag,
# between the samples around it.
proc figures::touch {table flag} {
    set checks {}
    foreach {sample after} $flag {
        lappend checks [expr {$sample - 0.25}] [expr {1 - $after}] \
            [expr {$sample + 0.25}] $after
    }
    return [lreplace [held $table $checks] end-1 end-1 touch_right]
}

# set, clear and restart of the debounce alone
proc figures::debounce {table} {
    variable debounce_set
    variable debounce_clear
    variable debounce_restart

    set result {}
    foreach {group found} [list set [touch $table $debounce_set] \
            clear [touch $table $debounce_clear] \
            restart [held $table $debounce_restart]] {
        dict for {name value} $found {
            if {$name in {touch_right held_right}} {
                lappend result ${group}_checks $value
            } else {
                lappend result $name $value
            }
        }
    }
    return $result
}

# Power delivered by each source over periods 2 to 4. ngspice counts a
# source's current into its positive pin, so delivered power is -V I.
proc figures::power {table} {
    variable period
    set t0 $period
    set t1 [expr {4 * $period}]
    set result {}
    set total 0.0
    foreach supply {vdd vddd vr vth} {
        set watts [expr {0.0 - [mean_product $table $supply i$supply $t0 $t1]}]
        set total [expr {$total + $watts}]
        lappend result power_${supply}_uw [format %.5f [expr {$watts * 1e6}]]
    }
    lappend result total_uw [format %.5f [expr {$total * 1e6}]]
    return $result
}

proc figures::main {arguments} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set kind [lindex $arguments 0]
    switch -- $kind {
        top {
            if {[llength $arguments] != 3} {
                error "usage: figures.tcl top C CP"
            }
            lassign $arguments - capacitance panel
            foreach value [list $capacitance $panel] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "'$value' is no capacitance in farads"
                }
            }
            set table [read_table [file join $env(SIGNOFF_DIR) top.dat]]
            set result [concat [top $table $capacitance $panel] \
                [touch $table $figures::flag]]
        }
        vr {
            if {[llength $arguments] != 3} {
                error "usage: figures.tcl vr C CP"
            }
            lassign $arguments - capacitance panel
            foreach value [list $capacitance $panel] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "'$value' is no capacitance in farads"
                }
            }
            set result [vr [read_table [file join $env(SIGNOFF_DIR) vr.dat]] \
                $capacitance $panel]
        }
        range {
            set table [read_table [file join $env(SIGNOFF_DIR) range.dat]]
            set result [concat [decisions $table $figures::range_judged] \
                [touch $table $figures::range_flag]]
        }
        duty {
            set table [read_table [file join $env(SIGNOFF_DIR) top.dat]]
            set result [concat [decisions $table $figures::duty_judged] \
                [touch $table $figures::duty_flag]]
        }
        power {
            set result [power [read_table [file join $env(SIGNOFF_DIR) power.dat]]]
        }
        debounce {
            set result [debounce [read_table [file join $env(SIGNOFF_DIR) debounce.dat]]]
        }
        default {
            error "usage: figures.tcl top C CP | vr C CP | range | duty | power | debounce"
        }
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures.tcl: $message"
        exit 1
    }
}
