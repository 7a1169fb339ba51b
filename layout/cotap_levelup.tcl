# =============================================================================
# cotap_levelup.tcl : layout of the 1.2 V to 3.3 V level shifter
# =============================================================================
# Two columns of devices in two domains: the lv inverter on vddd at the left,
# the hv latch and output inverters on vdd at the right. nmos row below, pmos
# row above, each domain in an n-well of its own. A ptap ring runs along the
# bottom and both sides and between the domains; the n-well ties along the
# top are the vddd and vdd rails, vss is the bottom side of the ring.

set cell cotap_levelup
set root [pwd]
file mkdir [file join $root build layout]

box values 0 0 0 0
load $cell

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Square of a via layer, centred on a point.
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Places a generated device with one corner of its own bounding box on a
# point: anchor ll puts the lower-left there, ul the upper-left. Each cell is
# renamed, since the generator's name hash repeats for other sizes.
proc place {name generator anchor x y args} {
    global cell
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    cellname rename [instance list celldef $name] ${cell}_[string tolower $name]
    lassign [bbox $name] x1 y1 x2 y2
    select cell $name
    if {$anchor eq "ul"} {
        move to [um $x] [um [expr {$y - ($y2 - $y1)}]]
    } else {
        move to [um $x] [um $y]
    }
    select clear
    return [bbox $name]
}

