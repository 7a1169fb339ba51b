COTAP whole circuit with range changes in a precharge and in a share phase
* =============================================================================
* top_range.sp : range changes against a fixed electrode
* =============================================================================
* The electrode stays at 10 pF, untouched in range A and read as touched in
* range B. range_a falls at 1.25T, in mid precharge, and rises again at
* 6.75T, in mid share.

.include benches/top/view_cosim.spice
.include benches/top/supplies.spice

* range pin
Vrange range_src 0 pwl(0 {vddd} {1.25*period} {vddd} {1.25*period+edge} 0
+                      {6.75*period} 0 {6.75*period+edge} {vddd})
Rrange range_src range_a 100

* panel
Rpanel  bondpad panel 1k
Cbase   panel   0 10p

* run
.save v(raw) v(touch) v(vddd)
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
.tran 200n {11.8*period}

.control
set wr_singlescale
set wr_vecnames

* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run
let raw   = v(raw)
let touch = v(touch)
let vddd  = v(vddd)
wrdata range.dat raw touch vddd
.endc
.end
