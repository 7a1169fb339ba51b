COTAP whole circuit with vdd up and the logic supply off
* =============================================================================
* vddd_off.sp : vdd current and levels with vddd at 0 V
* =============================================================================

.include spice/cotap.spice

.param ramp   = 2u
.param settle = 20u
.param stop   = 40u
.csparam vdd    = {vdd}
.csparam settle = {settle}
.csparam stop   = {stop}

* -----------------------------------------------------------------------------
* Supplies, references and dead logic pins
* -----------------------------------------------------------------------------
* vdd powers up while vddd stays at 0 V, so the pins that the logic domain
* drives sit at 0 V too. vr and vth are present. A supply held at vdd from
* the operating point left the comparator's output latch balanced at
* fast_hot, which no power-up does.
Vvdd   vdd     0 pwl(0 0 {ramp} {vdd})
Vvddd  vddd    0 0
Vvr    vr_src  0 1.5
Rvr    vr_src  vr 1k
Vvth   vth_src 0 1.25
Rvth   vth_src vth 1k
Rclk   clk     0 100
Rrange range_a 0 100
Rrst   rst_n   0 100

Xdut vdd vddd 0 vr vth pad clk range_a rst_n raw touch cotap

* electrode on the kit's pad cell, untouched
.global sub!
.include build/padcell/padcell_wiring.spice
Vsub     sub!    0 0
Xpadcell 0 vddd 0 vdd bondpad pad sg13g2_IOPadAnalog
Xpadwire 0 vddd 0 vdd bondpad pad padcell_wiring
Rpanel   bondpad panel 1k
Cpanel   panel   0 2.5p

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
.save i(vvdd) v(xdut.xcore.clk_hv) v(xdut.xcore.rng_hv) v(xdut.xcore.p1)
+     v(xdut.xcore.p1b) v(xdut.xcore.p1d) v(xdut.xcore.p1db) v(xdut.xcore.p2)
+     v(xdut.xcore.p2b) v(xdut.xcore.strobe) v(xdut.xcore.rnga)
+     v(xdut.xcore.rngab) v(xdut.xcore.dec)
.tran 100n {stop}

.control
* the kit's antenna diode, as in the top benches
altermod darea  tt = 0
altermod darea  rs = 0
altermod dperim tt = 0
altermod dperim rs = 0
run

* A run that stopped early leaves the idle window short, so it gives no
* figure.
let finished = time[length(time) - 1] gt stop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

meas tran idle_current avg i(vvdd) from=$&settle to=$&stop
let idle_vdd_ua = -idle_current*1e6

* A net counts as undefined when it ends between 10% and 90% of vdd.
let low  = 0.1*vdd
let high = 0.9*vdd
let last = length(time) - 1
let undefined_nets = 0
foreach net clk_hv rng_hv p1 p1b p1d p1db p2 p2b strobe rnga rngab dec
  let level = -1e6
  let level = v(xdut.xcore.$net)[last]
  if level lt -1e5
    echo "Error: no net xdut.xcore.$net"
    quit 1
  end
  if (level gt low) and (level lt high)
    echo "undefined: $net at $&level V"
    let undefined_nets = undefined_nets + 1
  end
end

echo "idle_vdd_ua = $&idle_vdd_ua"
echo "undefined_nets = $&undefined_nets"
.endc

.end
