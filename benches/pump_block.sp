COTAP pump and capacitor bank, both ranges, with pad cell and comparator
* ============================================================================
* pump_block.sp : pump and capacitor bank at one corner
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.include spice/cotap_capbank.spice
.include spice/cotap_comparator.spice

.include benches/pump_phases.sp

.param cpa    = 10p
.param cpb    = 2.5p
.param ctop   = 20f
.param qbench = 100f
.param ibench = 1u
.param tbench = {half + 5u}

.csparam period = {period}
.csparam vref   = {vref}
.csparam vlow   = {vlow}
.csparam qbench = {qbench}

* The pad cell's rppd resistors take the substrate as their third terminal.
.global sub!
Vsub  sub!  0  0

* ============================================================================
* Converter copies
* ============================================================================
* Each copy has its own vr source through 1 kOhm, the kit's analog pad cell
* between the pump's pad pin (padres) and the panel (pad), and the comparator
* on top with vth through 1 kOhm.

.subckt pump_copy top electrode vr_s rnga rngab p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd
Rvr      vr_s     vr        1k
Xbank    top bot sec cotap_capbank
Xpump    top bot sec pad vr p1 p1b p1d p1db p2 p2b p2 p2b rnga rngab vdd 0 cotap_pump
Ctop     top      0         {ctop}
Xpadcell 0 vddd 0 vdd padpin pad sg13g2_IOPadAnalog
Rpanel   padpin   electrode 1k
Rvth     vth_s    vth       1k
Xcmp     top      vth       strobe dec vdd 0 cotap_comparator
.ends pump_copy

* ============================================================================
* Range A: untouched, touched, low VR and bench charge
* ============================================================================

Vvr_a   vr_a   0  {vref}
Vvr_at  vr_at  0  {vref}
Vvr_al  vr_al  0  {vlow}
Vvr_aq  vr_aq  0  {vref}
Xau  top_au electrode_au vr_a rnga_a rngab_a p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xat  top_at electrode_at vr_at rnga_a rngab_a p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xal  top_al electrode_al vr_al rnga_a rngab_a p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xaq  top_aq electrode_aq vr_aq rnga_a rngab_a p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Cp_au  electrode_au  0  {cpa}
Cp_at  electrode_at  0  {2*cpa}
Cp_al  electrode_al  0  {cpa}
Cp_aq  electrode_aq  0  {cpa}
Iq_aq  0  top_aq  PULSE(0 {ibench} {tbench} 10n 10n {qbench/ibench-10n} {period})

* ============================================================================
* Range B: untouched, touched, low VR and bench charge
* ============================================================================

Vvr_b   vr_b   0  {vref}
Vvr_bt  vr_bt  0  {vref}
Vvr_bl  vr_bl  0  {vlow}
Vvr_bq  vr_bq  0  {vref}
Xbu  top_bu electrode_bu vr_b rnga_b rngab_b p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xbt  top_bt electrode_bt vr_bt rnga_b rngab_b p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xbl  top_bl electrode_bl vr_bl rnga_b rngab_b p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xbq  top_bq electrode_bq vr_bq rnga_b rngab_b p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Cp_bu  electrode_bu  0  {cpb}
Cp_bt  electrode_bt  0  {2*cpb}
Cp_bl  electrode_bl  0  {cpb}
Cp_bq  electrode_bq  0  {cpb}
Iq_bq  0  top_bq  PULSE(0 {ibench} {tbench} 10n 10n {qbench/ibench-10n} {period})

* With eight pad cells the time step collapsed at the first p2 edge under the
* default charge tolerance of 1e-14 C. At 1e-13 C the run goes through, and
* Vx of a two-copy run moved by less than 10 uV.
.options method=gear reltol=1e-4 chgtol=1e-13

* ============================================================================
* Run and figures
* ============================================================================

.control
save v(top_au) v(top_at) v(top_bu) v(top_bt) v(top_al) v(top_aq) v(top_bl) v(top_bq)
save i(vvr_a) i(vvr_at) i(vvr_b) i(vvr_bt)
let stop = 4*period + 300n
tran 20n $&stop

* Vx 100 ns before the strobe
let early = 2*period - 100n
let late  = 4*period - 100n
meas tran vx_au_2 find v(top_au) at=$&early
meas tran vx_at_2 find v(top_at) at=$&early
meas tran vx_bu_2 find v(top_bu) at=$&early
meas tran vx_bt_2 find v(top_bt) at=$&early
meas tran vx_au_4 find v(top_au) at=$&late
meas tran vx_at_4 find v(top_at) at=$&late
meas tran vx_bu_4 find v(top_bu) at=$&late
meas tran vx_bt_4 find v(top_bt) at=$&late

