* =============================================================================
* comparator_behavioural.spice : comparator with a planted offset, for tests
* =============================================================================
* Calls touched (dec high) while inp < inn + vos, sampled while strobe is high
* and held while it is low. vos is a global parameter of the test deck.

.subckt cotap_comparator inp inn strobe dec vdd vss
Bcall  call vss v = (v(inp) < v(inn) + vos) ? v(vdd) : 0
Shold  call held strobe vss hold_switch
Chold  held vss 1p
Rout   held dec 1
.model hold_switch sw vt=1.65 vh=0.1 ron=1 roff=1e15
.ends cotap_comparator

.subckt cotap_leveldown in out vddd vss
Bout out vss v = (v(in) > 1.65) ? v(vddd) : 0
.ends cotap_leveldown

.subckt sg13g2_inv_1 Y A VDD VSS
Rin A VSS 1e12
Bout Y VSS v = (v(A) > v(VDD)/2) ? 0 : v(VDD)
.ends sg13g2_inv_1
