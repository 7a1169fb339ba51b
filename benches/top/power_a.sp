COTAP power in range A, electrode touched
* =============================================================================
* power_a.sp : power in range A, touched
* =============================================================================

.param cbase = 10p
.param range = 1
.include benches/top/power_bench.spice
.end
