# =============================================================================
# cotap_capbank.tcl : sampling capacitor bank layout
# =============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
open_cell cotap_capbank

# MIM side of the pad compensation, kept equal to the schematic's
set compensation_side 21.0

# unit, dummy strip, plate spacing and strap width
set unit_side  28.8
set strip_side 2.4
set gap        4.0
set bar        2.0

# Units by row from the bottom: T on top, S on sec, D a dummy on bot.
set floorplan {
    {T S S S}
    {T S S S}
}

# -----------------------------------------------------------------------------
# Masters and their extents
# -----------------------------------------------------------------------------
# unit, strips and ring corner
foreach {kind width length} [list \
        unit   $unit_side  $unit_side \
        tall   $strip_side $unit_side \
        wide   $unit_side  $strip_side \
        corner $strip_side $strip_side] {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim ${kind}_master w $width l $length
    select cell ${kind}_master
    set master($kind) [instance list celldef]
    lassign [box values] x1 y1 x2 y2
    set extent($kind) [expr {$x2 - $x1}]
    delete
}

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim compensation w $compensation_side l $compensation_side
select cell compensation
lassign [box values] x1 y1 x2 y2
set comp_plate [expr {$x2 - $x1}]

set plate $extent(unit)
set band  $extent(tall)
set pitch [expr {$plate + $gap}]

# The generator sets TopMetal1 0.8 um inside the Metal5 plate.
set inset 0.8

set rows    [llength $floorplan]
set columns [llength [lindex $floorplan 0]]
set half    [expr {$bar / 2.0}]
set margin  [expr {($gap - $bar) / 2.0}]

# The side strips tie through the corner squares, which reach two rows only.
if {$rows != 2} {
    error "the floor plan needs two rows"
}

# -----------------------------------------------------------------------------
# Frame of units and dummy strips
# -----------------------------------------------------------------------------
# Index 0 and the last index on each axis hold the strips, one gap from the
# units, so every unit sees the same MIM edge on all four sides. The sec
# collector and the ptap ring lie below the frame, the compensation and the
# ring west of it. The compensation's Metal5 runs into the west strips across
# a joint of 0.2 um, which keeps the two TopMetal1 plates 1.8 um apart.
set ring      2.0
set joint     0.2
set origin(x) [expr {$ring + $comp_plate + $joint + $band + $gap}]
set origin(y) [expr {$bar + $margin + $band + $gap}]
set count(x)  $columns
set count(y)  $rows

foreach axis {x y} {
    set last($axis) [expr {$count($axis) + 1}]
    set low($axis,0)  [expr {$origin($axis) - $gap - $band}]
    set high($axis,0) [expr {$origin($axis) - $gap}]
    for {set k 1} {$k <= $last($axis)} {incr k} {
        set low($axis,$k)  [expr {$origin($axis) + ($k - 1) * $pitch}]
        set high($axis,$k) [expr {$low($axis,$k) + ($k == $last($axis) ? $band : $plate)}]
    }
    for {set k 0} {$k <= $last($axis)} {incr k} {
        set mid($axis,$k) [expr {($low($axis,$k) + $high($axis,$k)) / 2.0}]
    }
}
set frame_x2 $high(x,$last(x))
set frame_y2 $high(y,$last(y))

# R marks a strip of the ring, the rest comes from the floor plan.
for {set j 0} {$j <= $last(y)} {incr j} {
    for {set i 0} {$i <= $last(x)} {incr i} {
        set inner_x [expr {$i > 0 && $i < $last(x)}]
        set inner_y [expr {$j > 0 && $j < $last(y)}]
        if {$inner_x && $inner_y} {
            set row    [expr {$j - 1}]
            set column [expr {$i - 1}]
            set role($j,$i) [lindex $floorplan $row $column]
            place_cell $master(unit) unit_${row}_$column $low(x,$i) $low(y,$j)
            continue
        }
        set role($j,$i) R
        set kind [expr {$inner_x ? "wide" : ($inner_y ? "tall" : "corner")}]
        place_cell $master($kind) dummy_${j}_$i $low(x,$i) $low(y,$j)
    }
}

