* =============================================================================
* top_bench.spice : whole-circuit stimulus shared by top_a and top_b
* =============================================================================
* The deck that includes this file sets cbase (the untouched electrode) and
* range_first and range_then (range_a before and after 0.25T, in units of
* vddd), and includes a view of the whole circuit.

.include benches/top/supplies.spice

.param run_length = {12.3*period}

* -----------------------------------------------------------------------------
* Range pin
* -----------------------------------------------------------------------------
* The range pin starts in the other range and changes inside the first
* precharge, so the range latch and the bank's switch-over are exercised at
* every corner.
Vrange range_src 0 pwl(0 {range_first*vddd} {0.25*period} {range_first*vddd}
+                      {0.25*period+edge} {range_then*vddd})
Rrange range_src range_a 100

* -----------------------------------------------------------------------------
* Panel and finger
* -----------------------------------------------------------------------------
* The finger joins at 1.25T and leaves at 7.25T, both in mid precharge, and
* is discharged while away.
Rpanel  bondpad panel 1k
Cbase   panel  0 {cbase}
Cfinger finger 0 {cbase}
Sjoin   panel  finger join  0 finger_switch
Sdrain  finger 0      drain 0 finger_switch
Vjoin   join   0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} 1 {7.25*period} 1 {7.25*period+edge} 0)
Vdrain  drain  0 pwl(0 1 {1.25*period} 1 {1.25*period+edge} 0 {7.25*period} 0 {7.25*period+edge} 1)
.model finger_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(raw) v(touch) v(vddd) v(xdut.xcore.top)
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
.tran 200n {run_length}

.control
set wr_singlescale
set wr_vecnames

* The kit's antenna diode stops runs with 'timestep too small'. Its soft
* breakdown puts a 37 pA step into the reverse current at 3 n Vt, which the
* transit time turns into a step of stored charge, and its series resistance
* leaves a nearly bare inner node. Both only act in forward conduction, which
* the kit leaves unmodelled and these diodes never see, so both are dropped.
* The reverse current and the junction capacitance stay as the kit has them.
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run
let raw   = v(raw)
let vddd  = v(vddd)
let top   = v(xdut.xcore.top)
let touch = v(touch)
wrdata top.dat raw vddd top touch
.endc
