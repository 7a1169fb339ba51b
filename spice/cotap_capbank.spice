* ============================================================================
* cotap_capbank.spice : sampling capacitor bank of the converter
* ============================================================================

* Unit MIM 28.8 um square is 1.249 pF (1.244 pF of area, 4.6 fF of edge).
* Every top plate (PLUS) faces top or sec and every bottom plate (MINUS,
* Metal5) sits on bot, so the larger bottom-plate parasitic loads the driven
* node and stays off the shared node.

.subckt cotap_capbank top bot sec vss

* vss ties the substrate under the bank through a ptap ring and carries no
* device of its own.

* The pad cell as drawn (0.43 pF of pad metal and wiring, 0.2 to 0.27 pF of
* ESD devices), the switch junctions on pad and the core's 3 fF pad route
* add about 0.66 pF to the electrode. The same capacitance beside C keeps
* the untouched Vx at VR in both ranges. The layout script holds the same
* side and changes with it.
.param compensation_side = 21.0u

* fixed section, 2.5 pF
XC1 top bot cap_cmim w=28.8u l=28.8u
XC2 top bot cap_cmim w=28.8u l=28.8u

* pad compensation, 0.664 pF (0.661 pF of area, 3.4 fF of edge)
XC9 top bot cap_cmim w={compensation_side} l={compensation_side}

* range A section, 7.5 pF
XC3 sec bot cap_cmim w=28.8u l=28.8u
XC4 sec bot cap_cmim w=28.8u l=28.8u
XC5 sec bot cap_cmim w=28.8u l=28.8u
XC6 sec bot cap_cmim w=28.8u l=28.8u
XC7 sec bot cap_cmim w=28.8u l=28.8u
XC8 sec bot cap_cmim w=28.8u l=28.8u

.ends cotap_capbank
