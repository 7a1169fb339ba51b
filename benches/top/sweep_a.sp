COTAP electrode sweep in range A
* =============================================================================
* sweep_a.sp : one electrode value in range A
* =============================================================================

.param range = 1
.include benches/top/view_cosim.spice
.include benches/top/sweep_bench.spice
.end
