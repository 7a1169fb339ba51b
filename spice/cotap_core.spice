* =============================================================================
* cotap_core.spice : COTAP analog core with estimated routing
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

* -----------------------------------------------------------------------------
* Routing between blocks
* -----------------------------------------------------------------------------
* No drawn block holds these wires, so they stay until the core is drawn.
* top runs from the pump over the bank to the comparator, pad and vr from the
* pins to the pump, bot and sec between the pump and the bank. The phases,
* the range and the strobe run from the clock generator to the pump and the
* comparator, clk_hv and rng_hv from the shifters to the clock generator.
Xwire_p1    p1     vss cparasitic c=15f
Xwire_p1b   p1b    vss cparasitic c=15f
Xwire_p1d   p1d    vss cparasitic c=15f
Xwire_p1db  p1db   vss cparasitic c=15f
Xwire_p2    p2     vss cparasitic c=15f
Xwire_p2b   p2b    vss cparasitic c=15f
Xwire_rnga  rnga   vss cparasitic c=10f
Xwire_rngab rngab  vss cparasitic c=10f
Xwire_strb  strobe vss cparasitic c=10f
Xwire_clk   clk_hv vss cparasitic c=5f
Xwire_rng   rng_hv vss cparasitic c=5f
Xwire_top   top    vss cparasitic c=20f
Xwire_bot   bot    vss cparasitic c=10f
Xwire_sec   sec    vss cparasitic c=10f
Xwire_pad   pad    vss cparasitic c=10f
Xwire_vr    vr     vss cparasitic c=20f
Xwire_vth   vth    vss cparasitic c=10f
Xwire_dec   dec    vss cparasitic c=5f
Xwire_raw   raw    vss cparasitic c=5f

.ends cotap_core
