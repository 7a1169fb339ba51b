# =============================================================================
# cotap_capbank.tcl : sampling capacitor bank layout
# =============================================================================

# MIM side of the pad compensation, kept equal to the schematic's
set compensation_side 21.1

# unit, plate spacing and strap width
set unit_side 28.8
set gap       4.0
set bar       2.0

# Units by row from the bottom: T on top, S on sec, D a dummy on bot.
set floorplan {
    {D D D D D D}
    {D S T S S D}
    {D S T S S D}
    {D D D D D D}
}

set root [pwd]
file mkdir [file join $root build layout]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_box {text layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    port make
}

# TopVia1 of one cut, with TopMetal1 and Metal5 around it from the caller
proc topvia {x y} {
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc place {master name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $master
    identify $name
}

drc off
load cotap_capbank -force
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Unit and its own extent
# -----------------------------------------------------------------------------
magic::gencell sg13g2::cap_cmim unit_0_0 w $unit_side l $unit_side
select cell unit_0_0
set unit_master [instance list celldef]
lassign [box values] x1 y1 x2 y2
set plate [expr {$x2 - $x1}]
set pitch [expr {$plate + $gap}]

# The generator sets TopMetal1 0.8 um inside the Metal5 plate.
set inset 0.8

set rows    [llength $floorplan]
set columns [llength [lindex $floorplan 0]]
set height  [expr {$rows * $pitch - $gap}]
set middle  [expr {$plate / 2.0}]
set half    [expr {$bar / 2.0}]

# -----------------------------------------------------------------------------
# Array of units
# -----------------------------------------------------------------------------
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 0 && $column == 0} continue
        place $unit_master unit_${row}_${column} \
            [expr {$x1 + $column * $pitch}] [expr {$y1 + $row * $pitch}]
    }
}

# -----------------------------------------------------------------------------
# Bottom plates on Metal5
# -----------------------------------------------------------------------------
# Straps join every plate to its neighbours. The row below the array gets
# stubs, so the dummy ties of the first row sit as on every other row.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch + $middle}]
    for {set column 1} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        paint_box m5 [expr {$x - $gap}] [expr {$y - $half}] $x [expr {$y + $half}]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch + $middle}]
        paint_box m5 [expr {$x - $half}] [expr {$y - $gap}] [expr {$x + $half}] $y
    }
}

# -----------------------------------------------------------------------------
# Ties below every unit
# -----------------------------------------------------------------------------
# Every unit has the same TopMetal1 tab over the strap below it. Only a
# dummy's tab carries the TopVia1 that ties its top plate to bot.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    set via_y [expr {$y - $gap / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch + $middle}]
        paint_box m6 [expr {$x - $half}] [expr {$via_y - 1.0}] [expr {$x + $half}] [expr {$y + $inset + 1.0}]
        if {[lindex $floorplan $row $column] eq "D"} {
            topvia $x $via_y
        }
    }
}

# -----------------------------------------------------------------------------
# Column buses on TopMetal1
# -----------------------------------------------------------------------------
# Each bus runs in the channel left of its column and takes the net of the
# active units there. The sec buses reach the collector above the array and
# the top buses the collector below it. A channel beside dummies alone
# carries a bot bus, so the last active column sees a bus on both sides too.
set collector  4.0
set sec_bottom [expr {$height + 2.0}]
set top_top    [expr {-$gap - 2.0}]
set reach(T)   {}
set reach(S)   {}

