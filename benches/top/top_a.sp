COTAP whole circuit in range A, touched from 1.25T to 7.25T
* =============================================================================
* top_a.sp : whole circuit in range A
* =============================================================================

.param cbase = 10p
.param range_first = 0
.param range_then  = 1
.include benches/top/view_cosim.spice
.include benches/top/top_bench.spice
.end
