COTAP macro in range B with a 40% clock and 50 ns clock edges
* =============================================================================
* macro_b.sp : whole macro with the pad as one capacitor
* =============================================================================
* The stimulus of top_duty. The finger joins at 1.25T, the flag must rise at
* the sample of 5.4T, and the run ends at 5.8T.

.param period      = {1/32768}
.param edge        = 5n
.param clk_high    = {0.4*period}
.param clk_edge    = 50n
.param rst_fall    = 20n
.param rst_release = {0.3*period}
.param run_length  = {5.8*period}
.param cbase       = 2.5p

* -----------------------------------------------------------------------------
* Supplies, references and pins
* -----------------------------------------------------------------------------
Vvdd   vdd     0 {vdd}
Vvddd  vddd    0 {vddd}
Vvr    vr_src  0 1.5
Rvr    vr_src  vr 1k
Vvth   vth_src 0 1.25
Rvth   vth_src vth 1k

* The clock starts high, so the first phase is a precharge.
Vclk   clk_src 0 pulse({vddd} 0 {clk_high} {clk_edge} {clk_edge} {period-clk_high-clk_edge} {period})
Rclk   clk_src clk 100

* rst_n pulses low in the first precharge
Vrst   rst_src 0 pwl(0 {vddd} {rst_fall} {vddd} {rst_fall+edge} 0
+                    {rst_release} 0 {rst_release+edge} {vddd})
Rrst   rst_src rst_n 100

* The range pin starts in range A and changes to range B inside the first
* precharge, as in the whole-circuit benches.
Vrange range_src 0 pwl(0 {vddd} {0.25*period} {vddd} {0.25*period+edge} 0)
Rrange range_src range_a 100

* -----------------------------------------------------------------------------
* Macro, pad and loads
* -----------------------------------------------------------------------------
Xdut vdd vddd 0 vr vth pad clk range_a rst_n raw touch cotap

* Kind analog can't simulate the kit's pad cell, so one capacitor stands for
* it: 0.431 pF of pad metal and wiring (0.421 pF on the bond pad and 0.010 pF
* on the core side, Magic extraction of the kit's layout by make padcell) and
* 0.27 pF of ESD devices, the upper end of the 0.2 to 0.27 pF over the swing
* (datasheet, Electrode pad), 0.70 pF in all. The cell's series resistor and
* its diodes' leakage go with it.
Cpad   pad 0 0.70p

* touch drives one standard-cell input of the microcontroller
Xtouch_load touch_b touch vddd 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Panel and finger
* -----------------------------------------------------------------------------
* The finger joins at 1.25T, in mid precharge, and stays.
Rpanel  pad    panel 1k
Cbase   panel  0 {cbase}
Cfinger finger 0 {cbase}
Sjoin   panel  finger join  0 finger_switch
Sdrain  finger 0      drain 0 finger_switch
Vjoin   join   0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} 1)
Vdrain  drain  0 pwl(0 1 {1.25*period} 1 {1.25*period+edge} 0)
.model finger_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(raw) v(touch) v(vddd)
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
.tran 200n {run_length}

.control
set wr_singlescale
set wr_vecnames

* The kit's antenna diode stops runs with 'timestep too small' (design notes
* 1.10). Its transit time and series resistance act only in forward
* conduction, which these diodes never see, so both are dropped.
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run
let raw   = v(raw)
let vddd  = v(vddd)
let touch = v(touch)
wrdata top.dat raw vddd touch
.endc

.end
