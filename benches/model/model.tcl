# =============================================================================
# model.tcl : model parameters from block runs, and Vx against transistors
# =============================================================================

namespace eval model {
    variable vr 1.5

    # whole-circuit comparison points: range, untouched and touched electrode
    variable states {a 10e-12 20e-12  b 2.5e-12 5e-12}

    # parameters of cotap_model, in the order of the parameter file
    variable names {c_a c_b c_top_a c_top_b c_pad q_a q_b v_trip}
}

# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------

proc model::read_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc model::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$where: '$text' is not a number"
    }
    return $text
}

# the one value printed as 'name = value'
proc model::value {text name} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)\\s*$" $text]
    if {[llength $found] == 0} {
        error "no line '$name = ...'"
    }
    if {[llength $found] > 2} {
        error "'$name' is printed [expr {[llength $found] / 2}] times"
    }
    return [number [lindex $found 1] $name]
}

# points 'point RANGE CP VX' of the block run, as a dict of {cp vx} lists
proc model::points {text} {
    set result [dict create]
    foreach {- range cp vx} [regexp -all -inline -line {^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text] {
        if {$range ni {a b}} {
            error "point of an unknown range '$range'"
        }
        number $cp "point $range"
        number $vx "point $range $cp"
        if {$cp <= 0 || $vx <= 0} {
            error "point $range: cp $cp and vx $vx must be positive"
        }
        dict lappend result $range [list $cp $vx]
    }
    foreach range {a b} {
        if {![dict exists $result $range] || [llength [dict get $result $range]] < 2} {
            error "fewer than two points in range $range"
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Charge balance
# -----------------------------------------------------------------------------
# Vx = N/(D + cp), with N = (2 C + c_top) vr + q and D = C + c_top + c_pad,
# so 1/Vx is a straight line in cp with slope 1/N and intercept D/N.

proc model::fit {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a fit needs two points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point cp vx
        set y [expr {1.0 / $vx}]
        set sx [expr {$sx + $cp}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $cp * $cp}]
        set sxy [expr {$sxy + $cp * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the points need two electrode values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$slope <= 0} {
        error "Vx does not fall as the electrode grows"
    }
    return [list [expr {1.0 / $slope}] [expr {$intercept / $slope}]]
}

# parameters from the fits, the bank's capacitance and the pad side
proc model::parameters {fits caps v_trip} {
    variable vr
    set result [dict create]
    foreach range {a b} {
        lassign [dict get $fits $range] charge denominator
        set bank [dict get $caps c_bank_$range]
        set top [expr {$denominator - $bank - [dict get $caps c_pad]}]
        if {$top < 0} {
            error "range $range: the fit leaves [format %.4g $top] F on top"
        }
        dict set result c_$range $bank
        dict set result c_top_$range $top
        dict set result q_$range [expr {$charge - (2.0 * $bank + $top) * $vr}]
    }
    dict set result c_pad [dict get $caps c_pad]
    dict set result v_trip $v_trip
    return $result
}

# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

# pairs of {name model transistor}; the largest relative error in percent
proc model::worst_error {pairs} {
    if {[llength $pairs] == 0} {
        error "nothing to compare"
    }
    set worst -1.0
    set where {}
    foreach pair $pairs {
        lassign $pair name modelled simulated
        if {$simulated <= 0} {
            error "$name: transistor Vx $simulated is not positive"
        }
        set error [expr {100.0 * abs($modelled - $simulated) / $simulated}]
        if {$error > $worst} {
            set worst $error
            set where $name
        }
    }
    return [list $worst $where]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The lines of a project file, with the project files that it includes read
# in and $ROOT set to the project's root. Includes of other files stay.
proc model::expand {root path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest deeper than 8 files"
    }
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root {${ROOT}} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> name]
                && [file pathtype $name] eq "relative"} {
            lappend result {*}[expand $root [file join $root $name] [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return $result
}

# An Icarus image named in sim_args is linked into the run folder under a
# lower-case name, since ngspice lowers the case of that path.
proc model::link_images {lines directory} {
    set result {}
    set count 0
    foreach line $lines {
        if {[regexp {^(\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head image tail]} {
            if {![file isfile $image]} {
                error "no compiled image $image for d_cosim (make cosim)"
            }
            set place [file join $directory cosim[incr count]]
            file delete $place
            file link -symbolic $place $image
            set line "$head./[file tail $place]$tail"
        }
        lappend result $line
    }
    return $result
}

# A run deck is the bench deck with the corner's header and cells after its
# title line, and the project files that it includes read in.
proc model::write_deck {root source target} {
    global env
    set lines [link_images [expand $root $source] [file dirname $target]]
    set handle [open $target w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
}

proc model::spice {root directory deck} {
    set name [file rootname [file tail $deck]]
    set run [file join $directory $name.sp]
    set log [file join $directory $name.log]
    write_deck $root [file join $root $deck] $run
    if {[catch {exec ngspice -b $run >& $log} message]} {
        error "$deck failed, see $log"
    }
    set text [read_log $log]
    if {[regexp -line {^.*(Error|error:|timestep too small|Unable to open).*$} $text line]} {
        error "$deck: $line"
    }
    return $text
}

proc model::icarus {root directory parameters range untouched touched} {
    set image [file join $directory model_tb_$range.vvp]
    set log [file join $directory model_tb_$range.log]
    set command [list iverilog -g2012 -o $image]
    dict for {name value} $parameters {
        lappend command -Pmodel_tb.$name=$value
    }
    lappend command -Pmodel_tb.range=[expr {$range eq "a"}]
    lappend command -Pmodel_tb.c_untouched=$untouched -Pmodel_tb.c_touched=$touched
    lappend command [file join $root benches model model_tb.sv] \
        [file join $root model cotap_model.sv] [file join $root rtl cotap_debounce.sv]
    if {[catch {exec {*}$command >& $log}]} {
        error "iverilog failed, see $log"
    }
    if {[catch {exec vvp -n $image >> $log 2>@1}]} {
        error "vvp failed, see $log"
    }
    set text [read_log $log]
    if {![regexp -line {^done$} $text]} {
        error "the model bench did not reach its end, see $log"
    }
    return $text
}

proc model::spiceinit {root directory} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set numdgt=10"
    foreach module {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $osdi $module.osdi]"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

proc model::main {} {
    global env
    variable states
    variable names
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    spiceinit $root $directory
    cd $directory

    # block runs
    set text [spice $root $directory benches/model/model_caps.sp]
    set caps [dict create]
    foreach name {c_bank_a c_bank_b c_plate_a c_plate_b c_pad} {
        dict set caps $name [value $text $name]
    }
    set text [spice $root $directory benches/model/model_block.sp]
    set points [points $text]
    set fits [dict create]
    foreach range {a b} {
        dict set fits $range [fit [dict get $points $range]]
    }
    set text [spice $root $directory benches/blocks/offset.sp]
    set v_trip [expr {[value $text offset_mv] / 1000.0}]
    set parameters [parameters $fits $caps $v_trip]

    set handle [open cotap_model.params w]
    foreach name $names {
        puts $handle [format "%-8s = %.6e" $name [dict get $parameters $name]]
    }
    close $handle

    # model against the whole circuit
    set pairs {}
    foreach {range untouched touched} $states {
        set simulated [spice $root $directory benches/model/model_top_$range.sp]
        set modelled [icarus $root $directory $parameters $range $untouched $touched]
        foreach state {untouched touched} {
            set name vx_${state}_$range
            set transistor [value $simulated vx_$state]
            set value [value $modelled vx_$state]
            lappend pairs [list $name $value $transistor]
            puts [format "%s_model = %.5f" $name $value]
            puts [format "%s_transistor = %.5f" $name $transistor]
        }
    }
    lassign [worst_error $pairs] worst where

    foreach range {a b} {
        puts [format "c_%s_pf = %.5f" $range [expr {1e12 * [dict get $parameters c_$range]}]]
        puts [format "c_top_%s_pf = %.5f" $range [expr {1e12 * [dict get $parameters c_top_$range]}]]
        puts [format "q_%s_fc = %.3f" $range [expr {1e15 * [dict get $parameters q_$range]}]]
    }
    puts [format "c_pad_pf = %.5f" [expr {1e12 * [dict get $parameters c_pad]}]]
    puts [format "v_trip_mv = %.3f" [expr {1e3 * $v_trip}]]
    puts "worst point: $where"
    puts [format "vx_error_pct = %.4f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