* charge from vr over the last two periods
let from = 2*period
let to   = 4*period
meas tran q_au integ i(vvr_a)  from=$&from to=$&to
meas tran q_at integ i(vvr_at) from=$&from to=$&to
meas tran q_bu integ i(vvr_b)  from=$&from to=$&to
meas tran q_bt integ i(vvr_bt) from=$&from to=$&to

* lowest top over the whole run
meas tran min_au min v(top_au)
meas tran min_at min v(top_at)
meas tran min_bu min v(top_bu)
meas tran min_bt min v(top_bt)

* Charge left on top when the strobe rises, the charge that the switches
* and any earlier comparator reset have added to the shared node by the
* time of the decision. Vx = slope VR + q/C holds for a linear node, so the
* lower VR gives the slope, the bench charge gives the capacitance of the
* shared node, and q = (Vx - slope VR) C at VR.
let shared = 4*period - 20n
meas tran vq_au find v(top_au) at=$&shared
meas tran vq_al find v(top_al) at=$&shared
meas tran vq_aq find v(top_aq) at=$&shared
meas tran vq_bu find v(top_bu) at=$&shared
meas tran vq_bl find v(top_bl) at=$&shared
meas tran vq_bq find v(top_bq) at=$&shared
let slope_a = (vq_au - vq_al)/(vref - vlow)
let slope_b = (vq_bu - vq_bl)/(vref - vlow)
let total_a = qbench/(vq_aq - vq_au)
let total_b = qbench/(vq_bq - vq_bu)
let charge_a = 1e15*(vq_au - slope_a*vref)*total_a
let charge_b = 1e15*(vq_bu - slope_b*vref)*total_b
let total_a_pf = 1e12*total_a
let total_b_pf = 1e12*total_b

* error against 2 VR C/(C+Cp)
let ideal_untouched = vref
let ideal_touched   = 2*vref/3
let error_au = 100*(vx_au_4/ideal_untouched - 1)
let error_at = 100*(vx_at_4/ideal_touched - 1)
let error_bu = 100*(vx_bu_4/ideal_untouched - 1)
let error_bt = 100*(vx_bt_4/ideal_touched - 1)

* vr power
let power_au = -1e6*vref*q_au/(to - from)
let power_at = -1e6*vref*q_at/(to - from)
let power_bu = -1e6*vref*q_bu/(to - from)
let power_bt = -1e6*vref*q_bt/(to - from)

* Each period draws 2 C (2 VR - Vx) from vr, which gives the bank in use.
let bank_a = -1e12*q_au/2/(2*(2*vref - vx_au_4))
let bank_b = -1e12*q_bu/2/(2*(2*vref - vx_bu_4))

* Vx right after the range change against two periods later
let steps = vector(4)
let steps[0] = abs(vx_au_2 - vx_au_4)
let steps[1] = abs(vx_at_2 - vx_at_4)
let steps[2] = abs(vx_bu_2 - vx_bu_4)
let steps[3] = abs(vx_bt_2 - vx_bt_4)
let range_step = 1000*vecmax(steps)

let minima = vector(4)
let minima[0] = min_au
let minima[1] = min_at
let minima[2] = min_bu
let minima[3] = min_bt
let top_min = vecmin(minima)

echo "vx_a_untouched_v       = $&vx_au_4"
echo "vx_a_touched_v         = $&vx_at_4"
echo "vx_b_untouched_v       = $&vx_bu_4"
echo "vx_b_touched_v         = $&vx_bt_4"
echo "error_a_untouched_pct  = $&error_au"
echo "error_a_touched_pct    = $&error_at"
echo "error_b_untouched_pct  = $&error_bu"
echo "error_b_touched_pct    = $&error_bt"
echo "top_min_v              = $&top_min"
echo "vr_a_untouched_uw      = $&power_au"
echo "vr_a_touched_uw        = $&power_at"
echo "vr_b_untouched_uw      = $&power_bu"
echo "vr_b_touched_uw        = $&power_bt"
echo "bank_a_pf              = $&bank_a"
echo "bank_b_pf              = $&bank_b"
echo "range_step_mv          = $&range_step"
echo "shared_a_pf            = $&total_a_pf"
echo "shared_b_pf            = $&total_b_pf"
echo "charge_left_a_fc       = $&charge_a"
echo "charge_left_b_fc       = $&charge_b"
.endc

.end
