COTAP comparator offset bench

* ============================================================================
* offset.sp : signed comparator offset by bisection
* ============================================================================

.param vth     = 1.25
.param vin     = 1.25
.param preset  = 0.2
.param tchange = 150n
.csparam vdd   = {vdd}
.csparam vth   = {vth}

.option method=gear reltol=1e-4

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* threshold and shared node, each through 1 kOhm. The first decision is
* taken well above vth so that the output latch holds a defined state,
* rather than the balanced point of the operating point, when vin is judged.
Vth    vths   0      {vth}
Rth    vths   inn    1k
Vx     vxs    0      PWL(0 {vth+preset} {tchange} {vth+preset} {tchange+5n} {vin})
Rx     vxs    inp    1k
Cx     inp    0      5p

* preset decision at 20 ns, measured decision at 320 ns
Vstb   stbs   0      PULSE(0 {vdd} 20n 5n 5n 100n 300n)
Rstb   stbs   strobe 100

Xcmp   inp    inn    strobe dec  vdd  0 cotap_comparator
Xlvd   dec    raw    vddd   0    cotap_leveldown
Xload  rawb   raw    vddd   0    sg13g2_inv_1

.save v(dec)

.control
set vth   = "$&vth"
let half  = vdd/2
set half  = "$&half"
let bound = vth - 0.1
set low   = "$&bound"
let bound = vth + 0.1
set high  = "$&bound"

* window ends must give opposite calls
alterparam vin = $low
reset
tran 1n 600n
let touched = v(dec)[length(v(dec)) - 1] gt $half
set low_ok = "$&touched"
destroy all

alterparam vin = $high
reset
tran 1n 600n
let touched = v(dec)[length(v(dec)) - 1] gt $half
set high_ok = "$&touched"
destroy all

if $low_ok = 0 or $high_ok = 1
  echo "Error: no trip point between $low and $high V (calls $low_ok and $high_ok)"
  quit 1
end

* bisection on the touched call
repeat 11
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 1n 600n
  let touched = v(dec)[length(v(dec)) - 1] gt $half
  if touched
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end

let offset_mv = 1000*(($low + $high)/2 - $vth)
echo "offset_mv = $&offset_mv"
.endc

.end
