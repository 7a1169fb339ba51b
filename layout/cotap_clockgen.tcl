# =============================================================================
# cotap_clockgen.tcl : layout of the clock generator in Magic
# =============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
open_cell cotap_clockgen

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Two bands share the vdd rail in the middle. Band A, below it, holds the
# clock inverter, the hold-off of p2 with its MIM, and the strobe; band B,
# above it, the NOR pair, the feedback delays, the phase drivers and the
# range latch, so the hold-off node and its MIM stay a band away from the
# phase lines. From the bottom:
#
#   vss rail | nmos A | channel An | channel Ap | pmos A | vdd rail
#            | pmos B | channel Bp | channel Bn | nmos B | vss rail
#
# Every device turns its gate contact to its channel and its supply side to
# its rail. Gates reach the channel on Metal2 stubs, drains and sources on
# Metal3 stubs, so the two never meet beside a gate contact. Each channel
# holds Metal4 tracks, several nets to a track where they do not overlap. A
# net in more than one channel gets a vertical Metal5 link.

set pitch  0.6
set link   0.7
set gap_n  0.6

# Each row lists band, type, name, width, length, gate, left and right
# terminal (the generator's drain and source), in the order drawn. The
# sizes are the schematic's, one finger each.
set devices {
    A n clkbn     0.3 0.45 clk       clkb      vss
    A n strobena  0.3 0.45 clkb      strobe    vss
    A n strobenb  0.3 0.45 early     strobe    vss
    A n tapna     0.3 0.45 slow      early     tapmid
    A n tapnb     0.3 0.45 clkb      tapmid    vss
    A n tapin     0.3 2    early     earlyb    vss
    A n laten     0.3 6    slow      late      vss
    A n hold1     0.3 10   clk       slow      stack1
    A n hold2     0.3 10   clk       stack1    stack2
    A n hold3     0.3 10   clk       stack2    stack3
    A n hold4     0.3 10   clk       stack3    stack4
    A n hold5     0.3 10   clk       stack4    stack5
    A n hold6     0.3 10   clk       stack5    vss

    A p clkbp     0.6 0.4  clk       clkb      vdd
    A p strobepb  1.2 0.4  early     strobe    strobemid
    A p strobepa  1.2 0.4  clkb      strobemid vdd
    A p tapfa     0.6 0.4  clkb      vdd       tapfb
    A p tapfb     0.6 0.4  earlyb    tapfb     early
    A p tapip     0.3 2    early     earlyb    vdd
    A p tapp      0.3 0.4  slow      early     vdd
    A p latep     0.3 3    slow      late      vdd
    A p holdp     0.3 0.4  clk       slow      vdd

    B n rngan     0.3 0.45 hold      rnga      vss
    B n holdbn    0.3 0.45 hold      holdb     vss
    B n rngabn    0.3 0.45 holdb     rngab     vss
    B n keepnb    0.3 0.45 holdb     vss       keepmid2
    B n keepna    0.3 0.45 p1b       keepmid2  hold
    B n inputna   0.3 0.45 p1        hold      inputmid2
    B n inputnb   0.3 0.45 rng       inputmid2 vss
    B n ph1n      0.3 0.45 phase1    phase1b   vss
    B n p1n       0.6 0.45 phase1b   p1        vss
    B n p1bn      0.6 0.45 phase1    p1b       vss
    B n ph1dn     0.3 0.45 p1        phase1db  vss
    B n p1dn      0.6 0.45 phase1db  p1d       vss
    B n p1dbn     0.6 0.45 p1        p1db      vss
    B n ph2n      0.3 0.45 phase2    phase2b   vss
    B n p2n       0.6 0.45 phase2b   p2        vss
    B n p2bn      0.6 0.45 phase2    p2b       vss
    B n nor1na    0.3 0.45 clkb      phase1    vss
    B n nor1nb    0.3 0.45 p2late    phase1    vss
    B n nor2na    0.3 0.45 late      phase2    vss
    B n nor2nb    0.3 0.45 p1dlate   phase2    vss
    B n delay2an  0.3 0.45 p2        p2delay1  vss
    B n delay2bn  0.3 10   p2delay1  p2delay2  vss
    B n delay2cn  0.3 10   p2delay2  p2delay3  vss
    B n delay2dn  0.3 0.45 p2delay3  p2late    vss
    B n delay1an  0.3 0.45 p1d       p1ddelay1 vss
    B n delay1bn  0.3 10   p1ddelay1 p1ddelay2 vss
    B n delay1cn  0.3 10   p1ddelay2 p1ddelay3 vss
    B n delay1dn  0.3 0.45 p1ddelay3 p1dlate   vss

    B p rngap     0.6 0.4  hold      rnga      vdd
    B p holdbp    0.6 0.4  hold      holdb     vdd
    B p rngabp    0.6 0.4  holdb     rngab     vdd
    B p keeppa    0.6 0.4  holdb     vdd       keepmid1
    B p keeppb    0.6 0.4  p1        keepmid1  hold
    B p inputpb   0.6 0.4  p1b       hold      inputmid1
    B p inputpa   0.6 0.4  rng       inputmid1 vdd
    B p ph1p      0.6 0.4  phase1    phase1b   vdd
    B p p1p       1.2 0.4  phase1b   p1        vdd
    B p p1bp      1.2 0.4  phase1    p1b       vdd
    B p ph1dp     0.6 0.4  p1        phase1db  vdd
    B p p1dp      1.2 0.4  phase1db  p1d       vdd
    B p p1dbp     1.2 0.4  p1        p1db      vdd
    B p ph2p      0.6 0.4  phase2    phase2b   vdd
    B p p2p       1.2 0.4  phase2b   p2        vdd
    B p p2bp      1.2 0.4  phase2    p2b       vdd
    B p nor1pa    0.6 0.4  clkb      vdd       nor1mid
    B p nor1pb    0.6 0.4  p2late    nor1mid   phase1
    B p nor2pa    0.6 0.4  late      vdd       nor2mid
    B p nor2pb    0.6 0.4  p1dlate   nor2mid   phase2
    B p delay2ap  0.3 0.4  p2        p2delay1  vdd
    B p delay2bp  0.3 10   p2delay1  p2delay2  vdd
    B p delay2cp  0.3 10   p2delay2  p2delay3  vdd
    B p delay2dp  0.3 0.4  p2delay3  p2late    vdd
    B p delay1ap  0.3 0.4  p1d       p1ddelay1 vdd
    B p delay1bp  0.3 10   p1ddelay1 p1ddelay2 vdd
    B p delay1cp  0.3 10   p1ddelay2 p1ddelay3 vdd
    B p delay1dp  0.3 0.4  p1ddelay3 p1dlate   vdd
}