for {set column 1} {$column < $columns} {incr column} {
    set nets {}
    for {set row 0} {$row < $rows} {incr row} {
        set kind [lindex $floorplan $row $column]
        if {$kind ne "D" && $kind ni $nets} {
            lappend nets $kind
        }
    }
    if {[llength $nets] > 1} {
        error "column $column mixes top and sec units"
    }
    set bus_x1 [expr {$column * $pitch - $gap + 1.0}]
    set bus_x2 [expr {$column * $pitch - 1.0}]
    switch [lindex $nets 0] {
        T {
            paint_box m6 $bus_x1 [expr {$top_top - 2.0}] $bus_x2 $height
            lappend reach(T) $column
        }
        S {
            paint_box m6 $bus_x1 [expr {-$gap}] $bus_x2 [expr {$sec_bottom + 2.0}]
            lappend reach(S) $column
        }
        default {
            paint_box m6 $bus_x1 [expr {-$gap}] $bus_x2 $height
            for {set row 0} {$row < $rows} {incr row} {
                topvia [expr {($bus_x1 + $bus_x2) / 2.0}] [expr {$row * $pitch + $middle}]
            }
        }
    }

    # tabs of the active units into the bus
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex $floorplan $row $column] ne "D"} {
            set y [expr {$row * $pitch + $middle}]
            paint_box m6 $bus_x1 [expr {$y - $half}] [expr {$column * $pitch + $inset + 1.0}] [expr {$y + $half}]
        }
    }
}
if {$reach(T) eq {} || $reach(S) eq {}} {
    error "the floor plan needs units on both top and sec"
}

# -----------------------------------------------------------------------------
# Compensation of the pad cell
# -----------------------------------------------------------------------------
# One MIM below the top collector, under the first top column, in parallel
# with the fixed section. Its Metal5 joins the stub of that column and its
# TopMetal1 the collector.
set anchor_x [expr {[lindex $reach(T) 0] * $pitch + $middle}]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim compensation w $compensation_side l $compensation_side
select cell compensation
lassign [box values] cx1 cy1 cx2 cy2
set comp_plate [expr {$cx2 - $cx1}]
set comp_top   [expr {$top_top - $collector - 2.0}]
move to [expr {$anchor_x - $comp_plate / 2.0}]um [expr {$comp_top - $comp_plate}]um
set comp_tab [expr {$anchor_x + 3.0}]
paint_box m5 [expr {$anchor_x - $half}] $comp_top [expr {$anchor_x + $half}] [expr {-$gap}]
paint_box m6 $comp_tab [expr {$comp_top - $inset - 1.0}] [expr {$comp_tab + $bar}] [expr {$top_top - $collector}]

# -----------------------------------------------------------------------------
# Collectors
# -----------------------------------------------------------------------------
set sec_x1 [expr {[lindex $reach(S) 0] * $pitch - $gap + 1.0}]
set sec_x2 [expr {[lindex $reach(S) end] * $pitch - 1.0}]
set top_x1 [expr {[lindex $reach(T) 0] * $pitch - $gap + 1.0}]
set top_x2 [expr {max([lindex $reach(T) end] * $pitch - 1.0, $comp_tab + $bar)}]
paint_box m6 $sec_x1 $sec_bottom $sec_x2 [expr {$sec_bottom + $collector}]
paint_box m6 $top_x1 [expr {$top_top - $collector}] $top_x2 $top_top

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------
# A ptap ring on vss around the bank takes the substrate current that the
# bottom plates couple in at every phase edge.
select top cell
lassign [box values] bx1 by1 bx2 by2
set ring 2.0
set rx1 [expr {$bx1 - 2.0 - $ring}]
set ry1 [expr {$by1 - 2.0 - $ring}]
set rx2 [expr {$bx2 + 2.0 + $ring}]
set ry2 [expr {$by2 + 2.0 + $ring}]
foreach {left bottom right top} [list \
        $rx1 $ry1 $rx2 [expr {$ry1 + $ring}] \
        $rx1 [expr {$ry2 - $ring}] $rx2 $ry2 \
        $rx1 $ry1 [expr {$rx1 + $ring}] $ry2 \
        [expr {$rx2 - $ring}] $ry1 $rx2 $ry2] {
    paint_box ptap $left $bottom $right $top
    paint_box ptapc [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    paint_box m1 $left $bottom $right $top
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
label_box top m6 $top_x1 [expr {$top_top - $collector}] [expr {$top_x1 + $bar}] $top_top
label_box bot m5 [expr {$middle - $half}] [expr {-$gap}] [expr {$middle + $half}] 0
label_box sec m6 $sec_x1 $sec_bottom [expr {$sec_x1 + $bar}] [expr {$sec_bottom + $collector}]
label_box vss m1 $rx1 $ry1 [expr {$rx1 + $ring}] [expr {$ry1 + $ring}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
port renumber
gds write [file join $root build layout cotap_capbank.gds]
quit -noprompt
