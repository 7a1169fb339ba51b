COTAP comparator resolve time bench

* ============================================================================
* comparator_resolve.sp : strobe to dec at 50 mV overdrive
* ============================================================================

.param vth     = 1.25
.param drive   = 0.05
.param preset  = 0.2
.param period  = 300n
.csparam vdd   = {vdd}
.csparam period = {period}

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* threshold and shared node, each through 1 kOhm
Vth    vths   0      {vth}
Rth    vths   inn    1k
Vx     vxs    0      PWL(0 {vth+preset} {period-100n} {vth+preset} {period-95n} {vth-drive}
+                        {2*period-100n} {vth-drive} {2*period-95n} {vth+drive})
Rx     vxs    inp    1k
Cx     inp    0      5p

* Strobe 0 presets the output latch untouched, strobe 1 is judged touched
* (dec rises) and strobe 2 untouched (dec falls).
Vstb   stbs   0      PULSE(0 {vdd} 20n 5n 5n 100n {period})
Rstb   stbs   strobe 100

Xcmp   inp    inn    strobe dec  vdd  0 cotap_comparator
Xlvd   dec    raw    vddd   0    cotap_leveldown
Xload  rawb   raw    vddd   0    sg13g2_inv_1

.option method=gear reltol=1e-5
.save v(strobe) v(dec)
.tran 1n 900n

.control
* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run

let half   = vdd/2
let start1 = period + 20n
let start2 = 2*period + 20n
let hold1  = 2*period
let hold2  = 3*period - 1n

* A failed measure keeps the value it had, so each starts from a value that
* the checks below refuse.
let t_rise     = -1
let t_fall     = -1
let dec_high_v = 0
let dec_low_v  = vdd
meas tran t_rise     trig v(strobe) val=$&half rise=1 td=$&start1 targ v(dec) val=$&half rise=1 td=$&start1
meas tran t_fall     trig v(strobe) val=$&half rise=1 td=$&start2 targ v(dec) val=$&half fall=1 td=$&start2
meas tran dec_high_v find v(dec) at=$&hold1
meas tran dec_low_v  find v(dec) at=$&hold2

if t_rise le 0 or t_fall le 0
  echo "Error: dec did not resolve after a judged strobe"
  quit 1
end
if dec_high_v lt 0.9*vdd or dec_low_v gt 0.1*vdd
  echo "Error: dec holds the wrong level after a decision"
  quit 1
end

let resolve_ns = t_rise*1e9
if t_fall gt t_rise
  let resolve_ns = t_fall*1e9
end
let resolve_touched_ns   = t_rise*1e9
let resolve_untouched_ns = t_fall*1e9
print resolve_touched_ns resolve_untouched_ns resolve_ns
.endc

.end
