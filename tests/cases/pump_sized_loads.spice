* =============================================================================
* pump_sized_loads.spice : bank of set size and comparator, for tests
* =============================================================================
* The bank is bank_fixed between top and bot and bank_range between sec and
* bot, both global parameters of the test deck. Nothing joins bot to vss, so
* the bank draws from vr exactly what C and Cp share. The comparator loads
* inp with 20 fF and, while the strobe is high, puts kick on it. The bench
* alters the kit's antenna diode models, so both are present here and used
* on inn.

.subckt cotap_capbank top bot sec vss
Cfixed  top  bot  {bank_fixed}
Crange  sec  bot  {bank_range}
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
