* =============================================================================
* duty_bench.spice : 40% clock with 50 ns edges in range B
* =============================================================================
* The finger joins at 1.25T as in top_b. The flag must rise at the sample of
* 5.4T, and the run ends soon after it.

.param cbase = 2.5p
.param range_first = 1
.param range_then  = 0
.include benches/top/view_routed.spice
.include benches/top/top_bench.spice

.param clk_high    = {0.4*period}
.param clk_edge    = 50n
.param rst_release = {0.3*period}
.param run_length  = {5.8*period}
