COTAP whole circuit in range B, touched from 1.25T to 7.25T
* =============================================================================
* top_b.sp : whole circuit in range B
* =============================================================================

.param cbase = 2.5p
.param range_first = 1
.param range_then  = 0
.include benches/top/view_cosim.spice
.include benches/top/top_bench.spice
.end
