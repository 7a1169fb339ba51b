* ============================================================================
* cotap_comparator.spice : StrongARM comparator with SR output latch
* ============================================================================

.subckt cotap_comparator inp inn strobe dec vdd vss

* strobe inverter, long nmos to soften the start of evaluation
XMstp  strobeb strobe  vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMstn  strobeb strobe  vss  vss  sg13_hv_nmos w=0.5u  l=1u

* weak tail, spreads the kickback over the 5 ns decision
XMtail tail    strobeb vdd  vdd  sg13_hv_pmos w=0.5u  l=2u

* input pair, 8 um2 each for a sigma of 1.6 mV a device
XMinp  dinp    inp     tail vdd  sg13_hv_pmos w=8u    l=1u    ng=2
XMinn  dinn    inn     tail vdd  sg13_hv_pmos w=8u    l=1u    ng=2

* cross-coupled latch
XMlpp  latp    latn    dinp vdd  sg13_hv_pmos w=2u    l=0.4u
XMlpn  latn    latp    dinn vdd  sg13_hv_pmos w=2u    l=0.4u
XMlnp  latp    latn    vss  vss  sg13_hv_nmos w=2u    l=0.45u
XMlnn  latn    latp    vss  vss  sg13_hv_nmos w=2u    l=0.45u

* reset switches
XMrdp  dinp    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMrdn  dinn    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMrlp  latp    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMrln  latn    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* Buffers keep the loads on latp and latn equal whatever dec holds. With the
* level-down hung on the SR latch directly, the offset was 6.5 mV.
XMbpp  setb    latp    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMbpn  setb    latp    vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMbnp  rstb    latn    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMbnn  rstb    latn    vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* NAND SR latch
XMsp1  q       setb    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMsp2  q       qb      vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMsn1  q       setb    setn vss  sg13_hv_nmos w=1u    l=0.45u
XMsn2  setn    qb      vss  vss  sg13_hv_nmos w=1u    l=0.45u
XMrp1  qb      rstb    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMrp2  qb      q       vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMrn1  qb      rstb    rstn vss  sg13_hv_nmos w=1u    l=0.45u
XMrn2  rstn    q       vss  vss  sg13_hv_nmos w=1u    l=0.45u

* output driver, and a dummy that loads q as dec loads qb
XMop   dec     qb      vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMon   dec     qb      vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMdp   dummy   q       vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMdn   dummy   q       vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* vth decoupling, 3.75 pF keeps the kickback under 5 mV at bcs
XCvth  inn     vss     cap_cmim w=50u l=50u

.ends cotap_comparator
