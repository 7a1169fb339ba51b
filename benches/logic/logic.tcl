# =============================================================================
# logic.tcl : Icarus benches of the debounce
# =============================================================================

namespace eval logic {
    variable compiler iverilog
    variable runner   vvp
    variable sources  {model/cotap_model.sv rtl/cotap_debounce.sv}

    # bench, its figure, a count that must be above zero, and the first word
    # of the log line that each counted event prints
    variable benches {
        benches/logic/logic_tb.sv        failures         checks   FAIL
        benches/logic/logic_reset_tb.sv  unknown_outputs  samples  UNKNOWN
    }
}

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

# The debounce has no timescale of its own and inherits the model's, which
# is harmless because it holds no delay, so that warning is turned off.
proc logic::simulate {folder name files} {
    variable compiler
    variable runner
    set binary [file join $folder $name.vvp]
    set log    [file join $folder $name.log]
    set listing [file join $folder $name.compile.log]
    file delete -force $binary $log $listing

    set status [catch {
        exec $compiler -g2012 -Wall -Wno-timescale -o $binary {*}$files 2>@1
    } output]
    set handle [open $listing w]
    puts $handle $output
    close $handle
    if {$status || ![file isfile $binary]} {
        error "$name does not compile, see $listing"
    }

    set here [pwd]
    cd $folder
    set status [catch {exec $runner -n [file tail $binary] >& [file tail $log] </dev/null}]
    cd $here
    if {$status} {
        error "$name stopped with an error, see $log"
    }
    return $log
}

# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------

# Reads the summary of one bench log. The figure and the count must each
# stand exactly once as "name = N", before the line done, and the figure
# must equal the number of lines that start with the marker.
proc logic::read_log {path figure count marker} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set values {}
    set events {}
    set done 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "done"} {
            if {$done} {
                error "$path:$number: a second done line"
            }
            set done 1
            continue
        }
        if {[string match "$marker *" $line]} {
            lappend events $line
        }
        foreach name [list $figure $count] {
            if {![regexp "^\\s*$name\\M" $line]} {
                continue
            }
            if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
                error "$path:$number: garbled summary line '$line'"
            }
            if {[dict exists $values $name]} {
                error "$path:$number: a second $name line"
            }
            if {$done} {
                error "$path:$number: $name after the done line"
            }
            dict set values $name $value
        }
    }

    foreach name [list $figure $count] {
        if {![dict exists $values $name]} {
            error "$path has no line '$name = N'"
        }
    }
    if {!$done} {
        error "$path has no done line, so the bench did not reach its end"
    }
    if {[dict get $values $count] == 0} {
        error "$path: $count = 0, so the bench checked nothing"
    }
    if {[llength $events] != [dict get $values $figure]} {
        error "$path: [llength $events] $marker lines against $figure = [dict get $values $figure]"
    }
    dict set values events $events
    return $values
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc logic::main {} {
    global env
    variable benches
    variable sources
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder

    set figures {}
    foreach {bench figure count marker} $benches {
        set name [file rootname [file tail $bench]]
        set log [simulate $folder $name [list $bench {*}$sources]]
        set values [read_log $log $figure $count $marker]
        foreach line [dict get $values events] {
            puts stderr "$name: $line"
        }
        lappend figures $figure [dict get $values $figure]
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
