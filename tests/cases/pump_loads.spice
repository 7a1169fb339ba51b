* =============================================================================
* pump_loads.spice : bank and comparator of the pump benches, for tests
* =============================================================================
* The bank is 2.5 pF between top and bot and 7.5 pF between sec and bot. The
* comparator loads inp with 20 fF and, while the strobe is high, puts kick
* (a global parameter of the test deck) on it. The bench alters the kit's
* antenna diode models, so both are present here and used on inn.

.subckt cotap_capbank top bot sec vss
Cfixed   top  bot  2.5p
Crange   sec  bot  7.5p
Cbottom  bot  vss  0.5p
.ends cotap_capbank

.subckt cotap_comparator inp inn strobe dec vdd vss
Cinp    inp  vss  20f
Bkick   vss  inp  i = kick * v(strobe) / v(vdd) / 80n
Darea   vss  inn  darea
Dperim  vss  inn  dperim
Rdec    dec  vss  1meg
.ends cotap_comparator

.model darea  d
.model dperim d
