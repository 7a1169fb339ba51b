* =============================================================================
* pump_marked.spice : pump of ideal switches that marks each copy, for tests
* =============================================================================
* The ground switch S2 is 200 times weaker than the others, so top recharges
* towards VR faster than bot falls and stays near VR in every precharge.
* Each copy takes its range from rnga and calls itself touched when top is
* below 1.25 V early in the first share after the range change. Later in
* that share it puts step_au, step_at, step_bu or step_bt on top, and in the
* next share it takes dip_au, dip_at, dip_bu or dip_bt off top. All eight
* are charges and global parameters of the test deck.

.subckt cotap_pump top bot sec pad vr p1 p1b p1d p1db lift liftb p2 p2b rnga rngab vdd vss

* switches
S1  top  vr   p1    vss  ideal_switch
S2  bot  vss  p1d   vss  ground_switch
S3  bot  vr   lift  vss  ideal_switch
S4  top  pad  p2    vss  ideal_switch
S5  pad  vss  p1    vss  ideal_switch
SA  top  sec  rnga  vss  ideal_switch
SB  sec  bot  rngab vss  ideal_switch

* touched or untouched, sampled 3 us into the second share
Esense   sense    vss  top  vss  1
Vsample  sample   vss  PULSE(0 1 {1.5*period + 3u} 10n 10n 1u 1)
Ssample  sense    held sample vss sample_switch
Chold    held     vss  1p

* Both pulses rise in 2 us and fall in 4 us, so the charge arrives slowly
* against the 1 kOhm paths and top never passes its settled value. Each
* pulse has an area of 4 us.
Vstep    step_shape  vss  PULSE(0 1 {1.5*period + 5u} 2u 4u 1u 1)
Vdip     dip_shape   vss  PULSE(0 1 {2.5*period + 5u} 2u 4u 1u 1)
Bmark    vss  top  i = (v(step_shape)*((v(rnga) > v(vdd)/2)
+                      ? ((v(held) < 1.25) ? step_at : step_au)
+                      : ((v(held) < 1.25) ? step_bt : step_bu))
+                     - v(dip_shape)*((v(rnga) > v(vdd)/2)
+                      ? ((v(held) < 1.25) ? dip_at : dip_au)
+                      : ((v(held) < 1.25) ? dip_bt : dip_bu))) / 4u

.model ideal_switch  sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
.model ground_switch sw vt={vdd/2} vh=0.1 ron=20k roff=1e12
.model sample_switch sw vt=0.5     vh=0.1 ron=100 roff=1e12
.ends cotap_pump
