* ============================================================================
* capbank_known.spice : bank of bench capacitors with known values
* ============================================================================

* Range A is 8.3 pF and range B 3.3 pF. The plate parasitics to vss must
* stay out of both figures.
.subckt cotap_capbank top bot sec vss
Cfixed    top bot 3.3p
Crange    sec bot 5.0p
Cbottom   bot vss 1.0p
Ctop      top vss 0.5p
Csec      sec vss 0.2p
.ends cotap_capbank