# -----------------------------------------------------------------------------
# Bottom plates on Metal5
# -----------------------------------------------------------------------------
# Straps join every unit to its four neighbours.
for {set j 1} {$j < $last(y)} {incr j} {
    for {set i 0} {$i < $last(x)} {incr i} {
        rect m5 $high(x,$i) [expr {$mid(y,$j) - $half}] \
            $low(x,[expr {$i + 1}]) [expr {$mid(y,$j) + $half}]
    }
}
for {set i 1} {$i < $last(x)} {incr i} {
    for {set j 0} {$j < $last(y)} {incr j} {
        rect m5 [expr {$mid(x,$i) - $half}] $high(y,$j) \
            [expr {$mid(x,$i) + $half}] $low(y,[expr {$j + 1}])
    }
}

# -----------------------------------------------------------------------------
# Ties in the row channels
# -----------------------------------------------------------------------------
# Every strap across a row channel carries a TopVia1 under a TopMetal1 piece
# on bot, so each unit has the same piece above and below it. A piece next to
# a strip or a dummy unit reaches into that top plate and ties it to bot.
for {set i 1} {$i < $last(x)} {incr i} {
    for {set j 0} {$j < $last(y)} {incr j} {
        set above [expr {$j + 1}]
        set via_y [expr {($high(y,$j) + $low(y,$above)) / 2.0}]
        set y1 [expr {$via_y - $half}]
        set y2 [expr {$via_y + $half}]
        if {$role($j,$i) in {D R}} {
            set y1 [expr {$high(y,$j) - $inset - 1.0}]
        }
        if {$role($above,$i) in {D R}} {
            set y2 [expr {$low(y,$above) + $inset + 1.0}]
        }
        rect m6 [expr {$mid(x,$i) - $half}] $y1 [expr {$mid(x,$i) + $half}] $y2
        cut via5 $mid(x,$i) $via_y 0.31
    }
}

# The corner squares tie the side strips next to them.
foreach i [list 0 $last(x)] {
    foreach j [list 0 $rows] {
        set above [expr {$j + 1}]
        set via_y [expr {($high(y,$j) + $low(y,$above)) / 2.0}]
        rect m5 $low(x,$i) $high(y,$j) $high(x,$i) $low(y,$above)
        rect m6 [expr {$low(x,$i) + $inset}] [expr {$high(y,$j) - $inset - 1.0}] \
            [expr {$high(x,$i) - $inset}] [expr {$low(y,$above) + $inset + 1.0}]
        cut via5 $mid(x,$i) $via_y 0.31
    }
}

# -----------------------------------------------------------------------------
# Column buses on TopMetal1
# -----------------------------------------------------------------------------
# Each bus runs in the channel west of its column and takes the net of the
# active units there. The sec buses reach the collector below the frame. The
# channel east of the last column carries a bus on bot, so every unit sees a
# bus on both sides.
set reach(T) {}
set reach(S) {}
set bus_y1 [expr {$low(y,1) - $gap}]
set bus_y2 $low(y,$last(y))

