# =============================================================================
# cotap_levelup.tcl : layout of the 1.2 V to 3.3 V level shifter
# =============================================================================
# Two columns of devices in two domains: the lv inverter on vddd at the left,
# the hv latch and output inverters on vdd at the right. nmos row below, pmos
# row above, each domain in an n-well of its own. A ptap ring runs along the
# bottom and both sides and between the domains; the n-well ties along the
# top are the vddd and vdd rails, vss is the bottom side of the ring.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
open_cell cotap_levelup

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
set channels {nmos_gate nmos_drain pmos_drain pmos_gate}
set channel(nmos_gate)  {in inb nodeb nodea}
set channel(nmos_drain) {vss inb nodea nodeb out outb}
set channel(pmos_drain) {vddd vdd inb nodea nodeb out outb}
set channel(pmos_gate)  {in nodeb nodea}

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

# lv nmos with a gate contact of its own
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

set nmos_top 0.0
foreach {name kind w l gate drain source} $nmos_row {
    set nmos_top [expr {max($nmos_top, [lindex [bbox n_$name] 3])}]
}

set base(nmos_drain) [expr {$nmos_top + 0.8}]
set base(pmos_drain) [expr {[track_y nmos_drain [llength $channel(nmos_drain)]] + 0.2}]
set pmos_bottom_limit [expr {[track_y pmos_drain [llength $channel(pmos_drain)]] + 0.4}]

set pmos_right [row_place $pmos_row p ul 200.0 {topc 1 botc 0}]
set names {}
foreach {name kind w l gate drain source} $pmos_row {
    lappend names p_$name
}
lassign [top_align $names $pmos_bottom_limit] pmos_top pmos_bottom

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
# its side. Drain and source contacts of a narrow device get Metal1 away
# from the gate, for the minimum area (M1.d).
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
# A net with tracks in more than one channel gets a vertical Metal4 link.
# The supplies also reach their tap strips; vddd must land within its own
# domain.
set placed {}
set ntap_mid [expr {($ntap_low + $ntap_high) / 2}]
set tap_mid  [expr {($tap_low + $tap_high) / 2}]

# Each link lists its net, the x range that it must keep to (the domain of
# its tap strip) and the y of that strip, or nothing for a signal.
set links [list \
    vddd $left_x1  $left_x2    $ntap_mid \
    vss  0         $cell_right $tap_mid \
    vdd  $right_x1 $right_x2   $ntap_mid \
    in   0 $cell_right "" inb  0 $cell_right "" nodea 0 $cell_right "" \
    nodeb 0 $cell_right "" out 0 $cell_right "" outb 0 $cell_right ""]

foreach {net x_low x_high tap_y} $links {
    set x [link $net $tap_y $x_low $x_high]
    if {$tap_y ne ""} {
        lappend stacks $x $tap_y
    }
}
draw_tracks

# -----------------------------------------------------------------------------
# Taps and wells
# -----------------------------------------------------------------------------
# ptap ring: bottom strip, left and right sides and the bar between the
# domains, up to the top of the wells
set cell_top [expr {$ntap_high + 0.8}]
tie hvpsd hvpsc 0 $tap_low $cell_right $tap_high
foreach x [list 0 $mid_left $right_bar] {
    tie hvpsd hvpsc $x $tap_low [expr {$x + $bar}] $cell_top
}

# vddd well with an lv tie, vdd well with an hv tie
set well_margin 0.8
rect nwell [expr {$left_x1 - $well_margin}] $pmos_bottom \
    [expr {$left_x2 + $well_margin}] $cell_top
tie nsd nsc $left_x1 $ntap_low $left_x2 $ntap_high

rect nwell [expr {$right_x1 - $well_margin}] $pmos_bottom \
    [expr {$right_x2 + $well_margin}] $cell_top
tie hvnsd hvnsc $right_x1 $ntap_low $right_x2 $ntap_high

# supply links end in a via stack on their tap strip
foreach {x y} $stacks {
    stack $x $y {metal1 via1 metal2 via2 metal3 via3}
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Signals on their Metal3 tracks, supplies on the Metal1 of their rails, in
# the order of the schematic's subckt line.
set index 0
foreach {port name} {in nmos_gate out nmos_drain outb nmos_drain} {
    incr index
    lassign $extent($name,$port) low high
    set y [track_y $name [lsearch -exact $channel($name) $port]]
    pin $port metal3 [expr {$low - 0.1}] [expr {$y - 0.1}] \
        [expr {$low + 0.1}] [expr {$y + 0.1}] $index
}
pin vddd metal1 [expr {$left_x1 + 0.1}] [expr {$ntap_low + 0.1}] \
    [expr {$left_x1 + 0.5}] [expr {$ntap_high - 0.1}] 4
pin vdd metal1 [expr {$right_x1 + 0.1}] [expr {$ntap_low + 0.1}] \
    [expr {$right_x1 + 0.5}] [expr {$ntap_high - 0.1}] 5
pin vss metal1 0.1 [expr {$tap_low + 0.1}] 0.5 [expr {$tap_high - 0.1}] 6

write_cell
quit -noprompt
