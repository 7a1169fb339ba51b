* =============================================================================
* vddd_off_behavioural.spice : idle core of known levels, for tests
* =============================================================================
* Each probed net sits at its level_NAME times vdd, a global parameter of the
* test deck. vdd draws start_current until 15 us, then idle_current. After
* halt_time the run stops with 'timestep too small'.

.subckt cotap_core vdd vddd vss vr vth pad clk range_a raw

* probed nets
Bclk_hv  clk_hv  vss v = level_clk_hv  * v(vdd)
Brng_hv  rng_hv  vss v = level_rng_hv  * v(vdd)
Bp1      p1      vss v = level_p1      * v(vdd)
Bp1b     p1b     vss v = level_p1b     * v(vdd)
Bp1d     p1d     vss v = level_p1d     * v(vdd)
Bp1db    p1db    vss v = level_p1db    * v(vdd)
Bp2      p2      vss v = level_p2      * v(vdd)
Bp2b     p2b     vss v = level_p2b     * v(vdd)
Bstrobe  strobe  vss v = level_strobe  * v(vdd)
Brnga    rnga    vss v = level_rnga    * v(vdd)
Brngab   rngab   vss v = level_rngab   * v(vdd)
Bdec     dec     vss v = level_dec     * v(vdd)

* supply current
Isupply  vdd     vss pwl(0 {start_current} 15u {start_current}
+                        16u {idle_current})

* pins
Rvr      vr      vss 1g
Rvth     vth     vss 1g
Rpad     pad     vss 1g
Rclk     clk     vss 1g
Rrange   range_a vss 1g
Rraw     raw     vss 1meg

* halt
Bhalt    halt    vss v = (time > halt_time) ? ((v(halt) < 0.5) ? 1 : 0) : 0
.ends cotap_core

* top cell around the core, as in spice/cotap.spice
.subckt cotap vdd vddd vss vr vth pad clk range_a rst_n raw touch
Xcore  vdd vddd vss vr vth pad clk range_a raw cotap_core
Rrst   rst_n vss 1g
Rtouch touch vss 1meg
.ends cotap
