COTAP comparator and level-down block bench

* ============================================================================
* comparator_block.sp : comparator decisions, kickback and power
* ============================================================================

.param vth     = 1.25
.param drive   = 0.05
.param per     = 30.52u
.param t0      = 1u
.param tchange = {t0+0.75*per}
.csparam vdd   = {vdd}
.csparam vth   = {vth}
.csparam per   = {per}
.csparam t0    = {t0}
.csparam vddd  = {vddd}

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* threshold through 1 kOhm
Vth    vths   0      {vth}
Rth    vths   inn    1k

* shared node: untouched, touched, untouched
Vx     vxs    0      PWL(0 {vth+drive} {tchange} {vth+drive} {tchange+5n} {vth-drive}
+                        {tchange+per} {vth-drive} {tchange+per+5n} {vth+drive})
Rx     vxs    inp    1k
Cx     inp    0      5p

* strobe, high in evaluation
Vstb   stbs   0      PULSE(0 {vdd} {t0} 5n 5n {per/2-5n} {per})
Rstb   stbs   strobe 100

Xcmp   inp    inn    strobe dec  vdd  0 cotap_comparator
Xlvd   dec    raw    vddd   0    cotap_leveldown
Xload  rawb   raw    vddd   0    sg13g2_inv_1

* A looser reltol lets the kit's MIM and PSP models stop with 'timestep too
* small' at the start of regeneration.
.option method=gear reltol=1e-5
.save v(strobe) v(dec) v(raw) v(inn) i(Vvdd) i(Vvddd)
.tran 100n {t0+2.75*per}

.control
* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run

* decision 1 is touched, decision 2 untouched
let t1       = t0 + per
let t2       = t0 + 2*per
let half     = vdd/2
let low_half = vddd/2
let rest1    = t1 - 10n
let rest2    = t2 - 10n
let end1     = t1 + 50n
let end2     = t2 + 50n
let hold1    = t1 + 0.7*per
let hold2    = t2 + 0.7*per
let eval1    = t1 + 1u
let eval2    = t1 + 0.5*per - 1u
let reset1   = t1 + 0.5*per + 1u
let reset2   = t2 - 1u
let first    = t0 + 0.75*per
let last     = t0 + 2.75*per

* A failed measure keeps the value it had, so each delay starts from -1.
let t_dec_touched   = -1
let t_dec_untouched = -1
let t_raw_touched   = -1
let t_raw_untouched = -1

* delays from strobe to dec and raw
meas tran t_dec_touched   trig v(strobe) val=$&half rise=1 td=$&t1 targ v(dec) val=$&half     rise=1 td=$&t1
meas tran t_dec_untouched trig v(strobe) val=$&half rise=1 td=$&t2 targ v(dec) val=$&half     fall=1 td=$&t2
meas tran t_raw_touched   trig v(strobe) val=$&half rise=1 td=$&t1 targ v(raw) val=$&low_half rise=1 td=$&t1
meas tran t_raw_untouched trig v(strobe) val=$&half rise=1 td=$&t2 targ v(raw) val=$&low_half fall=1 td=$&t2

* kickback on inn
meas tran inn_rest1 find v(inn) at=$&rest1
meas tran inn_rest2 find v(inn) at=$&rest2
meas tran inn_max1  max  v(inn) from=$&t1 to=$&end1
meas tran inn_min1  min  v(inn) from=$&t1 to=$&end1
meas tran inn_max2  max  v(inn) from=$&t2 to=$&end2
meas tran inn_min2  min  v(inn) from=$&t2 to=$&end2

* levels held late in the reset phase
meas tran dec_touched_v   find v(dec) at=$&hold1
meas tran dec_untouched_v find v(dec) at=$&hold2
meas tran raw_touched_v   find v(raw) at=$&hold1
meas tran raw_untouched_v find v(raw) at=$&hold2

* supply currents over two whole periods
meas tran i_vdd  avg i(Vvdd)  from=$&first to=$&last
meas tran i_vddd avg i(Vvddd) from=$&first to=$&last

* idle current after regeneration and in reset
meas tran i_eval  avg i(Vvdd) from=$&eval1  to=$&eval2
meas tran i_reset avg i(Vvdd) from=$&reset1 to=$&reset2

if t_dec_touched le 0 or t_dec_untouched le 0 or t_raw_touched le 0 or t_raw_untouched le 0
  echo "Error: dec or raw did not resolve after a judged strobe"
  quit 1
end
if dec_touched_v lt 0.9*vdd or dec_untouched_v gt 0.1*vdd
  echo "Error: dec holds the wrong level after a decision"
  quit 1
end
if raw_touched_v lt 0.9*vddd or raw_untouched_v gt 0.1*vddd
  echo "Error: raw holds the wrong level after a decision"
  quit 1
end

let kick = abs(inn_max1 - inn_rest1)
if abs(inn_min1 - inn_rest1) gt kick
  let kick = abs(inn_min1 - inn_rest1)
end
if abs(inn_max2 - inn_rest2) gt kick
  let kick = abs(inn_max2 - inn_rest2)
end
if abs(inn_min2 - inn_rest2) gt kick
  let kick = abs(inn_min2 - inn_rest2)
end

* figures
let resolve_touched_ns   = t_dec_touched*1e9
let resolve_untouched_ns = t_dec_untouched*1e9
let raw_touched_ns       = t_raw_touched*1e9
let raw_untouched_ns     = t_raw_untouched*1e9
let kickback_mv          = kick*1e3
let power_vdd_uw         = -i_vdd*vdd*1e6
let power_vddd_uw        = -i_vddd*vddd*1e6
let idle_eval_na         = -i_eval*1e9
let idle_reset_na        = -i_reset*1e9
print resolve_touched_ns resolve_untouched_ns raw_touched_ns raw_untouched_ns
print kickback_mv
print power_vdd_uw power_vddd_uw idle_eval_na idle_reset_na
.endc

.end
