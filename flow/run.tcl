# =============================================================================
# run.tcl : stock OpenROAD flow of the debounce and its figures
# =============================================================================
#
# Run as `tclsh flow/run.tcl [WORK]` from the project's root (default WORK is
# build/flow). Every figure waits until the flow, the timing of both corners
# and the netlist have passed, so a failure prints none.

namespace eval flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable corners  {slow fast}
    variable design   cotap_debounce
    variable platform ihp-sg13g2
}

# -----------------------------------------------------------------------------
# Report reading
# -----------------------------------------------------------------------------

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$where: '$text' is not a number"
    }
    return $text
}

# worst setup and hold slack of one corner's log of report_worst_slack
proc flow::read_slacks {path} {
    set text [read_file $path]
    if {[regexp -line {^\[ERROR.*$} $text line]} {
        error "$path: $line"
    }
    set slacks {}
    foreach {check delay} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $delay (.*)\$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] lines of worst slack $delay"
        }
        dict set slacks $check [number [string trim [lindex $found 1]] "$path, $check slack"]
    }
    return $slacks
}

# violations left by the detailed router, from the route step's metrics
proc flow::read_route_violations {path} {
    set text [read_file $path]
    set key detailedroute__route__drc_errors
    set found [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]*)" $text]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] entries of $key"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "$path: $key is '$value', not a count"
    }
    return [scan $value %d]
}

# The derate must reach the routed constraints, or the slacks mean little.
proc flow::check_derate {path} {
    set text [read_file $path]
    foreach {edge value} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$edge (\\S+)\$" $text -> found]
                || [number $found "$path, $edge derate"] != $value} {
            error "$path: no set_timing_derate -$edge $value"
        }
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to pick from"
    }
    return [tcl::mathfunc::min {*}$values]
}

# slacks holds one dict of setup and hold for each corner
proc flow::figures {slacks violations} {
    set result {}
    foreach check {setup hold} {
        set values {}
        dict for {corner slack} $slacks {
            set value [dict get $slack $check]
            lappend values $value
            lappend result ${check}_slack_${corner}_ns [format %.4f $value]
        }
        lappend result ${check}_slack_ns [format %.4f [worst $values]]
    }
    lappend result route_violations $violations
    return $result
}

# -----------------------------------------------------------------------------
# Flow steps
# -----------------------------------------------------------------------------

proc flow::make {work target} {
    global env
    variable root
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work $target \
        >> [file join $work flow.log] 2>@1
}

# The slacks use the Liberty that the flow itself read, the platform's copy
# (revision 0.1.3), which is older than the kit's libs.ref (0.1.4).
proc flow::library {work corner} {
    global env
    variable root
    set name [string toupper $corner]_LIB_FILES
    set output [exec make -s -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work print-$name]
    if {![regexp -line "^$name: (.*)\$" $output -> paths] || [llength $paths] == 0} {
        error "the flow names no Liberty of the $corner corner"
    }
    foreach path $paths {
        if {![file readable $path]} {
            error "no Liberty at $path"
        }
    }
    return $paths
}

# each corner alone, in a fresh OpenROAD, on the routed design
proc flow::time_corner {work results corner} {
    set script [file join $work timing_$corner.tcl]
    set log [file join $work timing_$corner.log]
    set handle [open $script w]
    foreach path [library $work $corner] {
        puts $handle "read_liberty $path"
    }
    puts $handle "read_db [file join $results 6_final.odb]"
    puts $handle "read_sdc [file join $results 6_final.sdc]"
    puts $handle "read_spef [file join $results 6_final.spef]"
    puts $handle "report_worst_slack -max -digits 4"
    puts $handle "report_worst_slack -min -digits 4"
    puts $handle "report_checks -path_delay max -digits 4"
    puts $handle "report_checks -path_delay min -digits 4"
    close $handle
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script > $log 2>@1}]} {
        error "the timing of the $corner corner failed, see $log"
    }
    return [read_slacks $log]
}

proc flow::netlist {work results} {
    global env
    variable root
    set env(NETLIST_ODB) [file join $results 6_final.odb]
    set env(NETLIST_CELLS) [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell \
        spice sg13g2_stdcell.spice]
    set env(NETLIST_OUTPUT) [file join $work cotap_debounce.spice]
    set log [file join $work netlist.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
            [file join $root flow netlist.tcl] > $log 2>@1}]} {
        error "the netlist step failed, see $log"
    }
}

proc flow::main {arguments} {
    global env
    variable corners
    variable design
    variable platform

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {[llength $arguments] > 1} {
        error "usage: run.tcl \[WORK\]"
    }
    set work [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : "build/flow"}]]
    set home [file normalize $env(FLOW_HOME)]
    if {$work eq $home || [string first $home/ $work/] == 0} {
        error "the work folder $work lies inside FLOW_HOME"
    }

    # fresh work folder
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file delete -force [file join $work flow.log] [file join $work cotap_debounce.spice]

    # stock flow to 6_final
    if {[catch {make $work finish}]} {
        error "the flow failed, see [file join $work flow.log]"
    }
    set results [file join $work results $platform $design base]
    set logs [file join $work logs $platform $design base]
    check_derate [file join $results 6_final.sdc]
    set violations [read_route_violations [file join $logs 5_2_route.json]]

    set slacks {}
    foreach corner $corners {
        dict set slacks $corner [time_corner $work $results $corner]
    }

    netlist $work $results
    if {![file exists [file join $work cotap_debounce.spice]]} {
        error "the netlist step wrote no subcircuit"
    }

    foreach {name value} [figures $slacks $violations] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}
