# =============================================================================
# rules.test : tests of the LU.b and wide-line spacing script
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.py]
set draw   [file join $root tests cases rules_draw.py]
set python $env(PYTHON_EXE)
set folder [makeDirectory rules_[pid]]

# -----------------------------------------------------------------------------
# Drawing and measuring
# -----------------------------------------------------------------------------
proc draw {name args} {
    global python draw folder
    set path [file join $folder $name.gds]
    exec $python $draw $path {*}[concat {*}$args] 2>@1
    return $path
}

# status, figures of the total and the violation lines of one script run
proc rules {args} {
    global python script
    set status [catch {exec $python $script {*}$args 2>@1} output]
    set figures {}
    set where {}
    set total 0
    foreach line [split $output \n] {
        if {$line eq "total"} {
            set total 1
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] && $total} {
            dict set figures $name $value
        } elseif {[string match "violation *" $line]} {
            lappend where [lrange $line 1 6]
        }
    }
    return [list $status $figures $where $output]
}

proc figure {result name} {
    dict get [lindex $result 1] $name
}

proc near {value expected} {
    expr {abs($value - $expected) <= 0.0015}
}

# a name = number line anywhere in the output
proc any_figure {result} {
    regexp -line {^\s*\w+\s*=} [lindex $result 3]
}

# substrate tie of 2 um with its pSD
proc tie {x y} {
    list Activ $x $y [expr {$x + 2}] [expr {$y + 2}] \
        pSD [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 2.2}] [expr {$y + 2.2}]
}

