# =============================================================================
# cotap_pump.tcl : layout of the charge-sharing switches
# =============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
open_cell cotap_pump

# =============================================================================
# Floor plan
# =============================================================================
# One column a transmission gate, nmos below and pmos above. Neighbours
# share the side of their guard rings, so the ptap rings form one substrate
# tie and the ntap rings one well tie. The order puts the two terminals that
# neighbours share on the same net (sec, top, pad, vss, bot).
#
# Both gate contacts are kept. Without the second one (botc 0) the generator
# leaves the pSD short at that end of the gate (pSD.i, pSD.j). The unused
# contact gets a Metal2 tail for its area, and the drain and source wires
# pass it 0.34 um off the centre.

set pitch  1.85
set row_n  0.0
set row_p  7.4
set wire   {0.34 0.565}

#            name  gate n  gate p  left  right  wn   wp
set columns {
             SB    rngab   rnga    bot   sec    1    2
             SA    rnga    rngab   sec   top    2    4
             S1    p1      p1b     vr    top    2    4
             S4    p2      p2b     top   pad    1    2
             S5    p1      p1b     pad   vss    0.6  0.6
             S2    p1d     p1db    vss   bot    1    2
             S3    lift    liftb   bot   vr     2    4
}

set count [expr {[llength $columns] / 7}]
set index 0
foreach {name gate_n gate_p left right wn wp} $columns {
    set x [expr {$index * $pitch}]
    set keep_right [expr {$index == $count - 1}]

    # devices, centred on the column
    place X${name}N sg13_hv_nmos c $x $row_n w $wn l 0.45 nf 1 guard 1 \
        grc $keep_right
    place X${name}P sg13_hv_pmos c $x $row_p w $wp l 0.4 nf 1 guard 1 \
        grc $keep_right

    # drain and source, nmos strip to pmos strip
    lassign $wire inner outer
    foreach side {-1 1} net [list $left $right] {
        set x1 [expr {$x + $side * $inner}]
        set x2 [expr {$x + $side * $outer}]
        rect metal2 [expr {min($x1, $x2)}] $row_n [expr {max($x1, $x2)}] $row_p
        dict lappend terminals $net [expr {($x1 + $x2) / 2.0}]
    }

    dict set widths $name $wn

    # tails of the unused gate contacts
    set y [expr {$row_n + $wn/2.0 + 0.075}]
    rect metal2 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + 0.65}]
    set y [expr {$row_p - $wp/2.0 - 0.075}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] $y

    # gate stubs, nmos down and pmos up
    set yn [expr {$row_n - $wn/2.0 - 0.22}]
    set yp [expr {$row_p + $wp/2.0 + 0.22}]
    dict lappend gates_n $gate_n [list $x $yn]
    dict lappend gates_p $gate_p [list $x $yp]
    incr index
}

# one well under every pmos
set x1 [expr {-$pitch/2.0 - 0.9}]
set x2 [expr {($count - 0.5) * $pitch + 0.9}]
rect nwell $x1 [expr {$row_p - 3.36}] $x2 [expr {$row_p + 3.36}]

# =============================================================================
# Drain and source nets
# =============================================================================
# Neighbouring terminals of one net are joined by a Metal2 bar in the
# channel. Nets with terminals further apart run on Metal3 tracks.

set bar   2.9
set track [dict create bot 2.3 vr 2.9 top 3.5]

foreach net [dict keys $terminals] {
    set places [lsort -real [dict get $terminals $net]]
    if {[dict exists $track $net]} {
        set y [dict get $track $net]
        foreach x $places {
            cut via2 $x $y 0.15
        }
        rect metal3 [expr {[lindex $places 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $places end] + 0.15}] [expr {$y + 0.15}]
        set label_x [lindex $places 0]
        labelled $net metal3 [expr {$label_x - 0.15}] [expr {$y - 0.15}] \
            [expr {$label_x + 0.15}] [expr {$y + 0.15}]
    } else {
        rect metal2 [lindex $places 0] [expr {$bar - 0.1}] \
            [lindex $places end] [expr {$bar + 0.1}]
        labelled $net metal2 [expr {[lindex $places 0] + 0.1}] [expr {$bar - 0.1}] \
            [expr {[lindex $places end] - 0.1}] [expr {$bar + 0.1}]
    }
}

# The vss terminal of S2N lands on the top side of its own ptap ring. The
# via sits on the outer edge of the ring, so its Metal1 leaves no notch, and
# is moved outward, clear of the tail of the unused gate contact.
set x_vss [lindex [lsort -real [dict get $terminals vss]] end]
cut via1 [expr {$x_vss - 0.05}] [expr {$row_n + [dict get $widths S2]/2.0 + 0.67}] 0.15

# =============================================================================
# Gates
# =============================================================================
# Gate nets of one device run on a Metal2 stub. p1 and p1b reach two
# columns on a Metal3 row. rnga and rngab cross from the nmos to the pmos
# row of the range switches on Metal2 beside the first column.

set rows_n [dict create p1 -2.6 rngab -3.2 rnga -3.8]
set rows_p [dict create p1b 11.3 rnga 11.9 rngab 12.5]
set stub_n -2.4
set stub_p 11.1
set cross  [dict create rnga -2.2 rngab -2.8]

foreach {gates rows stub side} [list $gates_n $rows_n $stub_n -1 $gates_p $rows_p $stub_p 1] {
    foreach net [dict keys $gates] {
        set places [dict get $gates $net]
        set end $stub
        if {[dict exists $rows $net]} {
            set end [dict get $rows $net]
        }
        set xs {}
        foreach place $places {
            lassign $place x y
            rect metal2 [expr {$x - 0.115}] [expr {min($y, $end)}] \
                [expr {$x + 0.115}] [expr {max($y, $end)}]
            lappend xs $x
        }
        if {![dict exists $rows $net]} {
            lassign [lindex $places 0] x y
            set y1 [expr {min($end, $end - $side * 0.5)}]
            set y2 [expr {max($end, $end - $side * 0.5)}]
            labelled $net metal2 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
            continue
        }
        if {[dict exists $cross $net]} {
            lappend xs [dict get $cross $net]
        }
        foreach x $xs {
            cut via2 $x $end 0.15
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$end - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$end + 0.15}]
        if {$side < 0 || ![dict exists $cross $net]} {
            set x [lindex $xs end]
            labelled $net metal3 [expr {$x - 0.15}] [expr {$end - 0.15}] \
                [expr {$x + 0.15}] [expr {$end + 0.15}]
        }
    }
}

# range gates from the nmos rows to the pmos rows
foreach net {rnga rngab} {
    set x [dict get $cross $net]
    rect metal2 [expr {$x - 0.1}] [dict get $rows_n $net] \
        [expr {$x + 0.1}] [dict get $rows_p $net]
}

# =============================================================================
# Supply and output
# =============================================================================

labelled vdd metal1 -0.98 [expr {$row_p - 0.5}] -0.82 [expr {$row_p + 0.5}]

write_cell
quit -noprompt
