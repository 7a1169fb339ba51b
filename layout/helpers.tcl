# =============================================================================
# helpers.tcl : drawing helpers shared by the layout scripts
# =============================================================================

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
# Paths start from the working folder, so that a copy of the project writes
# its own build.
proc open_cell {name} {
    global cell
    set cell $name
    file mkdir [file join [pwd] build layout]
    box values 0 0 0 0
    load $name
}

proc write_cell {} {
    global cell
    select top cell
    gds write [file join [pwd] build layout $cell.gds]
}

# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------
# Four decimals, not three: the pump's wires end on half nanometres, and
# Magic's own rounding of those is what its GDS holds.
proc um {value} {
    return [format %.4fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cut {layer x y {half 0.1}} {
    square $layer $x $y $half
}

# Pads and cuts on one point, in the order given; a via layer gets a cut.
proc stack {x y layers {half 0.2}} {
    foreach layer $layers {
        if {[string match via* $layer]} {
            cut $layer $x $y
        } else {
            square $layer $x $y $half
        }
    }
}

# Diffusion with its Metal1 and contact, 0.1 and 0.15 um inside; at the ends
# in x the insets are end and end + 0.05.
proc tie {diffusion contact x1 y1 x2 y2 {end 0.1}} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1   [expr {$x1 + $end}] [expr {$y1 + 0.1}] [expr {$x2 - $end}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + $end + 0.05}] [expr {$y1 + 0.15}] \
        [expr {$x2 - $end - 0.05}] [expr {$y2 - 0.15}]
}

proc labelled {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# The index is the port's place on the schematic's subckt line.
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    labelled $name $layer $x1 $y1 $x2 $y2
    port make {*}$index
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

proc terminal {name pin} {
    goto $name/$pin
    lassign [box values] x y
    return [list $x $y]
}

# Moves an instance so that a point of its bounding box lies on x y: ll the
# lower-left corner, ul the upper-left, c the centre.
proc anchor {name corner x y} {
    lassign [bbox $name] x1 y1 x2 y2
    switch $corner {
        ll      {}
        ul      {set y [expr {$y - ($y2 - $y1)}]}
        c       {set x [expr {$x - ($x2 - $x1) / 2.0}]
                 set y [expr {$y - ($y2 - $y1) / 2.0}]}
        default {error "unknown anchor $corner"}
    }
    select cell $name
    move to [um $x] [um $y]
    select clear
    return [bbox $name]
}

# Each generated cell is renamed after the top cell, since the generator's
# name hash repeats for other sizes and a second device of that name would
# redraw the first one.
proc place {name generator corner x y args} {
    global cell
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    cellname rename [instance list celldef $name] ${cell}_[string tolower $name]
    return [anchor $name $corner $x $y]
}

# Another instance of a cell already drawn, its lower-left corner on x y.
# Magic refuses a copy on top of another, so the box goes there first.
proc place_cell {master name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $master
    identify $name
    return [bbox $name]
}

# Moves the named instances so that their tops meet, the tallest standing
# on bottom. Returns the top and the lowest bottom.
proc top_align {names bottom} {
    set tallest 0.0
    foreach name $names {
        lassign [bbox $name] x1 y1 x2 y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
    }
    set top [expr {$bottom + $tallest}]
    set lowest $top
    foreach name $names {
        lassign [anchor $name ul [lindex [bbox $name] 0] $top] x1 y1
        set lowest [expr {min($lowest, $y1)}]
    }
    return [list $top $lowest]
}

# At small widths the kit's lv nmos puts its gate contact 0.16 um from the
# drain and source contacts (M1.b, M2.b, V1.b). Such a device is drawn
# without one and gets a poly stub down to its own contact, 0.45 um below
# the diffusion.
proc own_gate {name w} {
    lassign [terminal $name D] dx dy
    lassign [terminal $name S] sx sy
    set x [expr {($dx + $sx) / 2}]
    set y [expr {$dy - $w / 2 - 0.45}]
    rect poly [expr {$x - 0.065}] $y [expr {$x + 0.065}] [expr {$dy - $w / 2}]
    square poly $x $y 0.15
    square pc $x $y 0.08
    stack $x $y {metal1 via1 metal2} 0.15
    return [list $x $y]
}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
# Channels of Metal3 tracks between rows of devices, one net a track, joined
# by vertical Metal4 links. The script sets pitch, channels (bottom first),
# channel(NAME) with the nets by track and base(NAME), the first track's y.
proc track_y {name index} {
    global base pitch
    return [expr {$base($name) + $pitch * $index}]
}

proc add_point {name net x} {
    global extent
    set key $name,$net
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

# Metal2 stub from a terminal to its net's track
proc stub {name net x y} {
    global channel stubs
    set index [lsearch -exact $channel($name) $net]
    if {$index < 0} {
        error "net $net has no track in channel $name"
    }
    set track [track_y $name $index]
    if {$track > $y} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] $y
    }
    cut via2 $x $track
    add_point $name $net $x
    lappend stubs($name,$net) $x
}

proc clear_of {x low high net} {
    global placed pitch stubs channel
    foreach {other other_low other_high} $placed {
        if {abs($x - $other) < $pitch - 0.01 && $low < $other_high + 0.5 \
                && $high > $other_low - 0.5} {
            return 0
        }
    }
    foreach name [array names channel] {
        if {![info exists stubs($name,$net)]} {
            continue
        }
        foreach stub_x $stubs($name,$net) {
            if {abs($x - $stub_x) < 0.45} {
                return 0
            }
        }
    }
    return 1
}

# A net's link starts near the middle of its points and moves aside by whole
# pitches until it clears every other link and every via2 of its own tracks.
# It may reach on to end_y, such as a tap strip, and keep to x_low..x_high.
# Returns its x, or nothing where the net needs no link.
proc link {net {end_y ""} {x_low -1e9} {x_high 1e9}} {
    global channels channel extent placed pitch
    set ys {}
    set xs {}
    foreach name $channels {
        set index [lsearch -exact $channel($name) $net]
        if {$index >= 0 && [info exists extent($name,$net)]} {
            lappend ys [track_y $name $index]
            lappend xs {*}$extent($name,$net)
        }
    }
    if {$end_y ne ""} {
        lappend ys $end_y
        lappend xs [expr {max($x_low, min($x_high, [lindex $xs 0]))}]
    }
    if {[llength $ys] < 2} {
        return
    }
    set ys [lsort -real $ys]
    set xs [lsort -real $xs]
    set low  [expr {[lindex $ys 0] - 0.15}]
    set high [expr {[lindex $ys end] + 0.15}]
    set start [expr {round(([lindex $xs 0] + [lindex $xs end]) / 0.1) * 0.05}]
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {$start + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * $pitch}]
        if {$x < $x_low + 0.3 || $x > $x_high - 0.3} {
            continue
        }
        if {[clear_of $x $low $high $net]} {
            break
        }
    }
    if {$step == 200} {
        error "no room for the link of $net"
    }
    lappend placed $x $low $high
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    foreach name $channels {
        set index [lsearch -exact $channel($name) $net]
        if {$index >= 0 && [info exists extent($name,$net)]} {
            cut via3 $x [track_y $name $index]
            add_point $name $net $x
        }
    }
    return $x
}

proc draw_tracks {} {
    global channel extent
    foreach key [array names extent] {
        lassign [split $key ,] name net
        lassign $extent($key) low high
        set y [track_y $name [lsearch -exact $channel($name) $net]]
        rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] \
            [expr {$high + 0.15}] [expr {$y + 0.15}]
    }
}
