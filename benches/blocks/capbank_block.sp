COTAP capacitor bank alone, capacitance between top and bot in both ranges

* ============================================================================
* capbank_block.sp : bank capacitance of range A and range B
* ============================================================================

.param drive   = 1.0
.param rsource = 10k
.param edge    = 5n
.param stop    = 4u

.csparam drive = {drive}
.csparam stop  = {stop}

* ============================================================================
* Banks
* ============================================================================
* In range A the pump joins sec to top, in range B to bot. Each bot is
* charged from a source with real edges through rsource while top is held at
* ground by an ammeter, so only the charge between top and bot is counted.
* The bottom-plate parasitic charges from the source and is left out.

Xbank_a  top_a  bot_a  top_a  0  cotap_capbank
Vdrive_a src_a  0      PULSE(0 {drive} 10n {edge} {edge} 1 2)
Rdrive_a src_a  bot_a  {rsource}
Vmeter_a top_a  0      0

Xbank_b  top_b  bot_b  bot_b  0  cotap_capbank
Vdrive_b src_b  0      PULSE(0 {drive} 10n {edge} {edge} 1 2)
Rdrive_b src_b  bot_b  {rsource}
Vmeter_b top_b  0      0

* ============================================================================
* Run and figures
* ============================================================================

.control
save v(bot_a) v(bot_b) i(vmeter_a) i(vmeter_b)
tran 1n $&stop

meas tran charge_a integ i(vmeter_a) from=0 to=$&stop
meas tran charge_b integ i(vmeter_b) from=0 to=$&stop
meas tran final_a  find  v(bot_a) at=$&stop
meas tran final_b  find  v(bot_b) at=$&stop

* A bank that has not settled, or a source that never rose, gives no figure.
if final_a < 0.999*drive
  echo "error: bot_a reached only $&final_a V"
  quit 1
end
if final_b < 0.999*drive
  echo "error: bot_b reached only $&final_b V"
  quit 1
end

let cap_a = 1e12*charge_a/final_a
let cap_b = 1e12*charge_b/final_b
if cap_a <= 0
  echo "error: range A holds no charge ($&cap_a pF)"
  quit 1
end
if cap_b <= 0
  echo "error: range B holds no charge ($&cap_b pF)"
  quit 1
end
let ratio = cap_a/cap_b

echo "cap_a_pf = $&cap_a"
echo "cap_b_pf = $&cap_b"
echo "ratio_ab = $&ratio"
.endc

.end