# The channel of each row, the side the channel lies on (1 above, -1 below)
# and the order of the channels from the bottom.
array set facing {An 1 Ap -1 Bp 1 Bn -1}
set channels {An Ap Bp Bn}
set supplies {vdd vss}

# -----------------------------------------------------------------------------
# Devices, in x
# -----------------------------------------------------------------------------
# Each device is drawn at its x with y 0 and moves to its row once the
# channels are known. The gate contact sits 0.08 um further from the
# diffusion than the kit's default, because at 0.3 um width the corners of
# the drain and source strips come within 0.16 um of it on Metal1 and Metal2
# (M1.b, M2.b).
array set row_x {An 0.0 Ap 0.0 Bn 0.0 Bp 0.0}
set count 0
foreach {band type name w l gate left right} $devices {
    set row $band$type
    set options [expr {$facing($row) > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {$left in $supplies} {
        lappend options viadrn 0
    }
    if {$right in $supplies} {
        lappend options viasrc 0
    }
    lassign [place $name sg13_hv_${type}mos ll $row_x($row) 0 w $w l $l nf 1 \
        gate_to_polycont 0.3 {*}$options] x1 y1 x2 y2
    set size($name) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set origin($name) $x1
    foreach pin {G D S} net [list $gate $left $right] {
        lassign [terminal $name $pin] px py
        lappend pins($name) $pin $net [expr {$px - $x1}] [expr {$py - $y1}]
    }
    lappend members($row) $name
    set row_x($row) [expr {$x2 + ($type eq "n" ? $gap_n : 0.0)}]
    incr count
}
if {$count != 78} {
    error "drew $count devices, the schematic has 78"
}

# The x of a pin's stub: a gate at its contact, a drain or source 0.05 um
# outward of its strip, so its via2 clears the gate's via stack.
proc stub_x {name pin dx} {
    global origin
    set x [expr {$origin($name) + $dx}]
    switch $pin {
        D {return [expr {$x - 0.05}]}
        S {return [expr {$x + 0.05}]}
    }
    return $x
}

foreach row $channels {
    foreach name $members($row) {
        foreach {pin net dx dy} $pins($name) {
            if {$net ni $supplies} {
                add_point $row $net [stub_x $name $pin $dx]
                dict set in_channel $net $row 1
            }
        }
    }
}

# -----------------------------------------------------------------------------
# MIM of the hold-off, beside the slow devices of band A
# -----------------------------------------------------------------------------
# The MIM sits right of the pmos of band A, over the hold stack, and the slow
# node reaches its top plate through a TopMetal1 pad between the two. No
# link may cross either.
set pad_x [expr {$row_x(Ap) + 1.5}]
add_point Ap slow $pad_x
lassign [place holdcap cap_cmim ll 0 0 w 8 l 8] mx1 my1 mx2 my2
set mim_w [expr {$mx2 - $mx1}]
set mim_x [expr {$pad_x + 2.5}]

# -----------------------------------------------------------------------------
# Links between channels
# -----------------------------------------------------------------------------
# A link starts near the middle of its net's points and moves aside by whole
# link pitches until it clears every other link that shares a channel span,
# and the MIM zone for links that reach band A.
set placed {}
set zone_low  [expr {$pad_x - 1.6}]
set zone_high [expr {$mim_x + $mim_w + 0.6}]

proc link_clear {x first last} {
    global placed link zone_low zone_high
    foreach {other other_first other_last} $placed {
        if {abs($x - $other) < $link - 0.01 && $first <= $other_last && $last >= $other_first} {
            return 0
        }
    }
    if {$first <= 1 && $x > $zone_low - 0.3 && $x < $zone_high + 0.3} {
        return 0
    }
    return 1
}

foreach net [lsort [dict keys $in_channel]] {
    set used [dict keys [dict get $in_channel $net]]
    if {[llength $used] < 2} {
        continue
    }
    set indices {}
    set xs {}
    foreach channel $used {
        lappend indices [lsearch $channels $channel]
        lappend xs {*}$extent($channel,$net)
    }
    set indices [lsort -integer $indices]
    set xs [lsort -real $xs]
    set first [lindex $indices 0]
    set last  [lindex $indices end]
    set start [expr {round(([lindex $xs 0] + [lindex $xs end]) / 0.1) * 0.05}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * $link}]
        if {[link_clear $x $first $last]} {
            break
        }
    }
    if {$step == 400} {
        error "no room for the link of $net"
    }
    lappend placed $x $first $last
    set link_x($net) $x
    foreach channel $used {
        add_point $channel $net $x
    }
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# Left-edge packing: nets in order of their left ends, each on the lowest
# track whose last net ends at least one track width earlier.
foreach channel $channels {
    set items {}
    foreach key [array names extent $channel,*] {
        lassign $extent($key) low high
        lappend items [list [lindex [split $key ,] 1] $low $high]
    }
    set ends {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.9 > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        set track($channel,$net) $index
    }
    set tracks($channel) [llength $ends]
}

# -----------------------------------------------------------------------------
# Rows and channels, in y
# -----------------------------------------------------------------------------
proc tallest {row} {
    global members size
    set height 0.0
    foreach name $members($row) {
        set height [expr {max($height, [lindex $size($name) 1])}]
    }
    return $height
}

set rail_a_low  0.0
set rail_a_high 0.6
set row_edge(An) [expr {$rail_a_high + 0.6}]
set base(An) [expr {$row_edge(An) + [tallest An] + 0.6}]
set base(Ap) [expr {$base(An) + $tracks(An) * $pitch + 0.3}]
set row_edge(Ap) [expr {$base(Ap) + $tracks(Ap) * $pitch + 0.5 + [tallest Ap]}]
set vdd_low  [expr {$row_edge(Ap) + 0.3}]
set vdd_high [expr {$vdd_low + 0.6}]
set row_edge(Bp) [expr {$vdd_high + 0.3}]
set base(Bp) [expr {$row_edge(Bp) + [tallest Bp] + 0.6}]
set base(Bn) [expr {$base(Bp) + $tracks(Bp) * $pitch + 0.3}]
set row_edge(Bn) [expr {$base(Bn) + $tracks(Bn) * $pitch + 0.5 + [tallest Bn]}]
set rail_b_low  [expr {$row_edge(Bn) + 0.6}]
set rail_b_high [expr {$rail_b_low + 0.6}]

proc net_y {channel net} {
    global base track pitch
    return [expr {$base($channel) + 0.15 + $pitch * $track($channel,$net)}]
}

# rail of each row, at the middle of its Metal1
array set rail_y [list An [expr {($rail_a_low + $rail_a_high) / 2}] \
    Ap [expr {($vdd_low + $vdd_high) / 2}] Bp [expr {($vdd_low + $vdd_high) / 2}] \
    Bn [expr {($rail_b_low + $rail_b_high) / 2}]]

foreach row $channels {
    foreach name $members($row) {
        lassign $size($name) w h
        set y [expr {$facing($row) > 0 ? $row_edge($row) : $row_edge($row) - $h}]
        anchor $name ll $origin($name) $y
        set bottom($name) $y
    }
}

# -----------------------------------------------------------------------------
# Stubs
# -----------------------------------------------------------------------------
# A gate stub runs on Metal2 from the contact to its track and ends in a
# via2 and via3 stack. A drain or source gets a via2 on a Metal2 patch at
# the outer edge of its strip and a Metal3 stub to its track. A supply
# terminal runs on Metal1 straight to its rail. Patches and short stubs are
# long enough for the least areas of Metal1 to Metal3 (M1.d, M2.d, M3.d).
foreach row $channels {
    set dir $facing($row)
    foreach name $members($row) {
        foreach {pin net dx dy} $pins($name) {
            set tx [expr {$origin($name) + $dx}]
            set ty [expr {$bottom($name) + $dy}]
            if {$net in $supplies} {
                rect metal1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] $rail_y($row)
                continue
            }
            set x [stub_x $name $pin $dx]
            set y [net_y $row $net]
            if {$pin eq "G"} {
                set end [expr {$y + $dir * 0.15}]
                if {abs($end - $ty) < 0.75} {
                    set end [expr {$ty + $dir * 0.75}]
                }
                rect metal2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $end
                cut via2 $x $y
                rect metal3 [expr {$x - 0.1}] [expr {$y - $dir * 0.6}] [expr {$x + 0.1}] [expr {$y + $dir * 0.15}]
                cut via3 $x $y
            } else {
                set out [expr {$pin eq "D" ? -1 : 1}]
                rect metal2 [expr {$tx - $out * 0.1}] [expr {$ty + $dir * 0.145}] \
                    [expr {$tx + $out * 0.2}] [expr {$ty - $dir * 0.38}]
                rect metal1 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$ty - $dir * 0.3}]
                cut via2 $x $ty
                rect metal3 [expr {$x - 0.1}] [expr {$ty - $dir * 0.15}] \
                    [expr {$x + 0.1}] [expr {$y + $dir * 0.15}]
                cut via3 $x $y
            }
        }
    }
}

