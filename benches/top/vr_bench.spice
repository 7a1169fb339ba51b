* =============================================================================
* vr_bench.spice : VR through a board resistance and decoupling capacitor
* =============================================================================
* The deck that includes this file sets range (range_a in units of vddd),
* cbase (the untouched electrode), vr_source and vr_decoupling, after its
* include. The electrode is touched from the start and released at 2.25T, in
* mid precharge, so the decisions at T and 2T are touched and the one at 3T
* is not.

.include benches/top/view_cosim.spice
.include benches/top/supplies.spice

* -----------------------------------------------------------------------------
* Board parts on the vr pin
* -----------------------------------------------------------------------------
* Cdec is a plain capacitor, since the decoupling is a board part beside the
* pin. Its value may be 0 for VR with no decoupling. The run starts with Cdec
* charged to 1.5 V at the operating point, so keep vr_source times
* vr_decoupling well below a period, or vr will not have reached its steady
* state by the decisions.
Cdec vr 0 {vr_decoupling}

* -----------------------------------------------------------------------------
* Range and panel
* -----------------------------------------------------------------------------
Vrange range_src 0 {range*vddd}
Rrange range_src range_a 100

* finger on the panel until 2.25T, then discharged
Rpanel  bondpad panel 1k
Cbase   panel  0 {cbase}
Cfinger finger 0 {cbase}
Sjoin   panel  finger join  0 finger_switch
Sdrain  finger 0      drain 0 finger_switch
Vjoin   join   0 pwl(0 1 {2.25*period} 1 {2.25*period+edge} 0)
Vdrain  drain  0 pwl(0 0 {2.25*period} 0 {2.25*period+edge} 1)
.model finger_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(raw) v(vddd) v(xdut.xcore.top) v(vr) i(vvr)
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
.tran 200n {3.3*period}

.control
set wr_singlescale
set wr_vecnames

* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run
let raw  = v(raw)
let vddd = v(vddd)
let top  = v(xdut.xcore.top)
let vr   = v(vr)
let ivr  = i(vvr)
wrdata vr.dat raw vddd top vr ivr
.endc
