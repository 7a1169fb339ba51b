# =============================================================================
# datasheet.test : tests of the datasheet tables script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches datasheet datasheet.tcl]
source $script

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc run_script {args} {
    global script root
    set status [catch {exec sh -c "cd $root && tclsh $script [join $args { }]" 2>@1} output]
    return [list $status $output]
}

set defaults "c_a = 10.0e-12\nc_b = 2.5e-12\nc_top_a = 0.30e-12\nc_top_b = 0.30e-12\n"
append defaults "c_pad = 0.30e-12\nq_a = -1.5e-14\nq_b = 0.0\nv_trip = 0.002"

# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

test params-known {known answer: every parameter passes to the curve bench} -body {
    set folder [makeDirectory params]
    write_file [file join $folder cotap_model.params] $defaults
    lassign [run_script params [file join $folder cotap_model.params]] status output
    removeDirectory params
    list $status $output
} -result {0 {-Pmodel_curve.c_a=10.0e-12 -Pmodel_curve.c_b=2.5e-12 -Pmodel_curve.c_top_a=0.30e-12 -Pmodel_curve.c_top_b=0.30e-12 -Pmodel_curve.c_pad=0.30e-12 -Pmodel_curve.q_a=-1.5e-14 -Pmodel_curve.q_b=0.0 -Pmodel_curve.v_trip=0.002}}

test params-timing {the timing parameters of the model are allowed and left out} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] "$defaults\nt_settle = 2e-6\nt_raw = 5e-8"
    set values [datasheet::params [file join $folder p]]
    removeDirectory params
    list [dict get $values v_trip] [dict get $values t_raw]
} -result {0.002 5e-8}

test params-missing-file {no parameter file fails and prints no argument} -body {
    lassign [run_script params /nonexistent/cotap_model.params] status output
    list $status [regexp {no file at} $output] [regexp {Pmodel_curve} $output]
} -result {1 1 0}

test params-missing-name {a file without q_b fails} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] [regsub -line {^q_b = .*$} $defaults ""]
    set result [catch {datasheet::params [file join $folder p]} message]
    removeDirectory params
    list $result $message
} -result [list 1 "[file join [temporaryDirectory] params p]: no value of q_b"]

test params-garbled {a value that is no number fails} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] [regsub {c_pad = 0.30e-12} $defaults {c_pad = 0.30p}]
    set result [catch {datasheet::params [file join $folder p]} message]
    removeDirectory params
    list $result [regexp {c_pad is '0.30p', not a number} $message]
} -result {1 1}

test params-line {a line that is not 'name = value' fails} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] "$defaults\nvx_error_pct 1.2"
    set result [catch {datasheet::params [file join $folder p]} message]
    removeDirectory params
    list $result [regexp {is not 'name = value'} $message]
} -result {1 1}

test params-unknown {a name that is no parameter of the model fails} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] "$defaults\nc_x = 1e-12"
    set result [catch {datasheet::params [file join $folder p]} message]
    removeDirectory params
    list $result [regexp {c_x is no parameter} $message]
} -result {1 1}

test params-twice {a parameter given twice fails} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] "$defaults\nc_a = 9e-12"
    set result [catch {datasheet::params [file join $folder p]} message]
    removeDirectory params
    list $result [regexp {c_a is given twice} $message]
} -result {1 1}

test params-negative {a negative bank capacitance fails} -body {
    set folder [makeDirectory params]
    write_file [file join $folder p] [regsub {c_b = 2.5e-12} $defaults {c_b = -2.5e-12}]
    set result [catch {datasheet::params [file join $folder p]} message]
    removeDirectory params
    list $result [regexp {not a capacitance} $message]
} -result {1 1}

# -----------------------------------------------------------------------------
# Power by supply
# -----------------------------------------------------------------------------

proc power_runs {folder values} {
    foreach {corner range vdd vddd vr vth total} $values {
        set log [file join $folder power_${range}_$corner spec power_$range $corner post.log]
        write_file $log "power_vdd_uw = $vdd\npower_vddd_uw = $vddd\npower_vr_uw = $vr\npower_vth_uw = $vth\ntotal_uw = $total"
    }
}

