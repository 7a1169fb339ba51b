* =============================================================================
* model_top.spice : whole circuit at the model comparison points
* =============================================================================
* The deck that includes this file sets cbase (the untouched electrode) and
* range (range_a in units of vddd, held from the start).

.include benches/top/view_cosim.spice
.include benches/top/supplies.spice

* range pin
Vrange range_src 0 {range*vddd}
Rrange range_src range_a 100

* The finger joins at 1.25T, in mid precharge, so the decision at T sees
* the untouched electrode and the one at 2T the touched one.
Rpanel  bondpad panel 1k
Cbase   panel  0 {cbase}
Cfinger finger 0 {cbase}
Sjoin   panel  finger join  0 finger_switch
Sdrain  finger 0      drain 0 finger_switch
Vjoin   join   0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} 1)
Vdrain  drain  0 pwl(0 1 {1.25*period} 1 {1.25*period+edge} 0)
.model finger_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.param stop = {2*period + 50n}
.csparam period = {period}
.csparam stop   = {stop}
.save v(xdut.xcore.top)

.control
* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
* The tran step also caps the time step. The edges are left to the
* truncation-error control, and the quiet phases take 200 ns steps (design
* notes 1.32).
tran 200n $&stop

let finished = time[length(time) - 1] gt stop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

* A failed measure keeps the value it had, so each starts from one that the
* script refuses. meas prints its own name, so the echoed names differ.
let found_untouched = 0
let found_touched   = 0
let early = period - 100n
meas tran found_untouched find v(xdut.xcore.top) at=$&early
let early = 2*period - 100n
meas tran found_touched   find v(xdut.xcore.top) at=$&early
echo "vx_untouched = $&found_untouched"
echo "vx_touched = $&found_touched"
.endc
