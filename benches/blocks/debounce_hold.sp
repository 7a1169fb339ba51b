COTAP routed debounce with a 40% clock and 50 ns clock edges
* =============================================================================
* debounce_hold.sp : held registers of the debounce
* =============================================================================

.include benches/blocks/debounce_hold_bench.spice
.end
