* ============================================================================
* capbank_open.spice : bank whose plates reach no port
* ============================================================================

.subckt cotap_capbank top bot sec vss
Cfixed    top_plate bot_plate 2.5p
Crange    sec_plate bot_plate 7.5p
Rleak_top top_plate vss 1g
Rleak_bot bot_plate vss 1g
Rleak_sec sec_plate vss 1g
.ends cotap_capbank
