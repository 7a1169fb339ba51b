* =============================================================================
* power_bench.spice : power of every supply, electrode touched
* =============================================================================
* The deck that includes this file sets cbase (the untouched electrode) and
* range (range_a in units of vddd).

.include benches/supplies.spice

Vrange range_src 0 {range*vddd}
Rrange range_src range_a 100
Vrst   rst_src   0 {vddd}
Rrst   rst_src   rst_n 100

* touched electrode throughout
Rpanel pad   panel 1k
Cpanel panel 0 {2*cbase}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(vdd) v(vddd) v(vr_src) v(vth_src) i(vvdd) i(vvddd) i(vvr) i(vvth)
.tran 20n {4.05*period}

.control
set wr_singlescale
set wr_vecnames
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
