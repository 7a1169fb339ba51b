debounce_block: routed debounce on the kit's standard cells
* =============================================================================
* debounce_block.sp : routed debounce netlist testbench
* =============================================================================

.include spice/cotap_debounce.spice

.param tclk  = 30.52u
.param tedge = 5n
.csparam tclk = {tclk}
.csparam vhalf = {vddd/2}
.csparam stop = {7*tclk}

* -----------------------------------------------------------------------------
* Supply and pins
* -----------------------------------------------------------------------------
* The clock starts high and falls at (k + 0.5)T. rst_n is pulsed low inside
* the first precharge. range_a stays high, which the synchronizer takes for a
* change from its reset value, so the count restarts at 1.5T. raw therefore
* rises after 1.5T and falls after 6.5T. It is high at five falling edges,
* and touch must rise at the fourth (5.5T).
Vvddd    vddd   0  {vddd}
Vclk     clksrc 0  pulse({vddd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk     clksrc clk 100
Vrst     rstsrc 0  pwl(0 {vddd} {0.1*tclk} {vddd} {0.1*tclk+tedge} 0
+                      {0.3*tclk} 0 {0.3*tclk+tedge} {vddd})
Rrst     rstsrc rst_n 100
Vrange   rngsrc 0  {vddd}
Rrange   rngsrc range_a 100
Vraw     rawsrc 0  pwl(0 0 {1.75*tclk} 0 {1.75*tclk+tedge} {vddd}
+                      {6.75*tclk} {vddd} {6.75*tclk+tedge} 0)
Rraw     rawsrc raw 100

Xdut     clk rst_n range_a raw touch vddd 0 cotap_debounce

* next stage of touch
Xload    touchb touch vddd 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
.control
save v(touch)
* A step of 100 ns stopped with 'timestep too small' at the release of rst_n.
tran 50n $&stop

* A run that stopped early gives no figure.
let finished = time[length(time) - 1] gt stop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

* touch after reset, 100 ns before and 1 us after the fourth edge, at the end
let t_reset  = 0.4*tclk
let t_before = 5.5*tclk - 100n
let t_after  = 5.5*tclk + 1u
let t_last   = 7*tclk - 100n
meas tran touch_reset_v  find v(touch) at=$&t_reset
meas tran touch_before_v find v(touch) at=$&t_before
meas tran touch_after_v  find v(touch) at=$&t_after
meas tran touch_last_v   find v(touch) at=$&t_last
meas tran touch_rise_s   when v(touch)=$&vhalf rise=1
let touch_rise_edge     = touch_rise_s/tclk
let touch_rise_delay_ns = (touch_rise_s - 5.5*tclk)*1e9
let touch_wrong = (touch_reset_v gt vhalf) + (touch_before_v gt vhalf)
+               + (touch_after_v lt vhalf) + (touch_last_v lt vhalf)
print touch_reset_v touch_before_v touch_after_v touch_last_v
print touch_rise_edge touch_rise_delay_ns touch_wrong
.endc

.end
