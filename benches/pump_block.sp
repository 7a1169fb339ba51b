COTAP pump and capacitor bank, both ranges, electrode untouched and touched
* ============================================================================
* pump_block.sp : pump and capacitor bank at one corner
* ============================================================================

.param period = {1/32768}
.param half   = {period/2}
.param edge   = 5n
.param vref   = 1.5
.param cpa    = 10p
.param cpb    = 2.5p
.param ctop   = 20f
.param change = {period + period/4}

.csparam period = {period}

* ============================================================================
* Supplies and phases
* ============================================================================

Vdd  vdd  0  {vdd}

* The clock starts high, so the first phase is a precharge and every node
* has a DC path at the operating point.
Vp1    p1_s    0  PULSE({vdd} 0 {half-edge}    {edge} {edge} {half}          {period})
Vp1b   p1b_s   0  PULSE(0 {vdd} {half-edge}    {edge} {edge} {half}          {period})
Vp1d   p1d_s   0  PULSE({vdd} 0 {half}         {edge} {edge} {half}          {period})
Vp1db  p1db_s  0  PULSE(0 {vdd} {half}         {edge} {edge} {half}          {period})
Vp2    p2_s    0  PULSE(0 {vdd} {half+5*edge}  {edge} {edge} {half-27*edge}  {period})
Vp2b   p2b_s   0  PULSE({vdd} 0 {half+5*edge}  {edge} {edge} {half-27*edge}  {period})
Rp1    p1_s    p1    100
Rp1b   p1b_s   p1b   100
Rp1d   p1d_s   p1d   100
Rp1db  p1db_s  p1db  100
Rp2    p2_s    p2    100
Rp2b   p2b_s   p2b   100

* Each range starts in the other one and changes in the middle of the
* second precharge, as the range latch allows.
Vrnga_a   rnga_a_s   0  PWL(0 0      {change} 0      {change+edge} {vdd})
Vrngab_a  rngab_a_s  0  PWL(0 {vdd}  {change} {vdd}  {change+edge} 0)
Vrnga_b   rnga_b_s   0  PWL(0 {vdd}  {change} {vdd}  {change+edge} 0)
Vrngab_b  rngab_b_s  0  PWL(0 0      {change} 0      {change+edge} {vdd})
Rrnga_a   rnga_a_s   rnga_a   100
Rrngab_a  rngab_a_s  rngab_a  100
Rrnga_b   rnga_b_s   rnga_b   100
Rrngab_b  rngab_b_s  rngab_b  100

* ============================================================================
* Range A, untouched and touched
* ============================================================================

Vvr_au     vr_au_s  0      {vref}
Rvr_au     vr_au_s  vr_au  1k
Xbank_au   top_au bot_au sec_au cotap_capbank
Xpump_au   top_au bot_au sec_au pad_au vr_au p1 p1b p1d p1db p2 p2b p2 p2b rnga_a rngab_a vdd 0 cotap_pump
Ctop_au    top_au        0             {ctop}
Rpanel_au  pad_au        electrode_au  1k
Cp_au      electrode_au  0             {cpa}

Vvr_at     vr_at_s  0      {vref}
Rvr_at     vr_at_s  vr_at  1k
Xbank_at   top_at bot_at sec_at cotap_capbank
Xpump_at   top_at bot_at sec_at pad_at vr_at p1 p1b p1d p1db p2 p2b p2 p2b rnga_a rngab_a vdd 0 cotap_pump
Ctop_at    top_at        0             {ctop}
Rpanel_at  pad_at        electrode_at  1k
Cp_at      electrode_at  0             {2*cpa}

* ============================================================================
* Range B, untouched and touched
* ============================================================================

Vvr_bu     vr_bu_s  0      {vref}
Rvr_bu     vr_bu_s  vr_bu  1k
Xbank_bu   top_bu bot_bu sec_bu cotap_capbank
Xpump_bu   top_bu bot_bu sec_bu pad_bu vr_bu p1 p1b p1d p1db p2 p2b p2 p2b rnga_b rngab_b vdd 0 cotap_pump
Ctop_bu    top_bu        0             {ctop}
Rpanel_bu  pad_bu        electrode_bu  1k
Cp_bu      electrode_bu  0             {cpb}

Vvr_bt     vr_bt_s  0      {vref}
Rvr_bt     vr_bt_s  vr_bt  1k
Xbank_bt   top_bt bot_bt sec_bt cotap_capbank
Xpump_bt   top_bt bot_bt sec_bt pad_bt vr_bt p1 p1b p1d p1db p2 p2b p2 p2b rnga_b rngab_b vdd 0 cotap_pump
Ctop_bt    top_bt        0             {ctop}
Rpanel_bt  pad_bt        electrode_bt  1k
Cp_bt      electrode_bt  0             {2*cpb}

.options method=gear reltol=1e-4

* ============================================================================
* Run and figures
* ============================================================================

.control
save v(top_au) v(top_at) v(top_bu) v(top_bt) i(vvr_au) i(vvr_at) i(vvr_bu) i(vvr_bt)
let stop = 4*period
tran 20n $&stop

* Vx just before p2 starts to open
let vref  = 1.5
let early = 2*period - 110n
let late  = 4*period - 110n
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
