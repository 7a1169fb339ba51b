COTAP routed debounce with a 40% clock, default trtol
* =============================================================================
* debounce_hold_landed.sp : held registers at the default trtol
* =============================================================================

.include benches/blocks/debounce_hold_bench.spice
.option trtol=7
.end
