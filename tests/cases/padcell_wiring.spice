* =============================================================================
* padcell_wiring.spice : empty stand-in for the pad cell's wiring
* =============================================================================
* The tests' stand-in pad cells carry their capacitance themselves, so the
* wiring that the benches hang beside them adds nothing here.

.subckt padcell_wiring vss vdd iovss iovdd pad padres
.ends padcell_wiring