test power-known {known answer: one row for each corner and range, supplies in order} -body {
    set folder [makeDirectory power]
    power_runs $folder {tt a 0.34 0.001 2.04 0.0001 2.3811 tt b 0.40 0.002 0.49 0.0 0.892}
    set rows [datasheet::power [file join $folder power.dat] $folder tt]
    set handle [open [file join $folder power.dat]]
    set header [gets $handle]
    close $handle
    removeDirectory power
    list $header $rows
} -result {{# corner range vdd vddd vr vth total (uW)} {{tt A 0.34 0.001 2.04 0.0001 2.3811} {tt B 0.40 0.002 0.49 0.0 0.892}}}

test power-sum {a total that is not the sum of the supplies fails} -body {
    set folder [makeDirectory power]
    power_runs $folder {tt a 0.34 0.001 2.04 0.0001 4.7622 tt b 0.40 0.002 0.49 0.0 0.892}
    set result [catch {datasheet::power [file join $folder power.dat] $folder tt} message]
    removeDirectory power
    list $result [regexp {add to} $message]
} -result {1 1}

test power-missing {a corner without its run fails} -body {
    set folder [makeDirectory power]
    power_runs $folder {tt a 0.34 0.001 2.04 0.0001 2.3811 tt b 0.40 0.002 0.49 0.0 0.892}
    set result [catch {datasheet::power [file join $folder power.dat] $folder {tt fast_hot}} message]
    removeDirectory power
    list $result [regexp {no file at .*power_a_fast_hot} $message]
} -result {1 1}

test power-garbled {a supply printed twice fails} -body {
    set folder [makeDirectory power]
    power_runs $folder {tt a 0.34 0.001 2.04 0.0001 2.3811 tt b 0.40 0.002 0.49 0.0 0.892}
    set log [file join $folder power_a_tt spec power_a tt post.log]
    set handle [open $log a]
    puts $handle "power_vr_uw = 1.0"
    close $handle
    set result [catch {datasheet::power [file join $folder power.dat] $folder tt} message]
    removeDirectory power
    list $result [regexp {2 values of power_vr_uw} $message]
} -result {1 1}

# -----------------------------------------------------------------------------
# Offset samples
# -----------------------------------------------------------------------------

proc offset_runs {folder values} {
    set i 0
    foreach value $values {
        incr i
        write_file [file join $folder tt_sample_$i run.log] "offset_mv = $value"
    }
}

test offset-known {known answer: mean and sigma of four samples} -body {
    # mean 1, deviations -3 -1 1 3, sigma sqrt(20/3) = 2.582
    set folder [makeDirectory offset]
    offset_runs $folder {-2 0 2 4}
    set result [datasheet::offset [file join $folder offset.dat] $folder 4]
    set handle [open [file join $folder offset.dat]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    removeDirectory offset
    list $result [lsort -real [lrange $lines 1 end]]
} -result {{offset_mean_mv 1.000 offset_sigma_mv 2.582 offset_low_mv -6.746 offset_high_mv 8.746} {-2 0 2 4}}

test offset-sign {a negative offset stays negative in the mean} -body {
    set folder [makeDirectory offset]
    offset_runs $folder {-5 -6 -7 -6}
    set result [datasheet::offset [file join $folder offset.dat] $folder 4]
    removeDirectory offset
    dict get $result offset_mean_mv
} -result -6.000

test offset-count {fewer samples than asked for fail} -body {
    set folder [makeDirectory offset]
    offset_runs $folder {-2 0 2}
    set result [catch {datasheet::offset [file join $folder offset.dat] $folder 4} message]
    removeDirectory offset
    list $result [regexp {3 samples where 4} $message]
} -result {1 1}

test offset-stopped {a sample whose run printed no offset fails} -body {
    set folder [makeDirectory offset]
    offset_runs $folder {-2 0 2 4}
    write_file [file join $folder tt_sample_3 run.log] "Error: the run at vin = 1.2 V stopped early"
    set result [catch {datasheet::offset [file join $folder offset.dat] $folder 4} message]
    removeDirectory offset
    list $result [regexp {0 values of offset_mv} $message]
} -result {1 1}

# -----------------------------------------------------------------------------
# Raw valid
# -----------------------------------------------------------------------------

# raw rises rise_ns after the edge middle at 2T and falls fall_ns after 8T,
# each with a 2 ns ramp centred there
proc raw_table {rise_ns fall_ns} {
    set period [expr {1.0 / 32768}]
    set rows [list {0 0 1.2 1.5}]
    set up [expr {2 * $period + 2.5e-9 + $rise_ns * 1e-9}]
    set down [expr {8 * $period + 2.5e-9 + $fall_ns * 1e-9}]
    lappend rows [list [expr {$up - 1e-9}] 0 1.2 1.5] [list [expr {$up + 1e-9}] 1.2 1.2 1.0]
    lappend rows [list [expr {$down - 1e-9}] 1.2 1.2 1.0] [list [expr {$down + 1e-9}] 0 1.2 1.5]
    lappend rows {380e-6 0 1.2 1.5}
    return [dict create names {time raw vddd top} rows $rows]
}

test raw-known {known answer: rise 150 ns and fall 120 ns after the edges} -body {
    datasheet::raw_valid [raw_table 150 120]
} -result {raw_rise_ns 150.00 raw_fall_ns 120.00 raw_valid_ns 150.00}

test raw-worst-fall {the later fall is the worst} -body {
    dict get [datasheet::raw_valid [raw_table 90 175]] raw_valid_ns
} -result 175.00

test raw-inverted {raw that falls at 2T does not count as a rise} -body {
    set table [raw_table 150 120]
    set rows [lmap row [dict get $table rows] {
        lassign $row t raw vddd top
        list $t [expr {1.2 - $raw}] $vddd $top
    }]
    datasheet::raw_valid [dict create names {time raw vddd top} rows $rows]
} -returnCodes error -match glob -result {raw does not rise through 0.6 *}

test raw-missing-table {a timing run without its table fails} -body {
    set folder [makeDirectory timing]
    write_file [file join $folder clockgen_tt spec clockgen tt run.log] \
        "dead_rise_ns = 14.7\ndead_fall_ns = 14.8\nstrobe_width_ns = 81\nreset_to_p2_ns = 74"
    write_file [file join $folder resolve_tt spec resolve tt run.log] "resolve_ns = 5.2e+00"
    set result [catch {datasheet::timing [file join $folder timing.dat] $folder tt} message]
    removeDirectory timing
    list $result [regexp {no table at} $message]
} -result {1 1}

test timing-known {known answer: clock generator figures and raw valid in one row} -body {
    set folder [makeDirectory timing]
    write_file [file join $folder clockgen_tt spec clockgen tt run.log] \
        "dead_rise_ns = 14.7\ndead_fall_ns = 14.8\nstrobe_width_ns = 81\nreset_to_p2_ns = 74"
    write_file [file join $folder resolve_tt spec resolve tt run.log] "resolve_ns = 5.2e+00"
    set table [raw_table 150 120]
    set lines [list "time raw vddd top"]
    foreach row [dict get $table rows] {
        lappend lines [join $row { }]
    }
    write_file [file join $folder top_a_tt spec top_a tt top.dat] [join $lines \n]
    set rows [datasheet::timing [file join $folder timing.dat] $folder tt]
    removeDirectory timing
    set rows
} -result {{tt 14.7 14.8 81 74 5.2e+00 150.00 120.00 150.00}}

test timing-missing-resolve {a corner without its resolve run fails} -body {
    set folder [makeDirectory timing]
    write_file [file join $folder clockgen_tt spec clockgen tt run.log] \
        "dead_rise_ns = 14.7\ndead_fall_ns = 14.8\nstrobe_width_ns = 81\nreset_to_p2_ns = 74"
    set result [catch {datasheet::timing [file join $folder timing.dat] $folder tt} message]
    removeDirectory timing
    list $result [regexp {no file at .*resolve_tt} $message]
} -result {1 1}

test usage {an unknown command fails} -body {
    lassign [run_script plot] status output
    list $status [regexp {usage} $output]
} -result {1 1}

cleanupTests