# Tracks on Metal4
foreach key [array names extent] {
    lassign [split $key ,] channel net
    lassign $extent($key) low high
    set y [net_y $channel $net]
    rect metal4 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
}

# Links on Metal5
foreach net [array names link_x] {
    set x $link_x($net)
    set ys {}
    foreach channel [dict keys [dict get $in_channel $net]] {
        set y [net_y $channel $net]
        lappend ys $y
        cut via4 $x $y
    }
    set ys [lsort -real $ys]
    rect metal5 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# -----------------------------------------------------------------------------
# Rails, taps and well
# -----------------------------------------------------------------------------
set right 0.0
foreach row $channels {
    set right [expr {max($right, $row_x($row))}]
}
set left  -2.0
set right [expr {max($right, $mim_x + $mim_w) + 2.0}]

tie hvpsd hvpsc $left $rail_a_low $right $rail_a_high 0.2
tie hvpsd hvpsc $left $rail_b_low $right $rail_b_high 0.2

set well_low  [expr {$row_edge(Ap) - [tallest Ap]}]
set well_high [expr {$row_edge(Bp) + [tallest Bp]}]
rect nwell  [expr {$left - 0.8}] $well_low [expr {$right + 0.8}] $well_high
tie hvnsd hvnsc $left $vdd_low $right $vdd_high 0.2

# The two vss rails meet on Metal2 straps at both cell edges.
foreach x [list [expr {$left + 0.6}] [expr {$right - 0.6}]] {
    rect metal2 [expr {$x - 0.19}] $rail_y(An) [expr {$x + 0.19}] $rail_y(Bn)
    rect metal2 [expr {$x - 0.19}] [expr {$rail_y(An) - 0.2}] [expr {$x + 0.19}] [expr {$rail_y(An) + 0.2}]
    rect metal2 [expr {$x - 0.19}] [expr {$rail_y(Bn) - 0.2}] [expr {$x + 0.19}] [expr {$rail_y(Bn) + 0.2}]
    cut via1 $x $rail_y(An)
    cut via1 $x $rail_y(Bn)
}

# -----------------------------------------------------------------------------
# Hold-off MIM
# -----------------------------------------------------------------------------
# Top plate (TopMetal1) to the slow track through a via4, a Metal5 pad and a
# TopVia1; bottom plate (Metal5) on a tab of its own down to the vss rail.
set slow_y [net_y Ap slow]
set mim_y  [expr {$base(An)}]
anchor holdcap ll $mim_x $mim_y
if {$mim_y + $mim_w > $row_edge(Bp)} {
    error "the MIM reaches band B"
}
set mim_cx [expr {$mim_x + $mim_w / 2}]
set mim_cy [expr {$mim_y + $mim_w / 2}]

cut via4 $pad_x $slow_y
square metal5 $pad_x $slow_y 1.0
cut via5 $pad_x $slow_y 0.5
rect metal6 [expr {$pad_x - 1.0}] [expr {$slow_y - 1.0}] $mim_cx [expr {$slow_y + 1.0}]
if {$slow_y - 1.0 < $mim_y + 1.0 || $slow_y + 1.0 > $mim_y + $mim_w - 1.0} {
    error "the slow pad misses the MIM's top plate"
}

set tab_x $mim_cx
rect metal5 [expr {$tab_x - 0.5}] [expr {$rail_y(An) - 0.3}] [expr {$tab_x + 0.5}] [expr {$mim_y + 0.5}]
stack $tab_x $rail_y(An) {metal4 metal3 metal2 via4 via3 via2 via1}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Labels at the left end of each port's first track, in the order of the
# schematic's subckt line; the supplies on their rails.
set index 0
foreach port {clk rng p1 p1b p1d p1db p2 p2b strobe rnga rngab vdd vss} {
    incr index
    switch $port {
        vdd {
            pin $port metal1 [expr {$left + 0.3}] [expr {$vdd_low + 0.15}] \
                [expr {$left + 0.7}] [expr {$vdd_high - 0.15}] $index
        }
        vss {
            pin $port metal1 [expr {$left + 0.3}] [expr {$rail_a_low + 0.15}] \
                [expr {$left + 0.7}] [expr {$rail_a_high - 0.15}] $index
        }
        default {
            set channel [lindex [dict keys [dict get $in_channel $port]] 0]
            lassign $extent($channel,$port) low high
            set y [net_y $channel $port]
            pin $port metal4 [expr {$low - 0.1}] [expr {$y - 0.1}] \
                [expr {$low + 0.1}] [expr {$y + 0.1}] $index
        }
    }
}

write_cell
quit -noprompt
