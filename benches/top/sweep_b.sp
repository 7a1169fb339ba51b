COTAP electrode sweep in range B
* =============================================================================
* sweep_b.sp : one electrode value in range B
* =============================================================================

.param range = 0
.include benches/top/view_cosim.spice
.include benches/top/sweep_bench.spice
.end
