* =============================================================================
* threshold_bench.spice : range B with a fixed 3.9 pF electrode
* =============================================================================

.param range = 0
* The reproducer keeps the routed debounce that it was found with.
.include benches/top/view_routed.spice
.include benches/top/sweep_bench.spice

.param cp         = 3.9p
.param run_length = {6.3*period}
