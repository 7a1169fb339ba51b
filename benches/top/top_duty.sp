COTAP whole circuit in range B with a 40% clock and 50 ns clock edges
* =============================================================================
* top_duty.sp : short clock high time and slow clock edges
* =============================================================================

.include benches/top/duty_bench.spice
.end
