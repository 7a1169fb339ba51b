* =============================================================================
* power_bench.spice : power of every supply, electrode touched
* =============================================================================
* The deck that includes this file sets cbase (the untouched electrode) and
* range (range_a in units of vddd).

.include benches/top/view_routed.spice
.include benches/top/supplies.spice

* The reset in the first precharge comes from supplies.spice (design notes
* 1.26).
Vrange range_src 0 {range*vddd}
Rrange range_src range_a 100

* touched electrode throughout
Rpanel bondpad panel 1k
Cpanel panel 0 {2*cbase}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(vdd) v(vddd) v(vr_src) v(vth_src) i(vvdd) i(vvddd) i(vvr) i(vvth)
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
.tran 200n {4.05*period}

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
let vdd   = v(vdd)
let ivdd  = i(vvdd)
let vddd  = v(vddd)
let ivddd = i(vvddd)
let vr    = v(vr_src)
let ivr   = i(vvr)
let vth   = v(vth_src)
let ivth  = i(vvth)
wrdata power.dat vdd ivdd vddd ivddd vr ivr vth ivth
.endc
