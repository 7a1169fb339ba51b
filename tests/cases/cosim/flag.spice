* =============================================================================
* flag.spice : stimulus of the debounce's RTL view, for tests
* =============================================================================
* raw turns touched 100 ns after the rising clk edge of raw_start periods, and
* the flag must rise at the fourth falling edge after it. range_a stays at
* its reset value, so no sample is skipped.

.param period = {1/32768}
.param edge   = 5n
.csparam period = {period}
.csparam vddd   = {vddd}

Vvddd  vddd    0 {vddd}
Vclk   clk_src 0 pulse({vddd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Rclk   clk_src clk 100
Vrst   rst_src 0 pwl(0 {vddd} 20n {vddd} {20n+edge} 0 {0.4*period} 0 {0.4*period+edge} {vddd})
Rrst   rst_src rst_n 100
Rrange range_a 0 100
Vraw   raw_src 0 pwl(0 0 {raw_start*period+100n} 0 {raw_start*period+100n+edge} {vddd})
Rraw   raw_src raw 100

Xdebounce clk rst_n range_a raw touch vddd 0 cotap_debounce_rtl

.control
tran 200n 160u
let before = 4.25*period
let after  = 4.75*period
meas tran touch_before_v find v(touch) at=$&before
meas tran touch_after_v  find v(touch) at=$&after
echo "touch_before = $&touch_before_v"
echo "touch_after = $&touch_after_v"
.endc
