COTAP power in range B, electrode touched
* =============================================================================
* power_b.sp : power in range B, touched
* =============================================================================

.param cbase = 2.5p
.param range = 0
.include benches/top/power_bench.spice
.end
