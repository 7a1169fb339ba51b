* =============================================================================
* pump_padcell.spice : analog pad cell of linear capacitance, for tests
* =============================================================================
* The pad holds pad_capacitance (a global parameter of the test deck, which
* may be 0) to iovss. The cell has no diodes, so the electrode stays linear
* below ground as well.

.subckt sg13g2_IOPadAnalog vss vdd iovss iovdd pad padres
Rprotect  pad  padres  200
Cpad      pad  iovss   {pad_capacitance}
.ends sg13g2_IOPadAnalog
