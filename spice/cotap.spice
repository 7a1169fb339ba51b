* =============================================================================
* cotap.spice : COTAP top level, analog core and routed debounce
* =============================================================================

.include spice/cotap_core.spice

.subckt cotap vdd vddd vss vr vth pad clk range_a rst_n raw touch

Xcore     vdd vddd vss vr vth pad clk range_a raw cotap_core

* debounce, routed by the stock flow
Xdebounce clk rst_n range_a raw touch vddd vss cotap_debounce

.ends cotap