proc terminal {name pin} {
    goto $name/$pin
    lassign [box values] x y
    return [list $x $y]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Each row lists name, generator, width per finger, length, gate, drain and
# source, as in spice/cotap_levelup.spice. Column 0 is the vddd domain.
set pmos_row {
    invp   lv  0.6  0.13 in     inb    vddd
    loada  hv  0.3  2    nodeb  nodea  vdd
    loadb  hv  0.3  2    nodea  nodeb  vdd
    outp   hv  1.2  0.4  nodea  out    vdd
    outbp  hv  1.2  0.4  nodeb  outb   vdd
}
set nmos_row {
    invn   lv  0.3  0.13 in     inb    vss
    pulla  hv  2    0.45 in     nodea  vss
    pullb  hv  2    0.45 inb    nodeb  vss
    keep   hv  0.3  2    nodeb  nodea  vss
    outn   hv  0.6  0.45 nodea  out    vss
    outbn  hv  0.6  0.45 nodeb  outb   vss
}

# Metal3 tracks, one a net, in four channels: nmos gates below the nmos row,
# nmos and pmos drains and sources between the rows, pmos gates above.
set pitch 0.6
set gap   0.6
set channel(nmos_gate)  {in inb nodeb nodea}
set channel(nmos_drain) {vss inb nodea nodeb out outb}
set channel(pmos_drain) {vddd vdd inb nodea nodeb out outb}
set channel(pmos_gate)  {in nodeb nodea}

proc track_y {name index} {
    global base pitch
    return [expr {$base($name) + $pitch * $index}]
}

# The ptap ring: bottom strip, sides and a bar between the domains. Each
# domain keeps 1.4 um from a bar, so its n-well stays 0.62 um clear of the
# ptap (NW.f1) and the wells of the two domains 1.8 um apart (NW.b1).
set tap_low   0.0
set tap_high  0.6
set bar       0.6
set clear     1.6
set left_x1   [expr {$bar + $clear}]
# at least 3 um a domain, room for its supply link beside the source stubs
set domain_width  3.0

set base(nmos_gate) [expr {$tap_high + 0.8}]
set nmos_bottom [expr {[track_y nmos_gate [llength $channel(nmos_gate)]] + 0.4}]

set own_gates {n_invn}

# The first device of each row is the left domain's; the others follow after
# the middle bar.
proc row_place {row prefix anchor y gates} {
    global left_x1 domain_width bar clear gap pins
    set x $left_x1
    set index 0
    foreach {name kind w l gate drain source} $row {
        if {$index == 1} {
            set x [expr {max($x, $left_x1 + $domain_width) + 2 * $clear + $bar}]
        }
        set generator sg13_${kind}_${prefix}mos
        set contacts $gates
        if {"${prefix}_$name" in $::own_gates} {
            set contacts {topc 0 botc 0}
        }
        lassign [place ${prefix}_$name $generator $anchor $x $y \
            w $w l $l nf 1 {*}$contacts] x1 y1 x2 y2
        set pins(${prefix}_$name) [list G $gate D $drain S $source]
        set x [expr {$x2 + $gap}]
        incr index
    }
    return [expr {$x - $gap}]
}

set nmos_right [row_place $nmos_row n ll $nmos_bottom {topc 0 botc 1}]

# At w 0.3 the kit's lv nmos puts its gate contact 0.16 um from the drain and
# source contacts (M1.b, M2.b, V1.b), so invn is drawn without one and gets a
# poly stub down to a contact of its own, 0.45 um below the diffusion.
proc own_gate {name w} {
    global pins
    lassign [terminal $name D] dx dy
    lassign [terminal $name S] sx sy
    set x [expr {($dx + $sx) / 2}]
    set y [expr {$dy - $w / 2 - 0.45}]
    rect poly    [expr {$x - 0.065}] $y [expr {$x + 0.065}] [expr {$dy - $w / 2}]
    rect poly    [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc      [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
    rect metal2  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return [list $x $y]
}

set nmos_top 0.0
foreach {name kind w l gate drain source} $nmos_row {
    set nmos_top [expr {max($nmos_top, [lindex [bbox n_$name] 3])}]
}

set base(nmos_drain) [expr {$nmos_top + 0.8}]
set base(pmos_drain) [expr {[track_y nmos_drain [llength $channel(nmos_drain)]] + 0.2}]
set pmos_bottom_limit [expr {[track_y pmos_drain [llength $channel(pmos_drain)]] + 0.4}]

set pmos_right [row_place $pmos_row p ul 200.0 {topc 1 botc 0}]
set tallest 0.0
foreach {name kind w l gate drain source} $pmos_row {
    lassign [bbox p_$name] x1 y1 x2 y2
    set tallest [expr {max($tallest, $y2 - $y1)}]
}
set pmos_top [expr {$pmos_bottom_limit + $tallest}]
set pmos_bottom $pmos_top
foreach {name kind w l gate drain source} $pmos_row {
    lassign [bbox p_$name] x1 y1 x2 y2
    select cell p_$name
    move to [um $x1] [um [expr {$pmos_top - ($y2 - $y1)}]]
    select clear
    set pmos_bottom [expr {min($pmos_bottom, $pmos_top - ($y2 - $y1))}]
}

set base(pmos_gate) [expr {$pmos_top + 0.8}]
set ntap_low  [expr {[track_y pmos_gate [llength $channel(pmos_gate)]] + 0.4}]
set ntap_high [expr {$ntap_low + 0.6}]

# domain extents in x
set left_x2 [expr {max($left_x1 + $domain_width, [lindex [bbox p_invp] 2], [lindex [bbox n_invn] 2])}]
set mid_left  [expr {$left_x2 + $clear}]
set mid_right [expr {$mid_left + $bar}]
set right_x1   [expr {$mid_right + $clear}]
set right_x2  [expr {max($nmos_right, $pmos_right, $right_x1 + $domain_width)}]
set right_bar [expr {$right_x2 + $clear}]
set cell_right [expr {$right_bar + $bar}]

# -----------------------------------------------------------------------------
# Stubs and tracks
# -----------------------------------------------------------------------------
# A stub runs on Metal2 from a terminal to its net's track in the channel on
# its side.
proc add_point {channel_name net x} {
    global extent
    set key $channel_name,$net
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

proc stub {channel_name net x y} {
    global channel stubs
    set index [lsearch -exact $channel($channel_name) $net]
    if {$index < 0} {
        error "net $net has no track in channel $channel_name"
    }
    set track [track_y $channel_name $index]
    if {$track > $y} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] $y
    }
    cut via2 $x $track
    add_point $channel_name $net $x
    lappend stubs($channel_name,$net) $x
}

# Drain and source contacts of a narrow device get Metal1 away from the
# gate, for the minimum area (M1.d).
foreach prefix {p n} side {-1 1} {
    upvar 0 ${prefix}mos_row row
    foreach {name kind w l gate drain source} $row {
        dict for {pin value} $pins(${prefix}_$name) {
            if {$pin eq "G" && "${prefix}_$name" in $own_gates} {
                lassign [own_gate ${prefix}_$name $w] x y
            } else {
                lassign [terminal ${prefix}_$name $pin] x y
            }
            if {$pin ne "G" && $w < 0.5} {
                set y2 [expr {$y + $side * 0.3}]
                rect metal1 [expr {$x - 0.15}] [expr {min($y, $y2)}] \
                    [expr {$x + 0.15}] [expr {max($y, $y2)}]
            }
            set where [expr {$pin eq "G" ? "gate" : "drain"}]
            stub [expr {$prefix eq "p" ? "pmos_$where" : "nmos_$where"}] $value $x $y
        }
    }
}

# -----------------------------------------------------------------------------
# Links between channels
# -----------------------------------------------------------------------------
# A net with tracks in more than one channel gets a vertical Metal4 link near
# the middle of its terminals, moved aside by whole pitches until it clears
# every other link and every via2 of its own tracks. The supplies also reach
# their tap strips; vddd must land within its own domain.
set placed {}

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

set ntap_mid [expr {($ntap_low + $ntap_high) / 2}]
set tap_mid  [expr {($tap_low + $tap_high) / 2}]
set channels {nmos_gate nmos_drain pmos_drain pmos_gate}

# Each link lists its net, the x range that it must keep to (the domain of
# its tap strip) and the y of that strip, or - for a signal.
set links [list \
    vddd $left_x1  $left_x2    $ntap_mid \
    vss  0         $cell_right $tap_mid \
    vdd  $right_x1 $right_x2   $ntap_mid \
    in   0 $cell_right - inb  0 $cell_right - nodea 0 $cell_right - \
    nodeb 0 $cell_right - out 0 $cell_right - outb 0 $cell_right -]

foreach {net x_low x_high tap_y} $links {
    set ys {}
    set xs {}
    foreach name $channels {
        set index [lsearch -exact $channel($name) $net]
        if {$index >= 0 && [info exists extent($name,$net)]} {
            lappend ys [track_y $name $index]
            lappend xs {*}$extent($name,$net)
        }
    }
    if {$tap_y ne "-"} {
        lappend ys $tap_y
        lappend xs [expr {max($x_low, min($x_high, [lindex $xs 0]))}]
    }
    if {[llength $ys] < 2} {
        continue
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
    if {$tap_y ne "-"} {
        lappend stacks $x $tap_y
    }
}

foreach key [array names extent] {
    lassign [split $key ,] name net
    lassign $extent($key) low high
    set y [track_y $name [lsearch -exact $channel($name) $net]]
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] \
        [expr {$high + 0.15}] [expr {$y + 0.15}]
}

# -----------------------------------------------------------------------------
# Taps and wells
# -----------------------------------------------------------------------------
# ptap ring: bottom strip, left and right sides and the bar between the
# domains, up to the top of the wells
set cell_top [expr {$ntap_high + 0.8}]
rect hvpsd  0 $tap_low $cell_right $tap_high
rect metal1 0.1 [expr {$tap_low + 0.1}] [expr {$cell_right - 0.1}] [expr {$tap_high - 0.1}]
rect hvpsc  0.15 [expr {$tap_low + 0.15}] [expr {$cell_right - 0.15}] [expr {$tap_high - 0.15}]
foreach x [list 0 $mid_left $right_bar] {
    rect hvpsd  $x $tap_low [expr {$x + $bar}] $cell_top
    rect metal1 [expr {$x + 0.1}] [expr {$tap_low + 0.1}] [expr {$x + $bar - 0.1}] [expr {$cell_top - 0.1}]
    rect hvpsc  [expr {$x + 0.15}] [expr {$tap_low + 0.15}] [expr {$x + $bar - 0.15}] [expr {$cell_top - 0.15}]
}

# vddd well with an lv tie, vdd well with an hv tie
set well_margin 0.8
rect nwell [expr {$left_x1 - $well_margin}] $pmos_bottom \
    [expr {$left_x2 + $well_margin}] $cell_top
rect nsd    $left_x1 $ntap_low $left_x2 $ntap_high
rect metal1 [expr {$left_x1 + 0.1}] [expr {$ntap_low + 0.1}] [expr {$left_x2 - 0.1}] [expr {$ntap_high - 0.1}]
rect nsc    [expr {$left_x1 + 0.15}] [expr {$ntap_low + 0.15}] [expr {$left_x2 - 0.15}] [expr {$ntap_high - 0.15}]

rect nwell [expr {$right_x1 - $well_margin}] $pmos_bottom \
    [expr {$right_x2 + $well_margin}] $cell_top
rect hvnsd  $right_x1 $ntap_low $right_x2 $ntap_high
rect metal1 [expr {$right_x1 + 0.1}] [expr {$ntap_low + 0.1}] [expr {$right_x2 - 0.1}] [expr {$ntap_high - 0.1}]
rect hvnsc  [expr {$right_x1 + 0.15}] [expr {$ntap_low + 0.15}] [expr {$right_x2 - 0.15}] [expr {$ntap_high - 0.15}]

# supply links end in a via stack on their tap strip
proc stack {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
}
foreach {x y} $stacks {
    stack $x $y
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Signals on their Metal3 tracks, supplies on the Metal1 of their rails, in
# the order of the schematic's subckt line.
proc port_label {index port layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $port c $layer
    port make $index
}

set index 0
foreach {port name} {in nmos_gate out nmos_drain outb nmos_drain} {
    incr index
    lassign $extent($name,$port) low high
    set y [track_y $name [lsearch -exact $channel($name) $port]]
    port_label $index $port metal3 [expr {$low - 0.1}] [expr {$y - 0.1}] \
        [expr {$low + 0.1}] [expr {$y + 0.1}]
}
port_label 4 vddd metal1 [expr {$left_x1 + 0.1}] [expr {$ntap_low + 0.1}] \
    [expr {$left_x1 + 0.5}] [expr {$ntap_high - 0.1}]
port_label 5 vdd  metal1 [expr {$right_x1 + 0.1}] [expr {$ntap_low + 0.1}] \
    [expr {$right_x1 + 0.5}] [expr {$ntap_high - 0.1}]
port_label 6 vss  metal1 0.1 [expr {$tap_low + 0.1}] 0.5 [expr {$tap_high - 0.1}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
gds write [file join $root build layout $cell.gds]
quit -noprompt
