# =============================================================================
# cotap_comparator.tcl : StrongARM comparator layout in Magic
# =============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
open_cell cotap_comparator

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Each row lists name, width, length, gate, drain and source. A dummy has all
# three on the supply, so LVS drops it.
set pmos_row {
    stp     1    0.4  strobe   strobeb  vdd
    tail    0.5  2    strobeb  tail     vdd
    dpin_l  4    1    vdd      vdd      vdd
    inn_a   4    1    inn      dinn     tail
    inp_a   4    1    inp      dinp     tail
    inp_b   4    1    inp      dinp     tail
    inn_b   4    1    inn      dinn     tail
    dpin_r  4    1    vdd      vdd      vdd
    dplat_l 1    0.4  vdd      vdd      vdd
    lpn_a   1    0.4  latp     latn     dinn
    lpp_a   1    0.4  latn     latp     dinp
    lpp_b   1    0.4  latn     latp     dinp
    lpn_b   1    0.4  latp     latn     dinn
    dplat_r 1    0.4  vdd      vdd      vdd
    bpp     1    0.4  latp     setb     vdd
    bnp     1    0.4  latn     rstb     vdd
    sp1     1    0.4  setb     q        vdd
    sp2     1    0.4  qb       q        vdd
    rp1     1    0.4  rstb     qb       vdd
    rp2     1    0.4  q        qb       vdd
    op      1    0.4  qb       dec      vdd
    dp      1    0.4  q        dummy    vdd
}

# The nmos rows name the pmos device that each sits under where the row has
# room, so the latch and the output latch keep their wires short.
set nmos_row {
    stn     0.5  1    strobe   strobeb  vss   stp
    rdp     0.5  0.45 strobeb  dinp     vss   dpin_r
    rdn     0.5  0.45 strobeb  dinn     vss   -
    dnlat_l 1    0.45 vss      vss      vss   dplat_l
    lnn_a   1    0.45 latp     latn     vss   lpn_a
    lnp_a   1    0.45 latn     latp     vss   lpp_a
    lnp_b   1    0.45 latn     latp     vss   lpp_b
    lnn_b   1    0.45 latp     latn     vss   lpn_b
    dnlat_r 1    0.45 vss      vss      vss   dplat_r
    rlp     0.5  0.45 strobeb  latp     vss   -
    rln     0.5  0.45 strobeb  latn     vss   -
    bpn     0.5  0.45 latp     setb     vss   -
    bnn     0.5  0.45 latn     rstb     vss   -
    sn1     1    0.45 setb     q        setn  sp1
    sn2     1    0.45 qb       setn     vss   sp2
    rn1     1    0.45 rstb     qb       rstn  rp1
    rn2     1    0.45 q        rstn     vss   rp2
    on      0.5  0.45 qb       dec      vss   op
    dn      0.5  0.45 q        dummy    vss   dp
}

# Tracks on Metal3, one a net, in four channels: pmos gates above the pmos
# row, pmos and nmos drains between the rows, nmos gates below the nmos row.
# The two sides of the latch and of the pair never share a track edge.
set pitch   0.7
set gap_n   0.6

set channels {nmos_gate nmos_drain pmos_drain pmos_gate}
set channel(nmos_gate)  {vss strobe latp strobeb latn setb qb rstb q}
set channel(nmos_drain) {vss dinp strobeb dinn latp setb latn rstb q setn qb rstn dec dummy inn}
set channel(pmos_drain) {vdd dinp tail dinn latp setb latn rstb q qb dec dummy strobeb}
set channel(pmos_gate)  {vdd inp strobe inn strobeb latn setb latp qb rstb q}

set tap_low   0.0
set tap_high  0.6

# pmos row first, high up, so the nmos row can follow its x positions; it
# moves down once the nmos row height is known
set x 0.0
foreach {name w l gate drain source} $pmos_row {
    lassign [place p_$name sg13_hv_pmos ul $x 200.0 \
        w $w l $l nf 1 topc 1 botc 0] x1 y1 x2 y2
    set pins(p_$name) [list G $gate D $drain S $source]
    set centre(p_$name) [expr {($x1 + $x2) / 2}]
    set x $x2
}
set pmos_right $x

