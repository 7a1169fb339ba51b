clockgen_dead: dead times of the clock generator alone
* ============================================================================
* clockgen_dead.sp : dead time at every switch gate, one clock period
* ============================================================================
* The short bench of the drawn clock generator: the clk level shifter and
* the generator with the switch loads of clockgen_block.sp, one rising and
* one falling clk edge after a first period. The spice options come from the
* configuration, so the deck sets none of its own.

.param tclk   = 30.52u
.param tedge  = 5n
.csparam tclk  = tclk
.csparam vhalf = 'vdd/2'

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* The clock starts high, so the first phase is a precharge; the edges at
* 1T and 1.5T are measured. rng stays high, so the latch never moves.
Vvdd     vdd    0  {vdd}
Vvddd    vddd   0  {vddd}
Vclk     clksrc 0  pulse({vddd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk     clksrc clkpin 100

Xlsclk   clkpin clk  clkn  vddd vdd 0 cotap_levelup
Xgen     clk vdd p1 p1b p1d p1db p2 p2b strobe rnga rngab vdd 0 cotap_clockgen

* ----------------------------------------------------------------------------
* Loads, as in clockgen_block.sp
* ----------------------------------------------------------------------------
Cp1      p1     0  60f
Cp1b     p1b    0  60f
Cp1d     p1d    0  60f
Cp1db    p1db   0  60f
Cp2      p2     0  60f
Cp2b     p2b    0  60f
Cstrobe  strobe 0  30f
Crnga    rnga   0  30f
Crngab   rngab  0  30f

.control
save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b)
let tstop = 1.5*tclk + 1u
tran 10n $&tstop

* A run that stopped early leaves the windows below short, so it gives no
* figure.
let finished = time[length(time) - 1] gt tstop - 1e-9
set finished = "$&finished"
if $finished = 0
  echo "Error: the run stopped early"
  quit 1
end

* edges at the rising clk edge of 1T and the falling one of 1.5T
let trise = tclk - 20n
let tfall = 1.5*tclk - 20n
meas tran dg_p2_f   when v(p2)=$&vhalf     fall=1 td=$&trise
meas tran dg_p2b_r  when v(p2b)=$&vhalf    rise=1 td=$&trise
meas tran dg_p1_r   when v(p1)=$&vhalf     rise=1 td=$&trise
meas tran dg_p1b_f  when v(p1b)=$&vhalf    fall=1 td=$&trise
meas tran dg_p1d_r  when v(p1d)=$&vhalf    rise=1 td=$&trise
meas tran dg_p1db_f when v(p1db)=$&vhalf   fall=1 td=$&trise
meas tran dg_p1_f   when v(p1)=$&vhalf     fall=1 td=$&tfall
meas tran dg_p1b_r  when v(p1b)=$&vhalf    rise=1 td=$&tfall
meas tran dg_p1d_f  when v(p1d)=$&vhalf    fall=1 td=$&tfall
meas tran dg_p1db_r when v(p1db)=$&vhalf   rise=1 td=$&tfall
meas tran dg_p2_r   when v(p2)=$&vhalf     rise=1 td=$&tfall
meas tran dg_p2b_f  when v(p2b)=$&vhalf    fall=1 td=$&tfall

* A switch pair is dead from the later of its outgoing gates (nmos or pmos)
* to the earlier of its incoming ones; each figure is the shortest such gap
* at its edge, and dead_max_ns the longest at either edge.
let p2_last  = max(dg_p2_f, dg_p2b_r)
let p1_on    = min(dg_p1_r, dg_p1b_f)
let p1d_on   = min(dg_p1d_r, dg_p1db_f)
let p1_last  = max(dg_p1_f, dg_p1b_r)
let p1d_last = max(dg_p1d_f, dg_p1db_r)
let p2_on    = min(dg_p2_r, dg_p2b_f)
let dead_rise_ns = (min(p1_on, p1d_on) - p2_last)*1e9
let dead_fall_ns = (p2_on - max(p1_last, p1d_last))*1e9
let dead_max_ns  = max(max(p1_on, p1d_on) - p2_last, p2_on - min(p1_last, p1d_last))*1e9

echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "dead_max_ns = $&dead_max_ns"
.endc

.end
