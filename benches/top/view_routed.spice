* =============================================================================
* view_routed.spice : whole circuit with the routed debounce
* =============================================================================

.include spice/cotap.spice

Xdut vdd vddd 0 vr vth pad clk range_a rst_n raw touch cotap
