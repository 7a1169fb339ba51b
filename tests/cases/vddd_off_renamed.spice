* =============================================================================
* vddd_off_renamed.spice : idle core without a dec net, for tests
* =============================================================================
* The comparator output is named decision here and sits at mid-rail, so the
* bench cannot read dec. Every other probed net is defined.

.subckt cotap_core vdd vddd vss vr vth pad clk range_a raw

* probed nets
Bclk_hv   clk_hv   vss v = 0
Brng_hv   rng_hv   vss v = 0
Bp1       p1       vss v = v(vdd)
Bp1b      p1b      vss v = 0
Bp1d      p1d      vss v = v(vdd)
Bp1db     p1db     vss v = 0
Bp2       p2       vss v = 0
Bp2b      p2b      vss v = v(vdd)
Bstrobe   strobe   vss v = 0
Brnga     rnga     vss v = 0
Brngab    rngab    vss v = v(vdd)
Bdecision decision vss v = 0.5 * v(vdd)

* supply current
Isupply   vdd      vss 0.42u

* pins
Rvr       vr       vss 1g
Rvth      vth      vss 1g
Rpad      pad      vss 1g
Rclk      clk      vss 1g
Rrange    range_a  vss 1g
Rraw      raw      vss 1meg
.ends cotap_core

* top cell around the core, as in spice/cotap.spice
.subckt cotap vdd vddd vss vr vth pad clk range_a rst_n raw touch
Xcore  vdd vddd vss vr vth pad clk range_a raw cotap_core
Rrst   rst_n vss 1g
Rtouch touch vss 1meg
.ends cotap
