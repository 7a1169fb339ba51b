* ============================================================================
* cotap_pump.spice : charge-sharing switches of the converter
* ============================================================================

* Every switch is a transmission gate with the pmos twice the nmos width,
* which balances conductance and channel charge near VR.

.subckt cotap_pump top bot sec pad vr p1 p1b p1d p1db lift liftb p2 p2b rnga rngab vdd vss

* ============================================================================
* Precharge
* ============================================================================

* S1 top to vr, about 1.3 kOhm at VR
XS1N  top  p1    vr   vss  sg13_hv_nmos  w=2u    l=0.45u
XS1P  top  p1b   vr   vdd  sg13_hv_pmos  w=4u    l=0.4u

* S2 bot to vss. Keep it no stronger than S1 with the 1 kOhm vr source,
* because top follows bot down when p1d closes and must stay above ground.
XS2N  bot  p1d   vss  vss  sg13_hv_nmos  w=1u    l=0.45u
XS2P  bot  p1db  vss  vdd  sg13_hv_pmos  w=2u    l=0.4u

* S5 pad to vss, near minimum for a small pad junction
XS5N  pad  p1    vss  vss  sg13_hv_nmos  w=0.6u  l=0.45u
XS5P  pad  p1b   vss  vdd  sg13_hv_pmos  w=0.6u  l=0.4u

* ============================================================================
* Share
* ============================================================================

* S3 bot to vr, lifts the whole bank. Its gates have pins of their own
* (lift, liftb), which the top ties to p2 and p2b.
XS3N  bot  lift  vr   vss  sg13_hv_nmos  w=2u    l=0.45u
XS3P  bot  liftb vr   vdd  sg13_hv_pmos  w=4u    l=0.4u

* S4 top to pad, small for pad junction and injection
XS4N  top  p2    pad  vss  sg13_hv_nmos  w=1u    l=0.45u
XS4P  top  p2b   pad  vdd  sg13_hv_pmos  w=2u    l=0.4u

* ============================================================================
* Range select
* ============================================================================

* SA top to sec, in series with the 7.5 pF section in both phases
XSAN  top  rnga   sec  vss  sg13_hv_nmos  w=2u  l=0.45u
XSAP  top  rngab  sec  vdd  sg13_hv_pmos  w=4u  l=0.4u

* SB sec to bot, carries only the section parasitics since both plates move
XSBN  sec  rngab  bot  vss  sg13_hv_nmos  w=1u  l=0.45u
XSBP  sec  rnga   bot  vdd  sg13_hv_pmos  w=2u  l=0.4u

.ends cotap_pump
