* ============================================================================
* capbank_garbled.spice : bank netlist cut off mid-line, no ends
* ============================================================================

.subckt cotap_capbank top bot sec vss
Cfixed    top bot 2.5p
Crange    sec bot
+ 7.5q =
