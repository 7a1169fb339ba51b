* ============================================================================
* cotap_levelup.spice : 1.2 V to 3.3 V latch level shifter
* ============================================================================

.subckt cotap_levelup in out outb vddd vdd vss

* complement on vddd
Xinvp      inb        in         vddd       vddd sg13_lv_pmos w=0.6u l=0.13u
Xinvn      inb        in         vss        vss  sg13_lv_nmos w=0.3u l=0.13u

* pull-downs and weak cross-coupled load
* The pull-downs see only vddd on their gates, so they are made five times
* stronger than the long-channel load at ss, 1.08 V and -40 C.
Xpulla     nodea      in         vss        vss  sg13_hv_nmos w=2u   l=0.45u
Xpullb     nodeb      inb        vss        vss  sg13_hv_nmos w=2u   l=0.45u
Xloada     nodea      nodeb      vdd        vdd  sg13_hv_pmos w=0.3u l=2u
Xloadb     nodeb      nodea      vdd        vdd  sg13_hv_pmos w=0.3u l=2u

* With vddd absent both pull-downs are off and the loads alone leave nodea
* and nodeb floating high, which held the outputs near mid-rail. The keeper
* pulls nodea down while nodeb is high, so the shifter then settles with out
* high and draws no current. It is off whenever inb pulls nodeb down.
Xkeep      nodea      nodeb      vss        vss  sg13_hv_nmos w=0.3u l=2u

* output inverters
Xoutp      out        nodea      vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xoutn      out        nodea      vss        vss  sg13_hv_nmos w=0.6u l=0.45u
Xoutbp     outb       nodeb      vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xoutbn     outb       nodeb      vss        vss  sg13_hv_nmos w=0.6u l=0.45u

.ends cotap_levelup
