* ============================================================================
* cotap_comparator.spice : StrongARM comparator with SR output latch
* ============================================================================

.subckt cotap_comparator inp inn strobe dec vdd vss

* strobe inverter, long nmos to soften the start of evaluation
XMstp    strobeb strobe  vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMstn    strobeb strobe  vss  vss  sg13_hv_nmos w=0.5u  l=1u

* weak tail, spreads the kickback over the 5 ns decision
XMtail   tail    strobeb vdd  vdd  sg13_hv_pmos w=0.5u  l=2u

* Input pair, 8 um2 a side for a sigma of 1.6 mV. Each side is drawn as two
* 4 um devices in a common-centroid row (inn inp inp inn) with dummies.
XMinp_a  dinp    inp     tail vdd  sg13_hv_pmos w=4u    l=1u
XMinp_b  dinp    inp     tail vdd  sg13_hv_pmos w=4u    l=1u
XMinn_a  dinn    inn     tail vdd  sg13_hv_pmos w=4u    l=1u
XMinn_b  dinn    inn     tail vdd  sg13_hv_pmos w=4u    l=1u

* Cross-coupled latch, 2 um a side drawn as two 1 um halves, interdigitated
* like the input pair.
XMlpp_a  latp    latn    dinp vdd  sg13_hv_pmos w=1u    l=0.4u
XMlpp_b  latp    latn    dinp vdd  sg13_hv_pmos w=1u    l=0.4u
XMlpn_a  latn    latp    dinn vdd  sg13_hv_pmos w=1u    l=0.4u
XMlpn_b  latn    latp    dinn vdd  sg13_hv_pmos w=1u    l=0.4u
XMlnp_a  latp    latn    vss  vss  sg13_hv_nmos w=1u    l=0.45u
XMlnp_b  latp    latn    vss  vss  sg13_hv_nmos w=1u    l=0.45u
XMlnn_a  latn    latp    vss  vss  sg13_hv_nmos w=1u    l=0.45u
XMlnn_b  latn    latp    vss  vss  sg13_hv_nmos w=1u    l=0.45u

* reset switches
XMrdp    dinp    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMrdn    dinn    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMrlp    latp    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMrln    latn    strobeb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* Buffers keep the loads on latp and latn equal whatever dec holds. With the
* level-down hung on the SR latch directly, the offset was 6.5 mV.
XMbpp    setb    latp    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMbpn    setb    latp    vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMbnp    rstb    latn    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMbnn    rstb    latn    vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* NAND SR latch
XMsp1    q       setb    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMsp2    q       qb      vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMsn1    q       setb    setn vss  sg13_hv_nmos w=1u    l=0.45u
XMsn2    setn    qb      vss  vss  sg13_hv_nmos w=1u    l=0.45u
XMrp1    qb      rstb    vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMrp2    qb      q       vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMrn1    qb      rstb    rstn vss  sg13_hv_nmos w=1u    l=0.45u
XMrn2    rstn    q       vss  vss  sg13_hv_nmos w=1u    l=0.45u

* output driver, and a dummy that loads q as dec loads qb
XMop     dec     qb      vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMon     dec     qb      vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
XMdp     dummy   q       vdd  vdd  sg13_hv_pmos w=1u    l=0.4u
XMdn     dummy   q       vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* vth decoupling, 3.8 pF keeps the kickback under 5 mV at bcs. The kit's
* generator stops at 30 um, so the 50 um square is drawn as four 25 um units.
XCvth_1  inn     vss               cap_cmim     w=25u   l=25u
XCvth_2  inn     vss               cap_cmim     w=25u   l=25u
XCvth_3  inn     vss               cap_cmim     w=25u   l=25u
XCvth_4  inn     vss               cap_cmim     w=25u   l=25u

* The decoupling puts 2500 um2 of TopMetal1 on the 8 um2 inn gates with no
* diffusion on the net (Ant.b), so inn carries its own antenna diode. inp
* needs none, since top reaches the diffusion of the pump switches.
XDinn    vss     inn               dantenna     w=0.78u l=0.78u

.ends cotap_comparator