set base(nmos_gate) [expr {$tap_high + 0.8}]
set nmos_bottom [expr {[track_y nmos_gate [llength $channel(nmos_gate)]] + 0.4}]

# nmos row, bottom-aligned, gates at the bottom
set x 0.0
set nmos_top 0.0
foreach {name w l gate drain source under} $nmos_row {
    lassign [place n_$name sg13_hv_nmos ll $x $nmos_bottom \
        w $w l $l nf 1 topc 0 botc 1] x1 y1 x2 y2
    if {$under ne "-"} {
        set wanted [expr {$centre(p_$under) - ($x2 - $x1) / 2}]
        if {$wanted > $x} {
            lassign [anchor n_$name ll $wanted $nmos_bottom] x1 y1 x2 y2
        }
    }
    set pins(n_$name) [list G $gate D $drain S $source]
    set nmos_top [expr {max($nmos_top, $y2)}]
    set x [expr {$x2 + $gap_n}]
}

# antenna diode of inn at the end of the nmos row
set diode_x [expr {$x + 0.4}]
lassign [place antenna dantenna ll $diode_x $nmos_bottom w 0.78 l 0.78] \
    dx1 dy1 dx2 dy2
set nmos_right $dx2

set base(nmos_drain) [expr {$nmos_top + 0.8}]
set base(pmos_drain) [expr {[track_y nmos_drain [llength $channel(nmos_drain)]] + 0.2}]
set pmos_bottom_limit [expr {[track_y pmos_drain [llength $channel(pmos_drain)]] + 0.4}]

set names {}
foreach {name w l gate drain source} $pmos_row {
    lappend names p_$name
}
lassign [top_align $names $pmos_bottom_limit] pmos_top pmos_bottom

set base(pmos_gate) [expr {$pmos_top + 0.8}]
set ntap_low  [expr {[track_y pmos_gate [llength $channel(pmos_gate)]] + 0.4}]
set ntap_high [expr {$ntap_low + 0.6}]

# -----------------------------------------------------------------------------
# Stubs and tracks
# -----------------------------------------------------------------------------
# A stub runs on Metal2 from a terminal to its net's track in the channel on
# its side, so no two stubs meet.
set right [expr {max($nmos_right, $pmos_right)}]

foreach {name w l gate drain source} $pmos_row {
    dict for {pin value} $pins(p_$name) {
        lassign [terminal p_$name $pin] x y
        stub [expr {$pin eq "G" ? "pmos_gate" : "pmos_drain"}] $value $x $y
    }
}
foreach {name w l gate drain source under} $nmos_row {
    dict for {pin value} $pins(n_$name) {
        lassign [terminal n_$name $pin] x y
        stub [expr {$pin eq "G" ? "nmos_gate" : "nmos_drain"}] $value $x $y
    }
}
lassign [terminal antenna D1] diode_cx diode_cy
stub nmos_drain inn $diode_cx $diode_cy

# Metal1 frame on the diode's substrate ring, for M1.c1, and a bar to the tap
rect metal1 [expr {$diode_cx - 0.88}] [expr {$diode_cy - 0.88}] \
    [expr {$diode_cx + 0.88}] [expr {$diode_cy - 0.62}]
rect metal1 [expr {$diode_cx - 0.88}] [expr {$diode_cy + 0.62}] \
    [expr {$diode_cx + 0.88}] [expr {$diode_cy + 0.88}]
rect metal1 [expr {$diode_cx - 0.88}] [expr {$diode_cy - 0.88}] \
    [expr {$diode_cx - 0.62}] [expr {$diode_cy + 0.88}]
rect metal1 [expr {$diode_cx + 0.62}] [expr {$diode_cy - 0.88}] \
    [expr {$diode_cx + 0.88}] [expr {$diode_cy + 0.88}]
rect metal1 [expr {$diode_cx - 0.3}] [expr {$tap_low + 0.1}] \
    [expr {$diode_cx + 0.3}] [expr {$diode_cy - 0.7}]

# -----------------------------------------------------------------------------
# Links between channels
# -----------------------------------------------------------------------------
# A net with tracks in more than one channel gets a vertical Metal4 link.
# The supplies also reach their tap strips, and inn its TopMetal1 pad above
# the n-tap.
set pad_y [expr {$ntap_high + 2.0}]
set placed {}

