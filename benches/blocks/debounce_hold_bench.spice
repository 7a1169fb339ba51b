* =============================================================================
* debounce_hold_bench.spice : routed debounce with a 40% clock
* =============================================================================
* The debounce alone sees the stimulus of top_duty: a 40% clock with 50 ns
* edges, range_a falling at 0.25T, rst_n released at 0.3T and raw touched
* from 2T on. The flag must rise at the sample of 5.4T.

.include spice/cotap_debounce.spice

.param tclk  = 30.52u
.param tedge = 5n
.csparam tclk = {tclk}
.csparam stop = {6*tclk}

Vvddd    vddd   0  {vddd}
Vclk     clksrc 0  pulse({vddd} 0 {0.4*tclk} 50n 50n {0.6*tclk-50n} {tclk})
Rclk     clksrc clk 100
Vrst     rstsrc 0  pwl(0 0 {0.3*tclk} 0 {0.3*tclk+tedge} {vddd})
Rrst     rstsrc rst_n 100
Vrange   rngsrc 0  pwl(0 {vddd} {0.25*tclk} {vddd} {0.25*tclk+tedge} 0)
Rrange   rngsrc range_a 100
Vraw     rawsrc 0  pwl(0 0 {2*tclk+150n} 0 {2*tclk+160n} {vddd})
Rraw     rawsrc raw 100

Xdut     clk rst_n range_a raw touch vddd 0 cotap_debounce
Xload    touchb touch vddd 0 sg13g2_inv_1

.control
save v(touch) v(clk) v(xdut.count_0_) v(xdut.count_1_) v(xdut.net7) v(xdut.net8)
tran 20n $&stop
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(touch) v(clk) v(xdut.count_0_) v(xdut.count_1_) v(xdut.net7) v(xdut.net8)

* count of three held through the rising edge at 5T, flag after 5.4T
let t_held  = 5.2*tclk
let t_after = 5.65*tclk
meas tran count_0_v find v(xdut.count_0_) at=$&t_held
meas tran count_1_v find v(xdut.count_1_) at=$&t_after
meas tran touch_v   find v(touch)         at=$&t_after
echo "count_0_v = $&count_0_v"
echo "touch_v = $&touch_v"
.endc
