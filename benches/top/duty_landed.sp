COTAP whole circuit with a 40% clock and 50 ns clock edges, default trtol
* =============================================================================
* duty_landed.sp : duty case at the default trtol
* =============================================================================

.include benches/top/duty_bench.spice
.option trtol=7
.end
