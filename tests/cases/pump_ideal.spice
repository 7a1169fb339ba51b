* =============================================================================
* pump_ideal.spice : pump of ideal switches and known charge, for tests
* =============================================================================
* Each switch closes while its nmos gate is above vdd/2. Every period a
* current pulse puts inject_a (range A) or inject_b (range B) on top,
* starting inject_start into the period. After halt_time the run stops with
* 'timestep too small'. All are global parameters of the test deck.

.subckt cotap_pump top bot sec pad vr p1 p1b p1d p1db lift liftb p2 p2b rnga rngab vdd vss

* switches
S1  top  vr   p1    vss  ideal_switch
S2  bot  vss  p1d   vss  ideal_switch
S3  bot  vr   lift  vss  ideal_switch
S4  top  pad  p2    vss  ideal_switch
S5  pad  vss  p1    vss  ideal_switch
SA  top  sec  rnga  vss  ideal_switch
SB  sec  bot  rngab vss  ideal_switch

* The pulse is 100 ns wide with 10 ns edges, so its area is 100 ns.
Vshape  shape  vss  PULSE(0 1 {inject_start} 10n 10n 90n {period})
Binject vss    top  i = v(shape) * ((v(rnga) > v(vdd)/2) ? inject_a : inject_b) / 100n

* After halt_time this node has no solution.
Bhalt   halt   vss  v = (time > halt_time) ? ((v(halt) < 0.5) ? 1 : 0) : 0

.model ideal_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
.ends cotap_pump
