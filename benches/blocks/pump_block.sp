COTAP pump and capacitor bank, both ranges, with pad cell and comparator
* ============================================================================
* pump_block.sp : pump and capacitor bank at one corner
* ============================================================================

.include benches/blocks/pump_phases.sp

.param cpa  = 10p
.param cpb  = 2.5p
.param ctop = 20f
.param stop = {4*period}

.csparam period = {period}
.csparam vref   = {vref}
.csparam stop   = {stop}

* The pad cell's rppd resistors take the substrate as their third terminal.
.global sub!
.include build/padcell/padcell_wiring.spice
Vsub  sub!  0  0

* ============================================================================
* Converter copies
* ============================================================================
* Each copy has its own vr source through 1 kOhm, the kit's analog pad cell
* between the pump's pad pin (padres) and the panel (bond pad), and the
* comparator on top with vth through 1 kOhm. ctop is the routing of top to
* the comparator, as estimated in the top cell.

.subckt pump_copy top electrode vr_s rnga rngab p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd
Rvr      vr_s     vr        1k
Xbank    top bot sec 0 cotap_capbank
Xpump    top bot sec pad vr p1 p1b p1d p1db p2 p2b p2 p2b rnga rngab vdd 0 cotap_pump
Ctop     top      0         {ctop}
Xpadcell 0 vddd 0 vdd bondpad pad sg13g2_IOPadAnalog
Xpadwire 0 vddd 0 vdd bondpad pad padcell_wiring
Rpanel   bondpad  electrode 1k
Rvth     vth_s    vth       1k
Xcmp     top      vth       strobe dec vdd 0 cotap_comparator
.ends pump_copy

* ============================================================================
* Range A and range B, untouched and touched
* ============================================================================

Vvr_au  vr_au  0  {vref}
Vvr_at  vr_at  0  {vref}
Vvr_bu  vr_bu  0  {vref}
Vvr_bt  vr_bt  0  {vref}
Xau  top_au electrode_au vr_au rnga_a rngab_a p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xat  top_at electrode_at vr_at rnga_a rngab_a p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xbu  top_bu electrode_bu vr_bu rnga_b rngab_b p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Xbt  top_bt electrode_bt vr_bt rnga_b rngab_b p1 p1b p1d p1db p2 p2b strobe vth_s vdd vddd pump_copy
Cp_au   electrode_au  0  {cpa}
Cp_at   electrode_at  0  {2*cpa}
Cp_bu   electrode_bu  0  {cpb}
Cp_bt   electrode_bt  0  {2*cpb}

.options method=gear reltol=1e-5

* ============================================================================
* Run and figures
* ============================================================================

.control
save v(top_au) v(top_at) v(top_bu) v(top_bt)
save i(vvr_au) i(vvr_at) i(vvr_bu) i(vvr_bt)

* the kit's antenna diodes of the pad cell and the comparator's inn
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

* top at the end of the last precharge
let precharged = 3.5*period - 20n
meas tran pre_au find v(top_au) at=$&precharged
meas tran pre_at find v(top_at) at=$&precharged
meas tran pre_bu find v(top_bu) at=$&precharged
meas tran pre_bt find v(top_bt) at=$&precharged
let miss = vector(4)
let miss[0] = abs(pre_au - vref)
let miss[1] = abs(pre_at - vref)
let miss[2] = abs(pre_bu - vref)
let miss[3] = abs(pre_bt - vref)
let precharge_miss = vecmax(miss)
if precharge_miss gt 1e-3
  echo "Error: top missed VR by $&precharge_miss V at the end of the precharge"
  quit 1
end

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
meas tran q_au integ i(vvr_au) from=$&from to=$&to
meas tran q_at integ i(vvr_at) from=$&from to=$&to
meas tran q_bu integ i(vvr_bu) from=$&from to=$&to
meas tran q_bt integ i(vvr_bt) from=$&from to=$&to

* lowest top over the whole run
meas tran min_au min v(top_au)
meas tran min_at min v(top_at)
meas tran min_bu min v(top_bu)
meas tran min_bt min v(top_bt)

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
.endc

.end
