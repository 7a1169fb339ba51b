* =============================================================================
* pump_open.spice : pump whose precharge switch misses top, for tests
* =============================================================================
* S1 charges an inner node instead of top, so top is left open in the
* precharge and never reaches VR.

.subckt cotap_pump top bot sec pad vr p1 p1b p1d p1db lift liftb p2 p2b rnga rngab vdd vss
S1  inner vr   p1    vss  ideal_switch
S2  bot   vss  p1d   vss  ideal_switch
S3  bot   vr   lift  vss  ideal_switch
S4  top   pad  p2    vss  ideal_switch
S5  pad   vss  p1    vss  ideal_switch
SA  top   sec  rnga  vss  ideal_switch
SB  sec   bot  rngab vss  ideal_switch
Cinner inner vss 1p
.model ideal_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
.ends cotap_pump