for {set i 1} {$i <= $last(x)} {incr i} {
    set bus_x1 [expr {$high(x,[expr {$i - 1}]) + $margin}]
    set bus_x2 [expr {$low(x,$i) - $margin}]
    set bus($i) [list $bus_x1 $bus_x2]
    if {$i == $last(x)} {
        rect m6 $bus_x1 $bus_y1 $bus_x2 $bus_y2
        for {set j 1} {$j < $last(y)} {incr j} {
            cut via5 [expr {($bus_x1 + $bus_x2) / 2.0}] $mid(y,$j) 0.31
        }
        continue
    }

    set nets {}
    for {set j 1} {$j < $last(y)} {incr j} {
        if {$role($j,$i) ne "D" && $role($j,$i) ni $nets} {
            lappend nets $role($j,$i)
        }
    }
    if {[llength $nets] != 1} {
        error "column [expr {$i - 1}] needs its active units on one net"
    }
    set net [lindex $nets 0]
    lappend reach($net) $i
    rect m6 $bus_x1 [expr {$net eq "S" ? 0 : $bus_y1}] $bus_x2 $bus_y2

    # tabs of the active units into the bus
    for {set j 1} {$j < $last(y)} {incr j} {
        if {$role($j,$i) ne "D"} {
            rect m6 $bus_x1 [expr {$mid(y,$j) - $half}] \
                [expr {$low(x,$i) + $inset + 1.0}] [expr {$mid(y,$j) + $half}]
        }
    }
}
if {$reach(T) ne {1} || $reach(S) eq {}} {
    error "the top units belong in the first column alone, the sec units east of it"
}

# sec collector below the frame
rect m6 0 0 [lindex $bus([lindex $reach(S) end]) 1] $bar

# -----------------------------------------------------------------------------
# Compensation of the pad cell
# -----------------------------------------------------------------------------
# One MIM west of the frame, in parallel with the fixed section. Its Metal5
# joins the west strips, and the top wire reaches its TopMetal1 through the
# strip gap between the rows.
set junction [expr {($high(y,1) + $low(y,2)) / 2.0}]
set comp_x   $ring
set comp_y   [expr {$junction - $comp_plate / 2.0}]
select cell compensation
move to ${comp_x}um ${comp_y}um
rect m5 [expr {$comp_x + $comp_plate}] $comp_y $low(x,0) [expr {$comp_y + $comp_plate}]
rect m6 [expr {$comp_x + $comp_plate - $inset - 1.0}] [expr {$junction - $half}] \
    [lindex $bus(1) 1] [expr {$junction + $half}]

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------
# A ptap ring on vss around the bank takes the substrate current that the
# bottom plates couple in at every phase edge. It runs under the outer edge
# of the strips, under the sec collector and west of the compensation.
# Magic grows pSD 0.03 um around a ptap, so the ring stands back by as much
# and the outline stays on the pads.
set implant 0.03
set rx1 $implant
set ry1 $implant
set rx2 [expr {$frame_x2 - $implant}]
set ry2 [expr {$frame_y2 - $implant}]
foreach {x1 y1 x2 y2} [list \
        $rx1 $ry1 $rx2 $ring \
        $rx1 [expr {$frame_y2 - $ring}] $rx2 $ry2 \
        $rx1 $ry1 $ring $ry2 \
        [expr {$frame_x2 - $ring}] $ry1 $rx2 $ry2] {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# The pump lies west and the comparator north. top and bot leave the
# compensation's plates for the west edge, top also for the north edge, and
# sec leaves its collector at the south-west corner.
set comp_top_x1 [expr {$comp_x + $inset}]
set comp_top_y2 [expr {$comp_y + $comp_plate - $inset}]
rect m6 0 [expr {$comp_top_y2 - $bar}] [expr {$comp_top_x1 + 1.0}] $comp_top_y2
rect m6 $comp_top_x1 [expr {$comp_top_y2 - 1.0}] [expr {$comp_top_x1 + $bar}] $frame_y2
rect m5 0 $comp_y [expr {$comp_x + 1.0}] [expr {$comp_y + $bar}]

pin top m6 0 [expr {$comp_top_y2 - $bar}] $ring $comp_top_y2
pin top m6 $comp_top_x1 [expr {$frame_y2 - $ring}] [expr {$comp_top_x1 + $bar}] $frame_y2
pin bot m5 0 $comp_y $ring [expr {$comp_y + $bar}]
pin sec m6 0 0 $ring $bar
pin vss m1 [expr {$frame_x2 - $ring}] $ry1 $rx2 $ring

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
port renumber
write_cell
quit -noprompt
