COTAP model characterisation of the pump and bank, both ranges
* ============================================================================
* model_block.sp : Vx of the converter at three electrode values
* ============================================================================

.include benches/blocks/pump_phases.sp

.param stop = {period + 50n}
.param cpa1 = 5p
.param cpa2 = 15p
.param cpa3 = 30p
.param cpb1 = 1.25p
.param cpb2 = 3.75p
.param cpb3 = 7.5p
.csparam cpa1   = {cpa1}
.csparam cpa2   = {cpa2}
.csparam cpa3   = {cpa3}
.csparam cpb1   = {cpb1}
.csparam cpb2   = {cpb2}
.csparam cpb3   = {cpb3}
.csparam period = {period}
.csparam vref   = {vref}
.csparam stop   = {stop}

* ranges held from the start
Vrnga_on    rnga_on_s   0  {vdd}
Vrnga_off   rnga_off_s  0  0
Rrnga_on    rnga_on_s   rnga_on   100
Rrnga_off   rnga_off_s  rnga_off  100

* ============================================================================
* Converter copies
* ============================================================================
* Each copy carries the comparator on top and the kit's pad cell on pad, as
* the whole circuit does, so their capacitance and leakage are in the fit.

.subckt model_copy top electrode rnga rngab p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd
Vvr      vr_s     0         {vref}
Rvr      vr_s     vr        1k
Xbank    top bot sec 0 cotap_capbank
Xpump    top bot sec pad vr p1 p1b p1d p1db p2 p2b p2 p2b rnga rngab vdd 0 cotap_pump
Xpadcell 0 vddd 0 vdd bondpad pad sg13g2_IOPadAnalog
Xpadwire 0 vddd 0 vdd bondpad pad padcell_wiring
Rpanel   bondpad  electrode 1k
Rvth     vth_s    vth       1k
Xcmp     top      vth       strobe dec vdd 0 cotap_comparator
.ends model_copy

.global sub!
.include build/padcell/padcell_wiring.spice
Vsub  sub!  0  0

* Electrode values of 0.5 C, 1.5 C and 3 C. The whole-circuit runs that the
* model is compared with use C and 2 C.
Xa1  top_a1  electrode_a1  rnga_on   rnga_off  p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd model_copy
Xa2  top_a2  electrode_a2  rnga_on   rnga_off  p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd model_copy
Xa3  top_a3  electrode_a3  rnga_on   rnga_off  p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd model_copy
Xb1  top_b1  electrode_b1  rnga_off  rnga_on   p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd model_copy
Xb2  top_b2  electrode_b2  rnga_off  rnga_on   p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd model_copy
Xb3  top_b3  electrode_b3  rnga_off  rnga_on   p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd model_copy
Cp_a1   electrode_a1  0  {cpa1}
Cp_a2   electrode_a2  0  {cpa2}
Cp_a3   electrode_a3  0  {cpa3}
Cp_b1   electrode_b1  0  {cpb1}
Cp_b2   electrode_b2  0  {cpb2}
Cp_b3   electrode_b3  0  {cpb3}

* ============================================================================
* Run and figures
* ============================================================================

.control
save v(top_a1) v(top_a2) v(top_a3) v(top_b1) v(top_b2) v(top_b3)

* the kit's antenna diode on the comparator's inn, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
tran 20n $&stop

let finished = time[length(time) - 1] gt stop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

* A failed measure keeps the value it had, so each starts from a value that
* the script refuses.
let pre_a1 = 0
let pre_b1 = 0
let vx_a1  = 0
let vx_a2  = 0
let vx_a3  = 0
let vx_b1  = 0
let vx_b2  = 0
let vx_b3  = 0

* top at the end of the first precharge, then Vx before the decision at T
let precharged = 0.5*period - 20n
meas tran pre_a1 find v(top_a1) at=$&precharged
meas tran pre_b1 find v(top_b1) at=$&precharged
let shared = period - 100n
meas tran vx_a1  find v(top_a1) at=$&shared
meas tran vx_a2  find v(top_a2) at=$&shared
meas tran vx_a3  find v(top_a3) at=$&shared
meas tran vx_b1  find v(top_b1) at=$&shared
meas tran vx_b2  find v(top_b2) at=$&shared
meas tran vx_b3  find v(top_b3) at=$&shared

echo "precharge_a = $&pre_a1"
echo "precharge_b = $&pre_b1"
echo "point a $&cpa1 $&vx_a1"
echo "point a $&cpa2 $&vx_a2"
echo "point a $&cpa3 $&vx_a3"
echo "point b $&cpb1 $&vx_b1"
echo "point b $&cpb2 $&vx_b2"
echo "point b $&cpb3 $&vx_b3"
.endc

.end
