COTAP level-down propagation delay bench

* ============================================================================
* leveldown_delay.sp : dec to raw, both edges
* ============================================================================
* in steps from 0 to vdd and back with 5 ns edges, as the comparator's output
* inverter drives dec. out drives a kit inverter's input and the debounce's
* input buffer (Xinput2, sg13g2_buf_1, in spice/cotap_debounce.spice), with
* the 5 fF estimate of the raw wire in spice/cotap.spice. Each delay runs
* from in at vdd/2 to out at vddd/2.

.param tedge  = 5n
.param tstart = 100n
.param thigh  = 500n
.csparam vhalf  = 'vdd/2'
.csparam vdhalf = 'vddd/2'
.csparam vdtop  = vddd
.csparam tstart = tstart
.csparam tedge  = tedge
.csparam thigh  = thigh

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* input: one rising and one falling edge
Vin    in     0      PULSE(0 {vdd} {tstart} {tedge} {tedge} {thigh} 10u)

Xdut   in     out    vddd   0     cotap_leveldown
Xinv   outinv out    vddd   0     sg13g2_inv_1
Xbuf   outbuf out    vddd   0     sg13g2_buf_1
Cwire  out    0      5f

.save v(in) v(out)
.tran 1n 1.2u

.control
run

let t_rise_from = tstart - 10n
let t_fall_from = tstart + thigh - 10n
let t_high      = tstart + thigh - 20n
let t_low       = tstart + 2*thigh

* A failed measure keeps the value it had, so each starts from a value that
* the checks below refuse. An output may lead the middle of the input's edge
* (the inverter that takes it switches early on the ramp), but never by more
* than half the edge, when the input starts to move.
let ld_rise = -1
let ld_fall = -1
let ld_high_v = 0
let ld_low_v  = vdtop
meas tran ld_rise   trig v(in) val=$&vhalf rise=1 td=$&t_rise_from targ v(out) val=$&vdhalf rise=1 td=$&t_rise_from
meas tran ld_fall   trig v(in) val=$&vhalf fall=1 td=$&t_fall_from targ v(out) val=$&vdhalf fall=1 td=$&t_fall_from
meas tran ld_high_v find v(out) at=$&t_high
meas tran ld_low_v  find v(out) at=$&t_low

if ld_rise le -tedge/2 or ld_fall le -tedge/2
  echo "Error: out did not follow an edge of in"
  quit 1
end
if ld_high_v lt 0.9*vdtop or ld_low_v gt 0.1*vdtop
  echo "Error: out holds the wrong level after an edge"
  quit 1
end

let leveldown_rise_ns  = ld_rise*1e9
let leveldown_fall_ns  = ld_fall*1e9
let leveldown_delay_ns = leveldown_rise_ns
if leveldown_fall_ns gt leveldown_rise_ns
  let leveldown_delay_ns = leveldown_fall_ns
end
echo "leveldown_rise_ns = $&leveldown_rise_ns"
echo "leveldown_fall_ns = $&leveldown_fall_ns"
echo "leveldown_delay_ns = $&leveldown_delay_ns"
.endc

.end
