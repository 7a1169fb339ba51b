COTAP whole circuit in range B with a fixed 3.9 pF electrode, default trtol
* =============================================================================
* threshold_b_landed.sp : threshold case at the default trtol
* =============================================================================

.include benches/top/threshold_bench.spice
.option trtol=7
.end
