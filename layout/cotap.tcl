# =============================================================================
# cotap.tcl : analog core and macro top cells
# =============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set layouts [file join [pwd] build layout]
set debounce_gds [file join [pwd] build flow results ihp-sg13g2 cotap_debounce base 6_final.gds]

# -----------------------------------------------------------------------------
# Wiring helpers
# -----------------------------------------------------------------------------
# A wire of width w through a list of points, each leg straight.
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Vias on one point between two metal levels, 1 to 6 (TopMetal1). Metal
# between two cuts gets a 0.4 um pad for its minimum area. A TopVia1 needs a
# 1.64 um TopMetal1 pad and 0.1 um of Metal5 around its cut.
proc vias {x y from to} {
    set cuts   {{} m2contact m3contact via3 via4}
    set metals {{} metal1 metal2 metal3 metal4 metal5}
    set low  [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    for {set level $low} {$level < $high} {incr level} {
        if {$level > $low && $level < 5} {
            square [lindex $metals $level] $x $y 0.2
        }
        if {$level == 5} {
            square metal5 $x $y 0.41
            square metal6 $x $y 0.82
            square via5   $x $y 0.31
        } else {
            square [lindex $cuts $level] $x $y 0.15
        }
    }
}

proc signal {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# A block with the lower-left corner of its bounding box on x y, after the
# flips given (sideways, upsidedown).
proc put {master name x y {flips {}}} {
    place_cell $master $name 0 0
    select cell $name
    foreach flip $flips {
        $flip
    }
    move to [um $x] [um $y]
    set ::placed($name) [list $master [box values] $flips]
    select clear
}

# A point of a placed block, from the block's own coordinates
proc at {name x y} {
    lassign $::placed($name) master bounds flips
    lassign $::extent($master) lx1 ly1 lx2 ly2
    lassign $bounds x1 y1
    if {"sideways" in $flips} {
        set x [expr {$lx2 + $lx1 - $x}]
    }
    if {"upsidedown" in $flips} {
        set y [expr {$ly2 + $ly1 - $y}]
    }
    return [list [expr {$x - $lx1 + $x1}] [expr {$y - $ly1 + $y1}]]
}

proc ax {name x} {
    return [lindex [at $name $x 0] 0]
}

proc ay {name y} {
    return [lindex [at $name 0 $y] 1]
}

# -----------------------------------------------------------------------------
# Drawn blocks
# -----------------------------------------------------------------------------
drc off
gds readonly true
foreach master {cotap_pump cotap_capbank cotap_comparator cotap_clockgen
                cotap_levelup cotap_leveldown} {
    set gds [file join $layouts $master.gds]
    if {![file exists $gds]} {
        error "no layout $gds"
    }
    gds read $gds
    load $master
    select top cell
    set extent($master) [box values]
}

# =============================================================================
# cotap_core
# =============================================================================
open_cell cotap_core

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# The clock generator runs along the bottom under a channel of phase
# tracks. The comparator sits on the channel with the bank over it, and the
# pump fills the pocket that the bank leaves below its compensation MIM,
# so top, bot and sec reach the bank in a few um. The phase lines drop from
# the pump to the channel in a corridor west of the comparator. The vddd
# blocks sit under the comparator's vth MIMs, whose vss bottom plate
# shields them, above the debounce in the south-east corner of the macro.
set comparator_y 33.3
set bank_y       [expr {$comparator_y + 56.3}]

put cotap_clockgen   xclockgen   11.65  0.14
put cotap_comparator xcomparator 25.0   $comparator_y
put cotap_capbank    xbank        0.0   $bank_y
put cotap_pump       xpump        5.25  [expr {$bank_y + 4.0}]
put cotap_leveldown  xleveldown  91.0   57.0
put cotap_levelup    xclkup     117.5   40.5 sideways
put cotap_levelup    xrangeup   117.5   64.5 sideways

# Supply trunks on Metal2 along the west edge
set vss_x 0.9
set vdd_x 2.8
rect metal2 0.3 0.0 1.5 [ay xpump 8.0]
rect metal2 2.1 0.0 3.5 [ay xpump 8.0]

# -----------------------------------------------------------------------------
# Phase channel
# -----------------------------------------------------------------------------
# Metal5 runs vertically and Metal4 along the tracks. Each net rises from
# the clock generator on its own column, runs along its track and drops to
# the pump on the pump's column; no two columns of different nets lie
# closer than 0.7 um.
proc track {index} {
    return [expr {26.6 + 0.6 * $index}]
}

# net, track, clock generator column and the Metal4 pin's height (0 for a
# Metal5 pin), pump columns
set phases {
    p2     0  {42.0 20.56}  {5.55 11.1}
    p1d    1  {38.5 19.96}  {9.25}
    p2b    2  {30.8 0}      {13.9 15.7}
    p1db   3  {24.7 0}      {14.8}
    p1b    4  {17.2 17.56}  {13.0}
    p1     5  {11.5 16.36}  {3.8}
    rngab  6  {3.75 0}      {-2.8}
    rnga   7  {0.4 0}       {1.7}
}

foreach {net index source columns} $phases {
    set y [track $index]
    set phase_track($net) $y
    lassign $source column pin
    lassign [at xclockgen $column $pin] x start
    if {$pin == 0} {
        set start [ay xclockgen 20.0]
    } else {
        vias $x $start 4 5
    }
    wire metal5 0.3 $x $start $x $y
    vias $x $y 4 5
    set xs [list $x]
    foreach column $columns {
        set x [ax xpump $column]
        vias $x $y 4 5
        lappend xs $x
    }
    wire metal4 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    signal $net metal4 [lindex $xs 0] $y
}

# -----------------------------------------------------------------------------
# Pump leads
# -----------------------------------------------------------------------------
# Pins on the pump's south side go straight down on Metal5. Those on its
# north side run east on Metal4 past the pump and drop from there.
foreach {net x y from} {
    rngab -2.8  -3.2 3
    rnga   1.7  -3.8 3
    p1     3.8  -2.6 3
    p2     5.55 -1.5 2
    p1d    9.25 -1.5 2
    p2    11.1  -1.5 2
} {
    lassign [at xpump $x $y] px py
    vias $px $py $from 5
    wire metal5 0.3 $px $py $px $phase_track($net)
}

foreach {net x y from column} {
    p1b   3.8  11.3  3 13.0
    p2b   5.55  9.3  2 13.9
    p1db  9.25 10.0  2 14.8
    p2b  11.1  10.7  2 15.7
} {
    lassign [at xpump $x $y] px py
    vias $px $py $from 4
    set cx [ax xpump $column]
    wire metal4 0.3 $px $py $cx $py
    vias $cx $py 4 5
    wire metal5 0.3 $cx $py $cx $phase_track($net)
}

# -----------------------------------------------------------------------------
# Strobe and shifted inputs
# -----------------------------------------------------------------------------
# strobe takes the top track and meets the comparator's own Metal4 strobe,
# which runs down its west edge.
lassign [at xclockgen 1.9 4.08] x y
vias $x $y 4 5
wire metal5 0.3 $x $y $x [track 10]
vias $x [track 10] 4 5
lassign [at xcomparator 0.45 1.95] cx cy
wire metal4 0.3 $x [track 10] $cx [track 10] $cx $cy
signal strobe metal4 $cx [track 10]

# clk_hv taps the clock generator's Metal4 clk line from above.
lassign [at xclkup 18.1 9.95] ux uy
lassign [at xclockgen 58.0 3.48] gx gy
set drop 112.5
wire metal3 0.3 $ux $uy $drop $uy $drop [track 9]
vias $drop [track 9] 3 4
wire metal4 0.3 $drop [track 9] $gx [track 9]
vias $gx [track 9] 4 5
wire metal5 0.3 $gx [track 9] $gx $gy
vias $gx $gy 4 5
signal clk_hv metal4 $gx [track 9]

# rng_hv crosses under clk_hv's Metal3 on Metal4.
lassign [at xrangeup 18.1 9.95] ux uy
lassign [at xclockgen 13.0 20.0] gx gy
set jog  115.0
set drop 113.3
set turn 46.0
wire metal3 0.3 $ux $uy $jog $uy
vias $jog $uy 3 4
wire metal4 0.3 $jog $uy $jog $turn
vias $jog $turn 3 4
wire metal3 0.3 $jog $turn $drop $turn $drop [track 8]
vias $drop [track 8] 3 4
wire metal4 0.3 $drop [track 8] $gx [track 8]
vias $gx [track 8] 4 5
wire metal5 0.3 $gx [track 8] $gx $gy
signal rng_hv metal4 $gx [track 8]

# -----------------------------------------------------------------------------
# Converter
# -----------------------------------------------------------------------------
# top leaves the pump east on Metal4 for the bank's first top bus, and
# drops from there on Metal5 to the comparator's input, away from the
# phase corridor.
set bus_x 30.1
lassign [at xpump 2.5 3.5] px py
vias $px $py 3 4
wire metal4 0.3 $px $py $bus_x $py
vias $bus_x $py 4 6
lassign [at xcomparator 15.0 37.39] cx cy
set above [expr {$bank_y + 0.5}]
wire metal5 0.3 $bus_x $py $bus_x $above $cx $above $cx $cy
vias $cx $cy 3 5
signal top metal5 $cx $above

# bot joins the bottom plate of the bank's first dummy strip.
lassign [at xpump 10.5 2.3] px py
vias $px $py 3 4
wire metal4 0.3 $px $py 26.3 $py
vias 26.3 $py 4 5
signal bot metal4 $px $py

# sec drops to the bank's collector.
lassign [at xpump 0.45 4.5] px py
vias $px $py 2 5
set collector [expr {$bank_y + 1.0}]
wire metal5 0.3 $px $py $px $collector
vias $px $collector 5 6
signal sec metal5 $px $collector

# pad and vr leave west to their pins, vr on Metal4 between bot and top.
lassign [at xpump 6.0 5.2] px py
vias $px $py 2 3
rect metal3 0.0 [expr {$py - 0.15}] $px [expr {$py + 0.15}]
pin pad metal3 0.0 [expr {$py - 0.15}] 0.3 [expr {$py + 0.15}]

lassign [at xpump 11.4 2.9] px py
vias $px $py 3 4
rect metal4 0.0 [expr {$py - 0.15}] $px [expr {$py + 0.15}]
pin vr metal4 0.0 [expr {$py - 0.15}] 0.3 [expr {$py + 0.15}]

# -----------------------------------------------------------------------------
# Decision
# -----------------------------------------------------------------------------
lassign [at xcomparator 10.6 38.79] cx cy
rect metal3 0.0 [expr {$cy - 0.15}] $cx [expr {$cy + 0.15}]
pin vth metal3 0.0 [expr {$cy - 0.15}] 0.3 [expr {$cy + 0.15}]

# dec leaves the comparator downwards, clear of its Metal4, and enters the
# level-down's input from below.
lassign [at xcomparator 51.65 18.7] cx cy
lassign [at xcomparator 51.65 15.0] cx low
lassign [at xleveldown 1.85 1.25] dx dy
wire metal4 0.3 $cx $cy $cx $low $dx $low $dx $dy
signal dec metal4 $cx $low

# raw rises through the level-down and runs east above the shifters.
set raw_y  90.6
set raw_x 164.4
lassign [at xleveldown 11.1 8.2] dx dy
wire metal4 0.3 $dx $dy $dx $raw_y $raw_x $raw_y $raw_x 40.8
pin raw metal4 [expr {$raw_x - 0.15}] 40.65 [expr {$raw_x + 0.15}] 40.95

# -----------------------------------------------------------------------------
# Logic inputs
# -----------------------------------------------------------------------------
set range_x 165.2
set clk_x   166.0
lassign [at xrangeup 2.455 1.4] ux uy
wire metal3 0.3 $ux $uy $range_x $uy
vias $range_x $uy 3 4
wire metal4 0.3 $range_x $uy $range_x 40.8
pin range_a metal4 [expr {$range_x - 0.15}] 40.65 [expr {$range_x + 0.15}] 40.95

lassign [at xclkup 2.455 1.4] ux uy
wire metal3 0.3 $ux $uy $clk_x $uy
vias $clk_x $uy 3 4
wire metal4 0.3 $clk_x $uy $clk_x 40.8
pin clk metal4 [expr {$clk_x - 0.15}] 40.65 [expr {$clk_x + 0.15}] 40.95

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
# Rails of the clock generator, west to the trunks
set west [ax xclockgen -1.8]
foreach {net low high} {vss 0.1 1.61  vss 27.13 28.94  vdd 10.22 14.92} {
    set y1 [ay xclockgen $low]
    set y2 [ay xclockgen $high]
    set x [set ${net}_x]
    rect metal1 [expr {$x - 0.6}] $y1 $west $y2
    for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.25} {set y [expr {$y + 0.6}]} {
        vias $x $y 1 2
    }
}

# Comparator and pump, on Metal3
foreach {net block x y from} {
    vdd xcomparator  1.5 21.15 3
    vss xcomparator  1.8 10.45 3
    vdd xpump       -0.95 8.0  1
    vss xpump        7.85 5.8  2
} {
    lassign [at $block $x $y] bx by
    vias $bx $by $from 3
    wire metal3 0.3 $bx $by [expr {[set ${net}_x] - 0.6}] $by
    vias [set ${net}_x] $by 2 3
}

# The bank's tie ring runs over the vss trunk.
for {set y [expr {$bank_y + 0.5}]} {$y < $bank_y + 10.0} {set y [expr {$y + 1.0}]} {
    vias $vss_x $y 1 2
}

# Straps over the shifters for the vddd blocks, each with a Metal4 spine
# through both level-ups on a column that their own supply taps use.
set vddd_y 87.5
set vdd_y  88.5
set vss_y  89.5
wire metal3 0.3 [expr {$vdd_x - 0.6}] $vdd_y [ax xclkup 17.35] $vdd_y
wire metal3 0.3 [expr {$vss_x - 0.6}] $vss_y [ax xclkup 0.3] $vss_y
vias $vdd_x $vdd_y 2 3
vias $vss_x $vss_y 2 3

set x [ax xclkup 17.35]
wire metal4 0.3 $x [ay xclkup 11.8] $x $vdd_y
vias $x $vdd_y 3 4

set x [ax xclkup 2.55]
set spine(vddd) $x
lassign [at xleveldown 7.75 17.14] dx dy
wire metal4 0.3 $dx $dy $dx $vddd_y
vias $dx $vddd_y 3 4
wire metal3 0.3 $dx $vddd_y $x $vddd_y
vias $x $vddd_y 3 4
wire metal4 0.3 $x 40.8 $x $vddd_y
pin vddd metal4 [expr {$x - 0.15}] 40.65 [expr {$x + 0.15}] 40.95

set x [ax xclkup 0.3]
set spine(vss) $x
foreach block {xclkup xrangeup} {
    vias $x [ay $block 0.3] 1 4
}
wire metal4 0.3 $x [ay xclkup 0.3] $x $vss_y
vias $x $vss_y 3 4
lassign [at xleveldown 0.3 17.7] dx dy
vias $dx $dy 1 4
wire metal4 0.3 $dx $dy $dx $vss_y
vias $dx $vss_y 3 4

pin vss metal2 0.3 0.0 1.5 0.5
pin vdd metal2 2.1 0.0 3.5 0.5

select top cell
port renumber
write_cell
select top cell
set extent(cotap_core) [box values]

# =============================================================================
# cotap
# =============================================================================
if {![file exists $debounce_gds]} {
    error "no layout $debounce_gds, run make flow"
}
gds read $debounce_gds
load cotap_debounce
select top cell
set extent(cotap_debounce) [box values]

open_cell cotap
put cotap_core xcore {*}[lrange $extent(cotap_core) 0 1]

# The debounce turns its west pins to the macro's east edge. Its drawn
# shapes end 0.58 um inside its 40 um boundary at the bottom and 1.28 um at
# the east, so the boundary sits on 122 0.
lassign $extent(cotap_debounce) dx1 dy1 dx2 dy2
put cotap_debounce xdebounce [expr {162.0 - $dx2}] [expr {40.0 - $dy2}] {sideways upsidedown}
set edge [lindex $extent(cotap_core) 2]

# Signals to the east edge; the core's inputs and raw join from above.
foreach {net y core_x} {
    touch   10.08 {}
    rst_n   15.12 {}
    raw     20.16 164.4
    range_a 25.20 165.2
    clk     30.24 166.0
} {
    lassign [at xdebounce 0.36 $y] px py
    rect metal3 $px [expr {$py - 0.1}] $edge [expr {$py + 0.1}]
    if {$core_x ne ""} {
        wire metal4 0.3 $core_x 40.8 $core_x $py
        vias $core_x $py 3 4
    }
    pin $net metal3 [expr {$edge - 0.3}] [expr {$py - 0.1}] $edge [expr {$py + 0.1}]
}

# Logic supply and ground from the core's spines onto the debounce's ring
lassign [at xdebounce 20.0 1.08] vx vddd_y
set x $spine(vddd)
wire metal4 0.3 $x 40.8 $x $vddd_y
vias $x $vddd_y 3 4
rect metal3 $vx [expr {$vddd_y - 0.5}] $edge [expr {$vddd_y + 0.5}]
pin vddd metal3 [expr {$edge - 0.3}] [expr {$vddd_y - 0.5}] $edge [expr {$vddd_y + 0.5}]

lassign [at xdebounce 20.0 2.68] vx vss_y
set x $spine(vss)
wire metal4 0.3 $x 41.0 $x $vss_y
vias $x $vss_y 3 4

foreach {net x} {vss 0.9 vdd 2.8} {
    pin $net metal2 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] 0.5
}
foreach net {pad vr vth} {
    goto xcore/$net
    lassign [box values] x1 y1 x2 y2
    set layer [expr {$net eq "vr" ? "metal4" : "metal3"}]
    pin $net $layer 0.0 $y1 0.3 $y2
}

# Pin kinds for the abstract, which covers the rest of the macro with
# obstructions.
foreach {net class use} {
    vdd     inout  power
    vddd    inout  power
    vss     inout  ground
    vr      input  analog
    vth     input  analog
    pad     inout  analog
    clk     input  signal
    range_a input  signal
    rst_n   input  signal
    raw     output signal
    touch   output signal
} {
    port $net class $class
    port $net use $use
}

select top cell
port renumber
write_cell
lef write [file join $layouts cotap] -hide

quit -noprompt
