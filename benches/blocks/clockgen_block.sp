clockgen_block: level shifters and clock generator
* ============================================================================
* clockgen_block.sp : clock generator and level shifters testbench
* ============================================================================

.param tclk   = 30.52u
.param tedge  = 5n
.csparam tclk  = tclk
.csparam vhalf = 'vdd/2'
.csparam vddd_v = vddd

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Separate sources split the vdd power between the shifters and the generator.
Vvddcg   vddcg  0  {vdd}
Vvddls   vddls  0  {vdd}
Vvddd    vddd   0  {vddd}

* ----------------------------------------------------------------------------
* Pins at vddd level
* ----------------------------------------------------------------------------
* The clock starts high, so the first phase is a precharge. range_a drops
* inside the second precharge and rises again inside the second share phase.
Vclk     clksrc 0  pulse({vddd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk     clksrc clkpin 100
Vrange   rngsrc 0  pwl(0 {vddd} {1.25*tclk} {vddd} {1.25*tclk+tedge} 0
+                      {1.75*tclk} 0 {1.75*tclk+tedge} {vddd})
Rrange   rngsrc rngpin 100

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
Xlsclk   clkpin clk  clkn  vddd vddls 0 cotap_levelup
Xlsrng   rngpin rng  rngn  vddd vddls 0 cotap_levelup
Xgen     clk rng p1 p1b p1d p1db p2 p2b strobe rnga rngab vddcg 0 cotap_clockgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Transmission-gate gates plus wire on the phases, comparator on strobe,
* range switches on rnga and rngab.
Cp1      p1     0  60f
Cp1b     p1b    0  60f
Cp1d     p1d    0  60f
Cp1db    p1db   0  60f
Cp2      p2     0  60f
Cp2b     p2b    0  60f
Cstrobe  strobe 0  30f
Crnga    rnga   0  30f
Crngab   rngab  0  30f

.control
save v(clk) v(rng) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(strobe)
+    v(rnga) v(rngab) i(vvddcg) i(vvddls) i(vvddd)
let tstop = 4*tclk
tran 10n $&tstop

* A run that stopped early leaves the windows below short, so it gives no
* figure.
let finished = time[length(time) - 1] gt tstop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

* edges of the third period
let trise = 2*tclk - 20n
let tfall = 2.5*tclk - 20n
meas tran st_r   when v(strobe)=$&vhalf rise=1 td=$&trise
meas tran p2_f   when v(p2)=$&vhalf     fall=1 td=$&trise
meas tran p2b_r  when v(p2b)=$&vhalf    rise=1 td=$&trise
meas tran p1_r   when v(p1)=$&vhalf     rise=1 td=$&trise
meas tran p1b_f  when v(p1b)=$&vhalf    fall=1 td=$&trise
meas tran p1d_r  when v(p1d)=$&vhalf    rise=1 td=$&trise
meas tran p1db_f when v(p1db)=$&vhalf   fall=1 td=$&trise
meas tran st_f   when v(strobe)=$&vhalf fall=1 td=$&trise
meas tran p1_f   when v(p1)=$&vhalf     fall=1 td=$&tfall
meas tran p1b_r  when v(p1b)=$&vhalf    rise=1 td=$&tfall
meas tran p1d_f  when v(p1d)=$&vhalf    fall=1 td=$&tfall
meas tran p1db_r when v(p1db)=$&vhalf   rise=1 td=$&tfall
meas tran p2_r   when v(p2)=$&vhalf     rise=1 td=$&tfall
meas tran p2b_f  when v(p2b)=$&vhalf    fall=1 td=$&tfall

* A switch pair is dead from the later of its outgoing gates (nmos or pmos)
* to the earlier of its incoming ones.
let p2_last  = max(p2_f, p2b_r)
let p2_first = min(p2_f, p2b_r)
let p1_on    = min(p1_r, p1b_f)
let p1d_on   = min(p1d_r, p1db_f)
let p1_last  = max(p1_f, p1b_r)
let p1d_last = max(p1d_f, p1db_r)
let p2_on    = min(p2_r, p2b_f)
let strobe_to_p2_ns = (p2_first - st_r)*1e9
let dead_rise_ns    = (min(p1_on, p1d_on) - p2_last)*1e9
let dead_fall_ns    = (p2_on - max(p1_last, p1d_last))*1e9
let dead_max_ns     = max(max(p1_on, p1d_on) - p2_last, p2_on - min(p1_last, p1d_last))*1e9
let strobe_width_ns = (st_f - st_r)*1e9
let reset_to_p2_ns  = (p2_first - st_f)*1e9

* range latch
let t_first  = 0.4*tclk
let t_follow = 1.45*tclk
let t_hold   = 1.95*tclk
let t_next   = 2.25*tclk
meas tran ra_first  find v(rnga)  at=$&t_first
meas tran rb_first  find v(rngab) at=$&t_first
meas tran ra_follow find v(rnga)  at=$&t_follow
meas tran rb_follow find v(rngab) at=$&t_follow
meas tran ra_hold   find v(rnga)  at=$&t_hold
meas tran ra_next   find v(rnga)  at=$&t_next
meas tran rb_next   find v(rngab) at=$&t_next
let rnga_follows = (ra_first gt vhalf) and (rb_first lt vhalf) and (ra_follow lt vhalf) and (rb_follow gt vhalf) and (ra_next gt vhalf) and (rb_next lt vhalf)
let rnga_holds   = ra_hold lt vhalf

* power over periods 3 and 4
let t_from = 2*tclk
let t_to   = 4*tclk
meas tran i_gen  avg i(vvddcg) from=$&t_from to=$&t_to
meas tran i_ls   avg i(vvddls) from=$&t_from to=$&t_to
meas tran i_lv   avg i(vvddd)  from=$&t_from to=$&t_to
let clockgen_uw = -i_gen*2*vhalf*1e6
let levelup_uw  = -i_ls*2*vhalf*1e6
let vdd_uw      = clockgen_uw + levelup_uw
let vddd_uw     = -i_lv*vddd_v*1e6

* idle supply current late in each phase, shifters and generator together
let t_p1a = 2.3*tclk
let t_p1b = 2.45*tclk
let t_p2a = 2.8*tclk
let t_p2b = 2.95*tclk
meas tran i_gen_p1 avg i(vvddcg) from=$&t_p1a to=$&t_p1b
meas tran i_ls_p1  avg i(vvddls) from=$&t_p1a to=$&t_p1b
meas tran i_gen_p2 avg i(vvddcg) from=$&t_p2a to=$&t_p2b
meas tran i_ls_p2  avg i(vvddls) from=$&t_p2a to=$&t_p2b
let idle_vdd_na = -min(i_gen_p1 + i_ls_p1, i_gen_p2 + i_ls_p2)*1e9

echo "strobe_to_p2_ns = $&strobe_to_p2_ns"
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "reset_to_p2_ns = $&reset_to_p2_ns"
echo "rnga_follows = $&rnga_follows"
echo "rnga_holds = $&rnga_holds"
echo "clockgen_uw = $&clockgen_uw"
echo "levelup_uw = $&levelup_uw"
echo "vdd_uw = $&vdd_uw"
echo "vddd_uw = $&vddd_uw"
echo "idle_vdd_na = $&idle_vdd_na"
.endc

.end
