* =============================================================================
* sweep_bench.spice : Vx and the decision for one electrode value
* =============================================================================
* The deck that includes this file sets range (range_a in units of vddd) and
* includes a view of the whole circuit. The electrode value cp comes from the
* sweep.

.include benches/top/supplies.spice

.param cp         = 10p
.param run_length = {3.3*period}
.csparam period = {period}
.csparam vddd   = {vddd}

Vrange range_src 0 {range*vddd}
Rrange range_src range_a 100

Rpanel bondpad panel 1k
Cpanel panel   0 {cp}

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
.save v(raw) v(xdut.xcore.top)
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
.tran 200n {run_length}

.control
* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run

* Vx read 100 ns before the decisions at 2T and 3T, raw a quarter period later
let read_second = 2*period - 100n
let read_third  = 3*period - 100n
let raw_third   = 3.25*period
meas tran vx_second find v(xdut.xcore.top) at=$&read_second
meas tran vx_third  find v(xdut.xcore.top) at=$&read_third
meas tran raw_level find v(raw)      at=$&raw_third

let vx_v         = vx_third
let vx_settle_mv = 1000*abs(vx_third - vx_second)
let touched      = raw_level gt vddd/2
echo "vx_v = $&vx_v"
echo "vx_settle_mv = $&vx_settle_mv"
echo "touched = $&touched"
.endc
