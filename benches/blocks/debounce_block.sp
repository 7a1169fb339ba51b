debounce_block: routed debounce on the kit's standard cells
* =============================================================================
* debounce_block.sp : routed debounce netlist testbench
* =============================================================================

.include spice/cotap_debounce.spice

.param period   = {1/32768}
.param edge     = 5n
.param clk_edge = 5n
.param stop     = {12*period}
.csparam stop   = {stop}

* -----------------------------------------------------------------------------
* Supply and pins
* -----------------------------------------------------------------------------
* The clock starts high and falls at (k + 0.5)T, where the debounce samples
* raw. rst_n pulses low inside the first precharge. raw changes 100 ns after
* the rising edges at T and 8T, as the level-down delivers a decision. range_a
* rises at 2.75T, in mid share, so the sample at 3.5T is skipped and the count
* restarts: the flag rises at the fourth touched sample after the restart
* (7.5T) and falls at the fourth untouched one (11.5T).
Vvddd    vddd   0  {vddd}
Vclk     clksrc 0  pulse({vddd} 0 {period/2} {clk_edge} {clk_edge} {period/2-clk_edge} {period})
Rclk     clksrc clk 100
Vrst     rstsrc 0  pwl(0 {vddd} 20n {vddd} {20n+edge} 0
+                      {0.4*period} 0 {0.4*period+edge} {vddd})
Rrst     rstsrc rst_n 100
Vrange   rngsrc 0  pwl(0 0 {2.75*period} 0 {2.75*period+edge} {vddd})
Rrange   rngsrc range_a 100
Vraw     rawsrc 0  pwl(0 0 {period+100n} 0 {period+100n+edge} {vddd}
+                      {8*period+100n} {vddd} {8*period+100n+edge} 0)
Rraw     rawsrc raw 100

Xdut     clk rst_n range_a raw touch vddd 0 cotap_debounce

* next stage of touch
Xload    touchb touch vddd 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(touch) v(vddd)
* The tran step also caps the time step, and the edges are left to the
* truncation-error control.
.tran 200n {stop}

.control
set wr_singlescale
set wr_vecnames
run

* A run that stopped early gives no table.
let finished = time[length(time) - 1] gt stop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

let touch = v(touch)
let vddd  = v(vddd)
wrdata debounce.dat touch vddd
.endc

.end
