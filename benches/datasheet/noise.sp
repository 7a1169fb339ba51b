COTAP comparator noise of a decision, estimate from .noise
* ============================================================================
* noise.sp : input-referred noise of the comparator in a decision
* ============================================================================

.param vth     = 1.25
.param flow    = 1
.csparam vdd   = {vdd}
.csparam flow  = {flow}

* KLU breaks .noise, so the sparse solver is forced.
.option method=gear reltol=1e-5 sparse

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* Threshold and shared node, each through 1 kOhm as in the offset bench. The
* resistor on inp is noiseless, because the shared node's own kT/C is added
* to the estimate afterwards. The one on inn stays, since vth reaches the
* chip through it in use.
Vth    vths   0      {vth}
Rth    vths   inn    1k
Vx     vxs    0      dc {vth} ac 1
Rx     vxs    inp    1k noisy=0
Cx     inp    0      5p

* The strobe is held high at the operating point and the noise analysis,
* so the tail and the input pair conduct and the latch sits balanced at equal
* inputs. The transient starts it from reset and gives the integration time.
Vstb   stbs   0      dc {vdd} PULSE(0 {vdd} 20n 5n 5n 100n 300n)
Rstb   stbs   strobe 100

Xcmp   inp    inn    strobe dec  vdd  0 cotap_comparator
Xlvd   dec    raw    vddd   0    cotap_leveldown
Xload  rawb   raw    vddd   0    sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames

* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0

* -----------------------------------------------------------------------------
* Integration time
* -----------------------------------------------------------------------------
* The input pair integrates onto dinp and dinn from the strobe's rising edge
* until the latch pmos conduct and lift latp or latn off ground, where
* regeneration takes over.
save v(strobe) v(xcmp.latp) v(xcmp.latn)
tran 0.1n 150n
let half    = vdd/2
let tenth   = vdd/10
let t_strobe = -1
let t_latp   = -1
let t_latn   = -1
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran t_latp   when v(xcmp.latp)=$&tenth rise=1
meas tran t_latn   when v(xcmp.latn)=$&tenth rise=1
if t_strobe le 0 or t_latp le 0 or t_latn le 0
  echo "Error: the latch did not leave reset after the strobe"
  quit 1
end
let t_end = t_latp
if t_latn lt t_latp
  let t_end = t_latn
end
let integration_ns = (t_end - t_strobe)*1e9
if integration_ns le 0
  echo "Error: the latch left reset before the strobe"
  quit 1
end
let fhigh = 1/(2*integration_ns*1e-9)
echo "integration_ns = $&integration_ns"
let band_mhz = fhigh/1e6
echo "noise_band_mhz = $&band_mhz"
set fhigh = "$&fhigh"
destroy all
delete all

* -----------------------------------------------------------------------------
* Balanced operating point
* -----------------------------------------------------------------------------
* Gmin stepping left the latch resolved at fast_hot, where source stepping
* keeps both sides equal. Source stepping in turn failed the transient's
* operating point at slow_cold, so it is the fallback here alone.
op
let latch_split_mv = 1000*abs(v(xcmp.latp) - v(xcmp.latn))
if latch_split_mv gt 10
  option gminsteps=0
  op
  let latch_split_mv = 1000*abs(v(xcmp.latp) - v(xcmp.latn))
end
echo "latch_split_mv = $&latch_split_mv"
if latch_split_mv gt 10
  echo "Error: the latch resolved at the operating point, no integrating state"
  quit 1
end
destroy all

* -----------------------------------------------------------------------------
* Input-referred spectrum over the band that the integration sets
* -----------------------------------------------------------------------------
noise v(xcmp.dinp, xcmp.dinn) vx dec 100 $&flow $fhigh 1
setplot noise2
print all > contributions.txt
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
