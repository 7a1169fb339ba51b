COTAP level-up propagation delay bench

* ============================================================================
* levelup_delay.sp : clk pin to the hv clock, both edges
* ============================================================================
* The microcontroller drives the shifter's input through 100 Ohm with 5 ns
* edges; out drives the clock generator's clk input. Each delay runs from the
* middle of the source's edge (vddd/2) to out at vdd/2.

.param tedge  = 5n
.param tstart = 100n
.param thigh  = 500n
.csparam vhalf  = 'vdd/2'
.csparam vdhalf = 'vddd/2'
.csparam vtop   = vdd
.csparam tstart = tstart
.csparam tedge  = tedge
.csparam thigh  = thigh

* supplies
Vvdd   vdd    0      {vdd}
Vvddd  vddd   0      {vddd}

* input: one rising and one falling edge through 100 Ohm
Vin    insrc  0      PULSE(0 {vddd} {tstart} {tedge} {tedge} {thigh} 10u)
Rin    insrc  in     100

Xdut   in     out    outb  vddd  vdd  0  cotap_levelup
Xload  out    vdd    0     clockgen_input

.save v(insrc) v(out)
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
let lu_rise = -1
let lu_fall = -1
let lu_high_v = 0
let lu_low_v  = vtop
meas tran lu_rise   trig v(insrc) val=$&vdhalf rise=1 td=$&t_rise_from targ v(out) val=$&vhalf rise=1 td=$&t_rise_from
meas tran lu_fall   trig v(insrc) val=$&vdhalf fall=1 td=$&t_fall_from targ v(out) val=$&vhalf fall=1 td=$&t_fall_from
meas tran lu_high_v find v(out) at=$&t_high
meas tran lu_low_v  find v(out) at=$&t_low

if lu_rise le -tedge/2 or lu_fall le -tedge/2
  echo "Error: out did not follow an edge of in"
  quit 1
end
if lu_high_v lt 0.9*vtop or lu_low_v gt 0.1*vtop
  echo "Error: out holds the wrong level after an edge"
  quit 1
end

let levelup_rise_ns  = lu_rise*1e9
let levelup_fall_ns  = lu_fall*1e9
let levelup_delay_ns = levelup_rise_ns
if levelup_fall_ns gt levelup_rise_ns
  let levelup_delay_ns = levelup_fall_ns
end
echo "levelup_rise_ns = $&levelup_rise_ns"
echo "levelup_fall_ns = $&levelup_fall_ns"
echo "levelup_delay_ns = $&levelup_delay_ns"
.endc

.end
