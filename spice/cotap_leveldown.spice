* ============================================================================
* cotap_leveldown.spice : dec from vdd down to the vddd domain
* ============================================================================

.subckt cotap_leveldown in out vddd vss

* hv inverter on vddd, wide pmos since its gate drive is only vddd
XMhp   outb  in    vddd vddd sg13_hv_pmos w=4u    l=0.4u
XMhn   outb  in    vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* restoring inverter
XMlp   out   outb  vddd vddd sg13_lv_pmos w=1u    l=0.13u
XMln   out   outb  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u

.ends cotap_leveldown
