* =============================================================================
* view_cosim.spice : whole circuit with the debounce RTL in Icarus
* =============================================================================

.include benches/top/cotap_cosim.spice

Xdut vdd vddd 0 vr vth pad clk range_a rst_n raw touch cotap_cosim
