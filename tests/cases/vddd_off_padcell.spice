* =============================================================================
* vddd_off_padcell.spice : analog pad cell and antenna diode models, for tests
* =============================================================================
* The bench alters the kit's antenna diode models, so both are present here
* and used by the pad cell.

.subckt sg13g2_IOPadAnalog vss vdd iovss iovdd pad padres
Rprotect pad     padres 200
Cpad     pad     iovss  0.25p
Dlow     iovss   pad    darea
Dhigh    pad     iovdd  dperim
.ends sg13g2_IOPadAnalog

.model darea  d
.model dperim d
