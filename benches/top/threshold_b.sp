COTAP whole circuit in range B with a fixed 3.9 pF electrode
* =============================================================================
* threshold_b.sp : range B just above its touch threshold
* =============================================================================

.include benches/top/threshold_bench.spice
.end
