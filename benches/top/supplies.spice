* =============================================================================
* supplies.spice : supplies, references, clock and load of the top benches
* =============================================================================
* The deck that includes this file also includes one view of the whole
* circuit, view_cosim.spice or view_routed.spice.

.param period      = {1/32768}
.param edge        = 5n
.param clk_high    = {period/2}
.param clk_edge    = {edge}
.param vr_source   = 1k
.param rst_fall    = 20n
.param rst_release = {0.4*period}

* supplies and references
Vvdd   vdd     0 {vdd}
Vvddd  vddd    0 {vddd}
Vvr    vr_src  0 1.5
Rvr    vr_src  vr {vr_source}
Vvth   vth_src 0 1.25
Rvth   vth_src vth 1k

* The clock starts high, so the first phase is a precharge. A deck may set
* clk_high and clk_edge after its includes.
Vclk   clk_src 0 pulse({vddd} 0 {clk_high} {clk_edge} {clk_edge} {period-clk_high-clk_edge} {period})
Rclk   clk_src clk 100

* rst_n pulses low in the first precharge. It starts high, because a reset
* held low from the operating point gives Icarus no falling edge, and the
* registers of the RTL view would stay unknown.
Vrst   rst_src 0 pwl(0 {vddd} {rst_fall} {vddd} {rst_fall+edge} 0
+                    {rst_release} 0 {rst_release+edge} {vddd})
Rrst   rst_src rst_n 100

* The electrode pin sits on the kit's analog pad cell. The IP takes the pad
* from the cell's core side, and the panel joins at the bond pad. The kit's
* schematic of the cell holds its ESD devices only, so the pad metal and the
* wiring come beside it from an extraction of the kit's layout (make padcell).
.global sub!
.include build/padcell/padcell_wiring.spice
Vsub     sub!  0 0
Xpadcell 0 vddd 0 vdd bondpad pad sg13g2_IOPadAnalog
Xpadwire 0 vddd 0 vdd bondpad pad padcell_wiring

* touch drives one standard-cell input of the microcontroller
Xtouch_load touch_b touch vddd 0 sg13g2_inv_1
