COTAP model characterisation of the bank and pad-side capacitance
* ============================================================================
* model_caps.sp : small-signal capacitances of the bank and the pad side
* ============================================================================

.param vref  = 1.5
.param vpad  = 1.25
.param freq  = 100k
.csparam freq = {freq}

* ============================================================================
* Bank in each range
* ============================================================================
* In range A sec joins top, in range B bot. The source on bot carries only
* the current of the top-to-bottom capacitance.
Xbank_a  top_a  bot_a  top_a  0  cotap_capbank
Vtop_a   top_a  0  dc {vref} ac 1
Vbot_a   bot_a  0  dc 0      ac 0
Xbank_b  top_b  bot_b  bot_b  0  cotap_capbank
Vtop_b   top_b  0  dc {vref} ac 1
Vbot_b   bot_b  0  dc 0      ac 0

* ============================================================================
* Pad side between phases
* ============================================================================
* Every pump switch is open, so pad carries only the junctions of S4 and S5
* and the kit's pad cell, with the panel open.
Vdd    vdd   0  {vdd}
Vddd   vddd  0  {vddd}
Voff   off   0  0
Vpad   pad   0  dc {vpad} ac 1
Vtop   top   0  {vref}
Vbot   bot   0  0
Vvr    vr    0  {vref}
Xpump  top bot sec pad vr off vdd off vdd off vdd off vdd off vdd vdd 0 cotap_pump
Xpadcell 0 vddd 0 vdd bondpad pad sg13g2_IOPadAnalog
Xpadwire 0 vddd 0 vdd bondpad pad padcell_wiring
.global sub!
.include build/padcell/padcell_wiring.spice
Vsub   sub!  0  0

.control
ac lin 1 $&freq $&freq
let omega      = 2*pi*freq
let c_bank_a   = abs(imag(i(vbot_a)))/omega
let c_node_a   = abs(imag(i(vtop_a)))/omega
let c_bank_b   = abs(imag(i(vbot_b)))/omega
let c_node_b   = abs(imag(i(vtop_b)))/omega
let c_pad      = abs(imag(i(vpad)))/omega
let c_plate_a  = c_node_a - c_bank_a
let c_plate_b  = c_node_b - c_bank_b
echo "c_bank_a = $&c_bank_a"
echo "c_bank_b = $&c_bank_b"
echo "c_plate_a = $&c_plate_a"
echo "c_plate_b = $&c_plate_b"
echo "c_pad = $&c_pad"
.endc

.end
