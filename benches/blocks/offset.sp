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

* reltol is tight on purpose. At 1e-4 about one sample in fifteen stopped with
* 'timestep too small' at the start of regeneration, and at 1e-3 the offset
* moved by up to 75 mV.
.option method=gear reltol=1e-5

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* threshold and shared node, each through 1 kOhm
Vth    vths   0      {vth}
Rth    vths   inn    1k
Vx     vxs    0      PWL(0 {vth+preset} {tchange} {vth+preset} {tchange+5n} {vin})
Rx     vxs    inp    1k
Cx     inp    0      5p

* The first decision is taken well above vth, so the output latch leaves the
* balanced state of the operating point before the judged decision at 320 ns.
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
let bound = vth - 0.05
set low   = "$&bound"
let bound = vth + 0.05
set high  = "$&bound"

* runs 1 and 2 check the window ends, runs 3 to 12 bisect to 0.1 mV
set run = 1
repeat 12
  if $run = 1
    set vin = $low
  end
  if $run = 2
    set vin = $high
  end
  if $run gt 2
    let middle = ($low + $high)/2
    set vin = "$&middle"
  end

  alterparam vin = $vin
  reset
  * the kit's antenna diode, as in the top benches
  altermod darea  tt = 0
  altermod darea  rs = 0
  altermod dperim tt = 0
  altermod dperim rs = 0
  * The judged decision is latched some 20 ns after the strobe of 320 ns.
  tran 5n 400n
  let finished = time[length(time) - 1] gt 399e-9
  let touched  = v(dec)[length(v(dec)) - 1] gt $half
  set finished = "$&finished"
  set touched  = "$&touched"
  destroy all

  if $finished = 0
    echo "Error: the run at vin = $vin V stopped early"
    quit 1
  end
  if $run = 1 and $touched = 0
    echo "Error: untouched call at vin = $vin V, no trip point in the window"
    quit 1
  end
  if $run = 2 and $touched = 1
    echo "Error: touched call at vin = $vin V, no trip point in the window"
    quit 1
  end
  if $run gt 2
    if $touched = 1
      set low = $vin
    else
      set high = $vin
    end
  end

  let next = $run + 1
  set run  = "$&next"
end

let offset_mv = 1000*(($low + $high)/2 - $vth)
echo "offset_mv = $&offset_mv"
.endc

.end
