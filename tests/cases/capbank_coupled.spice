* ============================================================================
* capbank_coupled.spice : bank with coupling between top and sec
* ============================================================================

* The coupling is shorted in range A and adds to range B, so range A is
* 3.0 pF and range B 2.5 pF. Swapped ranges read 2.5 pF and 3.0 pF.
.subckt cotap_capbank top bot sec vss
Cfixed    top bot 2.0p
Crange    sec bot 1.0p
Ccouple   top sec 0.5p
.ends cotap_capbank