# substrate ring of 2 um with its pSD, inner edge from x0 y0 to x1 y1
proc ring {x0 y0 x1 y1} {
    set boxes {}
    foreach {a b c d} [list $x0 [expr {$y0 - 2}] $x1 $y0  $x0 $y1 $x1 [expr {$y1 + 2}] \
                           [expr {$x0 - 2}] [expr {$y0 - 2}] $x0 [expr {$y1 + 2}] \
                           $x1 [expr {$y0 - 2}] [expr {$x1 + 2}] [expr {$y1 + 2}]] {
        lappend boxes Activ $a $b $c $d pSD [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    return $boxes
}

proc nplus {x0 y0 x1 y1} {
    list Activ $x0 $y0 $x1 $y1
}

# wide line at x = 0, neighbour of 0.2 um (2 um on TopMetal2) on one side
proc beside {layer width run space side} {
    set neighbour [expr {$layer eq "TopMetal2" ? 2.0 : 0.2}]
    set wide [list $layer 0 0 $width [expr {$run + 2}]]
    if {$side eq "right"} {
        set x0 [expr {$width + $space}]
        set x1 [expr {$x0 + $neighbour}]
    } else {
        set x1 [expr {-$space}]
        set x0 [expr {$x1 - $neighbour}]
    }
    concat $wide [list $layer $x0 1 $x1 [expr {1 + $run}]]
}

proc spaced {layer width run space {side right}} {
    rules [draw case_[incr ::cases] [beside $layer $width $run $space $side]]
}

# -----------------------------------------------------------------------------
# LU.b known answers
# -----------------------------------------------------------------------------
test lub-19 {N+ area reaching 19 um from the tie passes} -body {
    set result [rules [draw lub_19 [tie 0 0] [nplus 17 0 21 2]]]
    list [lindex $result 0] [figure $result lub_violations] [near [figure $result lub_worst_um] 19.0]
} -result {0 0 1}

test lub-21 {N+ area reaching 21 um from the tie fails beyond 22 um} -body {
    set result [rules [draw lub_21 [tie 0 0] [nplus 17 0 23 2]]]
    list [lindex $result 0] [figure $result lub_violations] [near [figure $result lub_worst_um] 21.0] \
        [lindex $result 2]
} -result {0 1 1 {{LU.b Activ 22.000 0.000 23.000 2.000}}}

test lub-edge {20.000 um passes and 20.005 um fails} -body {
    set inside [rules [draw lub_20 [tie 0 0] [nplus 17 0 22 2]]]
    set beyond [rules [draw lub_20p [tie 0 0] [nplus 17 0 22.005 2]]]
    list [figure $inside lub_violations] [near [figure $inside lub_worst_um] 20.0] \
        [figure $beyond lub_violations] [near [figure $beyond lub_worst_um] 20.005]
} -result {0 1 1 1}

test lub-diagonal {reach is the true distance, 19.9 um passes and 20.1 um fails on a diagonal} -body {
    set inside [rules [draw lub_d199 [tie 0 0] [nplus 10 10 13.94 17.92]]]
    set beyond [rules [draw lub_d201 [tie 0 0] [nplus 10 10 14.06 18.08]]]
    list [figure $inside lub_violations] [near [figure $inside lub_worst_um] 19.9] \
        [figure $beyond lub_violations] [near [figure $beyond lub_worst_um] 20.1]
} -result {0 1 1 1}

test lub-order {two far N+ areas on either side, worst is 25 um in both orders} -body {
    set left  [rules [draw lub_left  [tie 0 0] [nplus -25 0 -21 2] [nplus 20 0 23 2]]]
    set right [rules [draw lub_right [tie 0 0] [nplus -21 0 -19 2] [nplus 20 0 27 2]]]
    list [figure $left lub_violations] [near [figure $left lub_worst_um] 25.0] \
        [figure $right lub_violations] [near [figure $right lub_worst_um] 25.0]
} -result {2 1 2 1}

test lub-nwell {N+ inside an n-well does not count} -body {
    set result [rules [draw lub_nwell [tie 0 0] [nplus 5 0 7 2] [nplus 30 0 34 2] {NWell 29 -1 35 3}]]
    list [figure $result lub_violations] [near [figure $result lub_worst_um] 5.0]
} -result {0 1}

test lub-ptap-nwell {P+ inside an n-well is no substrate tie} -body {
    set result [rules [draw lub_ptap_nwell [tie 0 0] {NWell -1 -1 3 3} [tie 40 0] [nplus 6 0 8 2]]]
    list [figure $result lub_violations] [near [figure $result lub_worst_um] 34.0]
} -result {1 1}

test lub-ring {N+ in a ring, farthest at its centre, 19 um passes and 21 um fails} -body {
    set inside [rules [draw lub_ring19 [ring 0 0 38 38] [nplus 18 18 20 20]]]
    set beyond [rules [draw lub_ring21 [ring 0 0 42 42] [nplus 20 20 22 22]]]
    list [figure $inside lub_violations] [near [figure $inside lub_worst_um] 19.0] \
        [figure $beyond lub_violations] [near [figure $beyond lub_worst_um] 21.0]
} -result {0 1 1 1}

test lub-hierarchy {a tie in a placed subcell counts at its placed position} -body {
    set result [rules [draw lub_child [nplus 60 0 71 2] child 50 0 [tie 0 0]]]
    list [figure $result lub_violations] [near [figure $result lub_worst_um] 19.0]
} -result {0 1}

test lub-no-tie {N+ with no tie at all is a violation} -body {
    set result [rules [draw lub_none [nplus 0 0 2 2]]]
    list [lindex $result 0] [figure $result lub_violations] [figure $result lub_worst_um]
} -result {0 1 inf}

# -----------------------------------------------------------------------------
# Metal1 wide-line spacing
# -----------------------------------------------------------------------------
# The marker reaches past the run by sqrt(0.22^2 - 0.21^2) = 0.066 um at each
# end, since the metrics are Euclidean.
test m1-known {0.31 um line, neighbour at 0.21 um fails and at 0.23 um passes over 1.1 um} -body {
    set close [spaced Metal1 0.31 1.1 0.21]
    set clear [spaced Metal1 0.31 1.1 0.23]
    list [figure $close wide_space_violations] [near [figure $close wide_space_shortfall_um] 0.01] \
        [lindex $close 2] [figure $clear wide_space_violations] [figure $clear wide_space_shortfall_um]
} -result {1 1 {{M1.e Metal1 0.310 0.934 0.520 2.166}} 0 0.000}

test m1-below {a 0.29 um line or a 0.9 um run at 0.21 um passes} -body {
    list [figure [spaced Metal1 0.29 1.1 0.21] wide_space_violations] \
        [figure [spaced Metal1 0.31 0.9 0.21] wide_space_violations]
} -result {0 0}

test m1-width-edge {0.300 um is not wide and 0.305 um is} -body {
    list [figure [spaced Metal1 0.300 1.1 0.21] wide_space_violations] \
        [figure [spaced Metal1 0.305 1.1 0.21] wide_space_violations]
} -result {0 1}

test m1-run-edge {a run of 1.000 um passes and 1.005 um fails} -body {
    list [figure [spaced Metal1 0.31 1.000 0.21] wide_space_violations] \
        [figure [spaced Metal1 0.31 1.005 0.21] wide_space_violations]
} -result {0 1}

test m1-space-edge {0.220 um passes and 0.215 um fails} -body {
    set fail [spaced Metal1 0.31 1.1 0.215]
    list [figure [spaced Metal1 0.31 1.1 0.220] wide_space_violations] \
        [figure $fail wide_space_violations] [near [figure $fail wide_space_shortfall_um] 0.005]
} -result {0 1 1}

test m1-sides {the wide line left and right of the narrow one} -body {
    set left  [spaced Metal1 0.31 1.1 0.21 right]
    set right [spaced Metal1 0.31 1.1 0.21 left]
    list [figure $left wide_space_violations] [figure $right wide_space_violations] [lindex $right 2]
} -result {1 1 {{M1.e Metal1 -0.210 0.934 0.000 2.166}}}

# Markers come out from the bottom up, so the larger shortfall is first in one
# layout and last in the other.
test m1-worst-order {two violations of 0.02 and 0.01 um, worst 0.02 um in both orders} -body {
    set first  [rules [draw m1_first  {Metal1 0 0 0.31 6 Metal1 -0.4 1 -0.2 2.1 Metal1 0.52 3 0.72 4.1}]]
    set second [rules [draw m1_second {Metal1 0 0 0.31 6 Metal1 -0.4 3 -0.2 4.1 Metal1 0.52 1 0.72 2.1}]]
    list [figure $first wide_space_violations] [near [figure $first wide_space_shortfall_um] 0.02] \
        [figure $second wide_space_violations] [near [figure $second wide_space_shortfall_um] 0.02]
} -result {2 1 2 1}

test m1-stepped {a stepped neighbour is one violation at its closest space, either step lower} -body {
    set lower [rules [draw m1_lower {Metal1 0 0 0.31 6 Metal1 0.51 1 0.71 2.1 Metal1 0.52 2.1 0.72 3.2}]]
    set upper [rules [draw m1_upper {Metal1 0 0 0.31 6 Metal1 0.52 1 0.72 2.1 Metal1 0.51 2.1 0.71 3.2}]]
    list [figure $lower wide_space_violations] [regexp -inline {space \S+} [lindex $lower 3]] \
        [near [figure $lower wide_space_shortfall_um] 0.02] \
        [figure $upper wide_space_violations] [regexp -inline {space \S+} [lindex $upper 3]] \
        [near [figure $upper wide_space_shortfall_um] 0.02]
} -result {1 {{space 0.200}} 1 1 {{space 0.200}} 1}

test m1-both-wide {two wide lines at 0.21 um are one violation} -body {
    set result [rules [draw m1_both {Metal1 0 0 0.31 3 Metal1 0.52 1 0.83 2.1}]]
    list [figure $result wide_space_violations] [near [figure $result wide_space_shortfall_um] 0.01]
} -result {1 1}

test m1-notch {a notch of 0.21 um between two arms of one polygon, both wide or one wide} -body {
    set both [rules [draw m1_notch_wide {Metal1 0 0 0.31 3 Metal1 0.52 0 0.83 3 Metal1 0 0 0.83 0.5}]]
    set one  [rules [draw m1_notch_one  {Metal1 0 0 0.31 3 Metal1 0.52 0 0.72 3 Metal1 0 0 0.72 0.5}]]
    set thin [rules [draw m1_notch_thin {Metal1 0 0 0.29 3 Metal1 0.50 0 0.70 3 Metal1 0 0 0.70 0.5}]]
    list [figure $both wide_space_violations] [figure $one wide_space_violations] \
        [figure $thin wide_space_violations]
} -result {1 1 0}

test m1-alone {a wide line with no neighbour has no violation} -body {
    set result [rules [draw m1_alone {Metal1 0 0 12 12 Metal1 20 0 20.31 5}]]
    list [figure $result wide_space_violations] [figure $result wide_space_shortfall_um]
} -result {0 0.000}

# -----------------------------------------------------------------------------
# Metal2 to Metal5 wide-line spacing
# -----------------------------------------------------------------------------
test mn-known {0.395 um line at 0.235 um fails, 0.39 um or 0.24 um passes, Metal2 to Metal5} -body {
    set found {}
    foreach layer {Metal2 Metal3 Metal4 Metal5} {
        set close [spaced $layer 0.395 1.1 0.235]
        lappend found [figure $close wide_space_violations] [lindex $close 2 0 0] \
            [near [figure $close wide_space_shortfall_um] 0.005] \
            [figure [spaced $layer 0.390 1.1 0.235] wide_space_violations] \
            [figure [spaced $layer 0.395 1.1 0.240] wide_space_violations] \
            [figure [spaced $layer 0.395 1.000 0.235] wide_space_violations]
    }
    set found
} -result {1 M2.e 1 0 0 0 1 M3.e 1 0 0 0 1 M4.e 1 0 0 0 1 M5.e 1 0 0 0}

test mn-m1-limit {0.23 um on Metal2 fails where Metal1 would pass} -body {
    list [figure [spaced Metal2 0.4 1.1 0.23] wide_space_violations] \
        [figure [spaced Metal1 0.4 1.1 0.23] wide_space_violations]
} -result {1 0}

# -----------------------------------------------------------------------------
# Lines and runs above 10 um
# -----------------------------------------------------------------------------
test wide10-known {10.01 um line over 10.01 um at 0.59 um fails and at 0.6 um passes} -body {
    set found {}
    foreach layer {Metal1 Metal3} rule {M1.f M3.f} {
        set close [spaced $layer 10.01 10.01 0.59]
        lappend found [figure $close wide_space_violations] [lindex $close 2 0 0] \
            [near [figure $close wide_space_shortfall_um] 0.01] \
            [figure [spaced $layer 10.01 10.01 0.60] wide_space_violations]
    }
    set found
} -result {1 M1.f 1 0 1 M3.f 1 0}

test wide10-edge {width or run of 10.000 um keeps the 0.22 um limit, 10.005 um takes 0.6 um} -body {
    list [figure [spaced Metal2 10.000 10.005 0.59] wide_space_violations] \
        [figure [spaced Metal2 10.005 10.000 0.59] wide_space_violations] \
        [figure [spaced Metal2 10.005 10.005 0.59] wide_space_violations] \
        [figure [spaced Metal2 10.005 10.005 0.595] wide_space_violations] \
        [figure [spaced Metal2 10.005 10.005 0.600] wide_space_violations]
} -result {0 0 1 1 0}

# -----------------------------------------------------------------------------
# TopMetal2
# -----------------------------------------------------------------------------
test tm2-known {5.01 um line over 50.01 um at 4.99 um fails and at 5 um passes} -body {
    set close [spaced TopMetal2 5.01 50.01 4.99]
    list [figure $close wide_space_violations] [lindex $close 2 0 0] \
        [near [figure $close wide_space_shortfall_um] 0.01] \
        [figure [spaced TopMetal2 5.01 50.01 5.0] wide_space_violations]
} -result {1 TM2.bR 1 0}

test tm2-edge {width of 5.000 um or run of 50.000 um passes, 5.005 and 50.005 um fail} -body {
    list [figure [spaced TopMetal2 5.000 50.005 4.995] wide_space_violations] \
        [figure [spaced TopMetal2 5.005 50.000 4.995] wide_space_violations] \
        [figure [spaced TopMetal2 5.005 50.005 4.995] wide_space_violations]
} -result {0 0 1}

test tm2-inductor {a wide TopMetal2 line under the inductor marker is left out} -body {
    set boxes [concat [beside TopMetal2 5.01 50.01 4.99 right] {IND -1 -1 6.01 53.01}]
    figure [rules [draw tm2_ind $boxes]] wide_space_violations
} -result 0

# -----------------------------------------------------------------------------
# Several files
# -----------------------------------------------------------------------------
test files-order {the totals add the counts and keep the worst in both orders} -body {
    set near_tie [draw files_a [tie 0 0] [nplus 17 0 23 2] {Metal1 0 0 0.31 3 Metal1 0.52 1 0.72 2.1}]
    set far_tie  [draw files_b [tie 0 0] [nplus 17 0 27 2] {Metal1 0 0 0.31 3 Metal1 0.50 1 0.70 2.1}]
    set found {}
    foreach order [list [list $near_tie $far_tie] [list $far_tie $near_tie]] {
        set result [rules {*}$order]
        lappend found [figure $result lub_violations] [near [figure $result lub_worst_um] 25.0] \
            [figure $result wide_space_violations] [near [figure $result wide_space_shortfall_um] 0.03]
    }
    set found
} -result {2 1 2 1 2 1 2 1}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
test input-missing {a missing GDS fails and prints no figure, good files beside it included} -body {
    set good [draw input_good [tie 0 0] [nplus 5 0 7 2]]
    set result [rules $good [file join $folder absent.gds]]
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

test input-garbled {a text file named .gds fails and prints no figure} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "HEADER 600 BGNLIB not a stream"
    close $handle
    set result [rules $path]
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

test input-truncated {a GDS cut in half fails and prints no figure} -body {
    set whole [draw input_whole [tie 0 0] [nplus 5 0 7 2] {Metal1 0 0 1 1}]
    set handle [open $whole rb]
    set data [read $handle]
    close $handle
    set path [file join $folder truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    set result [rules $path]
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

test input-zero {a file of zero bytes fails and prints no figure} -body {
    set path [file join $folder zero.gds]
    close [open $path w]
    set result [rules $path]
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

test input-no-cell {a GDS with no top cell fails and prints no figure} -body {
    set result [rules [draw input_nocell nocell]]
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

test input-empty {a GDS whose top cell holds nothing fails and prints no figure} -body {
    set result [rules [draw input_empty]]
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

test input-strange-layer {a layer that the kit does not define fails and prints no figure} -body {
    set result [rules [draw input_strange [tie 0 0] {1/99 0 0 1 1}]]
    list [lindex $result 0] [any_figure $result] [string match "*layer map mismatch*" [lindex $result 3]]
} -result {1 0 1}

test input-kit-map {a kit layer table that disagrees with the script fails and prints no figure} -body {
    set kit [file join $folder kit ihp-sg13g2 libs.tech klayout tech]
    file mkdir $kit
    set handle [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
    set table [read $handle]
    close $handle
    set handle [open [file join $kit sg13g2.lyp] w]
    puts -nonewline $handle [string map {<source>1/0</source> <source>2/0</source>} $table]
    close $handle
    set path [draw input_kit [tie 0 0] [nplus 5 0 7 2]]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $folder kit]
    set result [rules $path]
    set env(PDK_ROOT) $saved
    list [lindex $result 0] [any_figure $result] [string match "*layer map mismatch*Activ*" [lindex $result 3]]
} -result {1 0 1}

test input-kit-missing {no kit layer table fails and prints no figure} -body {
    set path [draw input_nokit [tie 0 0] [nplus 5 0 7 2]]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $folder nokit]
    set result [rules $path]
    set env(PDK_ROOT) $saved
    list [lindex $result 0] [any_figure $result]
} -result {1 0}

removeDirectory [file tail $folder]
cleanupTests
