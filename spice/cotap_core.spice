* =============================================================================
* cotap_core.spice : COTAP analog core
* =============================================================================

.subckt cotap_core vdd vddd vss vr vth pad clk range_a raw

* level shifters
Xclkup   clk     clk_hv  clk_hvb  vddd vdd vss cotap_levelup
Xrangeup range_a rng_hv  rng_hvb  vddd vdd vss cotap_levelup

* clock generator
Xclockgen clk_hv rng_hv p1 p1b p1d p1db p2 p2b strobe rnga rngab vdd vss cotap_clockgen

* converter
Xpump top bot sec pad vr p1 p1b p1d p1db p2 p2b p2 p2b rnga rngab vdd vss cotap_pump
Xbank top bot sec vss cotap_capbank

* decision
Xcomparator top vth strobe dec vdd vss cotap_comparator
Xleveldown  dec raw vddd vss cotap_leveldown

.ends cotap_core
