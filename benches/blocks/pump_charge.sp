COTAP pump charge left on the shared node, both ranges
* ============================================================================
* pump_charge.sp : charge left on top by the switches
* ============================================================================

.include benches/blocks/pump_phases.sp

.param cpa    = 10p
.param cpb    = 2.5p
.param qbench = 100f
.param ibench = 1u
.param tbench = {half + 5u}
.param stop   = {2*period + 300n}

.csparam period = {period}
.csparam vref   = {vref}
.csparam vlow   = {vlow}
.csparam qbench = {qbench}
.csparam stop   = {stop}

* ranges held from the start
Vrnga_on    rnga_on_s   0  {vdd}
Vrnga_off   rnga_off_s  0  0
Rrnga_on    rnga_on_s   rnga_on   100
Rrnga_off   rnga_off_s  rnga_off  100

* ============================================================================
* Converter copies
* ============================================================================
* The pad pin carries no pad cell here. Its diodes add a nonlinear charge on
* the electrode side, which the straight-line fit below would count as
* charge left by the switches.

.subckt charge_copy top electrode vr_s rnga rngab p1 p1b p1d p1db p2 p2b strobe vth_s vdd
Rvr      vr_s     vr        1k
Xbank    top bot sec 0 cotap_capbank
Xpump    top bot sec pad vr p1 p1b p1d p1db p2 p2b p2 p2b rnga rngab vdd 0 cotap_pump
Rpanel   pad      electrode 1k
Rvth     vth_s    vth       1k
Xcmp     top      vth       strobe dec vdd 0 cotap_comparator
.ends charge_copy

* copies at VR, at the lower VR and at VR with the bench charge
Vvr_a   vr_a   0  {vref}
Vvr_al  vr_al  0  {vlow}
Vvr_aq  vr_aq  0  {vref}
Vvr_b   vr_b   0  {vref}
Vvr_bl  vr_bl  0  {vlow}
Vvr_bq  vr_bq  0  {vref}
Xa   top_a   electrode_a   vr_a   rnga_on   rnga_off  p1 p1b p1d p1db p2 p2b strobe vth_s vdd charge_copy
Xal  top_al  electrode_al  vr_al  rnga_on   rnga_off  p1 p1b p1d p1db p2 p2b strobe vth_s vdd charge_copy
Xaq  top_aq  electrode_aq  vr_aq  rnga_on   rnga_off  p1 p1b p1d p1db p2 p2b strobe vth_s vdd charge_copy
Xb   top_b   electrode_b   vr_b   rnga_off  rnga_on   p1 p1b p1d p1db p2 p2b strobe vth_s vdd charge_copy
Xbl  top_bl  electrode_bl  vr_bl  rnga_off  rnga_on   p1 p1b p1d p1db p2 p2b strobe vth_s vdd charge_copy
Xbq  top_bq  electrode_bq  vr_bq  rnga_off  rnga_on   p1 p1b p1d p1db p2 p2b strobe vth_s vdd charge_copy
Cp_a    electrode_a   0  {cpa}
Cp_al   electrode_al  0  {cpa}
Cp_aq   electrode_aq  0  {cpa}
Cp_b    electrode_b   0  {cpb}
Cp_bl   electrode_bl  0  {cpb}
Cp_bq   electrode_bq  0  {cpb}

* bench charge, 1 uA for 100 ns inside every share phase
Iq_aq   0  top_aq  PULSE(0 {ibench} {tbench} 10n 10n {qbench/ibench-10n} {period})
Iq_bq   0  top_bq  PULSE(0 {ibench} {tbench} 10n 10n {qbench/ibench-10n} {period})

.options method=gear reltol=1e-5

* ============================================================================
* Run and figures
* ============================================================================

.control
save v(top_a) v(top_al) v(top_aq) v(top_b) v(top_bl) v(top_bq)

* the kit's antenna diode on the comparator's inn, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
tran 20n $&stop

* A run that stopped early gives no figure.
let finished = time[length(time) - 1] gt stop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

* A failed measure keeps the value it had, so each starts from a value that
* the checks below refuse.
let pre_a  = 0
let pre_al = 0
let pre_aq = 0
let pre_b  = 0
let pre_bl = 0
let pre_bq = 0
let vq_a   = 0
let vq_al  = 0
let vq_aq  = 0
let vq_b   = 0
let vq_bl  = 0
let vq_bq  = 0

* top at the end of the second precharge
let precharged = 1.5*period - 20n
meas tran pre_a  find v(top_a)  at=$&precharged
meas tran pre_al find v(top_al) at=$&precharged
meas tran pre_aq find v(top_aq) at=$&precharged
meas tran pre_b  find v(top_b)  at=$&precharged
meas tran pre_bl find v(top_bl) at=$&precharged
meas tran pre_bq find v(top_bq) at=$&precharged
let miss = vector(6)
let miss[0] = abs(pre_a  - vref)
let miss[1] = abs(pre_al - vlow)
let miss[2] = abs(pre_aq - vref)
let miss[3] = abs(pre_b  - vref)
let miss[4] = abs(pre_bl - vlow)
let miss[5] = abs(pre_bq - vref)
let precharge_miss = vecmax(miss)
if precharge_miss gt 1e-3
  echo "Error: top missed its VR by $&precharge_miss V at the end of the precharge"
  quit 1
end

* Charge left on top when the strobe rises. Vx = slope VR + q/C holds for a
* linear node, so the lower VR gives the slope, the bench charge gives the
* capacitance of the shared node, and q = (Vx - slope VR) C at VR. A part of
* q that scales with VR moves the slope as a capacitance would, so it shows
* in the Vx error and not here.
let shared = 2*period - 20n
meas tran vq_a  find v(top_a)  at=$&shared
meas tran vq_al find v(top_al) at=$&shared
meas tran vq_aq find v(top_aq) at=$&shared
meas tran vq_b  find v(top_b)  at=$&shared
meas tran vq_bl find v(top_bl) at=$&shared
meas tran vq_bq find v(top_bq) at=$&shared
let slope_a = (vq_a - vq_al)/(vref - vlow)
let slope_b = (vq_b - vq_bl)/(vref - vlow)
let rise_a  = vq_aq - vq_a
let rise_b  = vq_bq - vq_b

* Charge sharing gives a slope of 2 C/(C + Cp), between 0 and 2, and the
* bench charge must raise top.
if slope_a le 0 or slope_a ge 2 or slope_b le 0 or slope_b ge 2
  echo "Error: Vx follows VR with a slope of $&slope_a (A) and $&slope_b (B)"
  quit 1
end
if rise_a le 0 or rise_b le 0
  echo "Error: the bench charge moved top by $&rise_a V (A) and $&rise_b V (B)"
  quit 1
end

let total_a    = qbench/rise_a
let total_b    = qbench/rise_b
let charge_a   = 1e15*(vq_a - slope_a*vref)*total_a
let charge_b   = 1e15*(vq_b - slope_b*vref)*total_b
let total_a_pf = 1e12*total_a
let total_b_pf = 1e12*total_b

echo "shared_a_pf            = $&total_a_pf"
echo "shared_b_pf            = $&total_b_pf"
echo "charge_left_a_fc       = $&charge_a"
echo "charge_left_b_fc       = $&charge_b"
.endc

.end