foreach net {vss vdd inn strobe strobeb dinp dinn latp latn setb rstb q qb
             dec dummy} {
    switch $net {
        vss     {set end_y [expr {($tap_low + $tap_high) / 2}]}
        vdd     {set end_y [expr {($ntap_low + $ntap_high) / 2}]}
        inn     {set end_y $pad_y}
        default {set end_y ""}
    }
    set column($net) [link $net $end_y]
}
draw_tracks

# -----------------------------------------------------------------------------
# Taps and well
# -----------------------------------------------------------------------------
set tap_right [expr {$right + 0.8}]
tie hvpsd hvpsc -0.8 $tap_low $tap_right $tap_high 0.2

rect nwell -1.6 $pmos_bottom [expr {$pmos_right + 0.8}] [expr {$ntap_high + 0.8}]
tie hvnsd hvnsc -0.8 $ntap_low $pmos_right $ntap_high 0.2

# supply links end in a via stack on their tap strip
set supply_stack {metal1 via1 metal2 via2 metal3 via3}
stack $column(vss) [expr {($tap_low + $tap_high) / 2}] $supply_stack
stack $column(vdd) [expr {($ntap_low + $ntap_high) / 2}] $supply_stack

# -----------------------------------------------------------------------------
# vth decoupling
# -----------------------------------------------------------------------------
# Four 25 um units in a square, top plates joined on TopMetal1 and bottom
# plates on Metal5. inn reaches the top plates from the top of its link.
set mim_x  [expr {$right + 3.0}]
set mim_y  0.0
set unit   26.2
set space  3.0
set index 0
foreach {column_index row_index} {0 0 1 0 0 1 1 1} {
    incr index
    place mim_$index cap_cmim ll \
        [expr {$mim_x + $column_index * ($unit + $space)}] \
        [expr {$mim_y + $row_index * ($unit + $space)}] w 25 l 25
}
set centre_low  [expr {$unit / 2}]
set centre_high [expr {$unit * 1.5 + $space}]

foreach c [list $centre_low $centre_high] {
    rect metal6 [expr {$mim_x + $centre_low}] [expr {$mim_y + $c - 1.0}] \
        [expr {$mim_x + $centre_high}] [expr {$mim_y + $c + 1.0}]
    rect metal6 [expr {$mim_x + $c - 1.0}] [expr {$mim_y + $centre_low}] \
        [expr {$mim_x + $c + 1.0}] [expr {$mim_y + $centre_high}]
    rect metal5 [expr {$mim_x + $unit - 0.5}] [expr {$mim_y + $c - 8.0}] \
        [expr {$mim_x + $unit + $space + 0.5}] [expr {$mim_y + $c - 6.0}]
    rect metal5 [expr {$mim_x + $c - 8.0}] [expr {$mim_y + $unit - 0.5}] \
        [expr {$mim_x + $c - 6.0}] [expr {$mim_y + $unit + $space + 0.5}]
}

# bottom plates to the vss link on Metal5, clear of the inn pad
set vss_y [expr {($tap_low + $tap_high) / 2}]
cut via4 $column(vss) [expr {$vss_y + 1.0}]
rect metal5 [expr {$column(vss) - 0.4}] [expr {$vss_y + 0.4}] \
    [expr {$mim_x + 0.5}] [expr {$vss_y + 1.6}]

# top plates to inn through a TopVia1 pad above the n-tap strip
set pad_x   $column(inn)
cut via4 $pad_x $pad_y
square metal5 $pad_x $pad_y 1.0
cut via5 $pad_x $pad_y 0.5
rect metal6 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] \
    [expr {$mim_x + $centre_low}] [expr {$pad_y + 1.0}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Labels on the Metal3 tracks, in the order of the schematic's subckt line.
set index 0
foreach {port name} {inp pmos_gate inn pmos_gate strobe pmos_gate
                     dec pmos_drain vdd pmos_drain vss nmos_drain} {
    incr index
    lassign $extent($name,$port) low high
    set y [track_y $name [lsearch -exact $channel($name) $port]]
    pin $port metal3 [expr {$low - 0.1}] [expr {$y - 0.1}] \
        [expr {$low + 0.1}] [expr {$y + 0.1}] $index
}

write_cell
quit -noprompt
