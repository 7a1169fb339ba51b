* ============================================================================
* cotap_clockgen.spice : non-overlap phases, strobe and range latch
* ============================================================================

.subckt cotap_clockgen clk rng p1 p1b p1d p1db p2 p2b strobe rnga rngab vdd vss

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
Xclkbp     clkb       clk        vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xclkbn     clkb       clk        vss        vss  sg13_hv_nmos w=0.3u l=0.45u

* ----------------------------------------------------------------------------
* Hold-off of p2
* ----------------------------------------------------------------------------
* The end of the share phase waits about 150 ns after the rising clk edge, so
* the comparator has resolved before p2 opens. Six long nmos in series
* discharge the MIM slowly and the pmos restores it at once, so the falling
* clk edge passes undelayed. Long channels keep the delay nearly the same at
* every corner.
Xholdp     slow       clk        vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xhold1     slow       clk        stack1     vss  sg13_hv_nmos w=0.3u l=10u
Xhold2     stack1     clk        stack2     vss  sg13_hv_nmos w=0.3u l=10u
Xhold3     stack2     clk        stack3     vss  sg13_hv_nmos w=0.3u l=10u
Xhold4     stack3     clk        stack4     vss  sg13_hv_nmos w=0.3u l=10u
Xhold5     stack4     clk        stack5     vss  sg13_hv_nmos w=0.3u l=10u
Xhold6     stack5     clk        vss        vss  sg13_hv_nmos w=0.3u l=10u
Xholdcap   slow       vss        cap_cmim   w=8u l=8u

* long channels limit crossbar current on the slow ramp
Xlatep     late       slow       vdd        vdd  sg13_hv_pmos w=0.3u l=3u
Xlaten     late       slow       vss        vss  sg13_hv_nmos w=0.3u l=6u

* ----------------------------------------------------------------------------
* Cross-coupled NOR pair
* ----------------------------------------------------------------------------
* p1 side, feedback from p2
Xnor1pa    nor1mid    clkb       vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xnor1pb    phase1     p2late     nor1mid    vdd  sg13_hv_pmos w=0.6u l=0.4u
Xnor1na    phase1     clkb       vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xnor1nb    phase1     p2late     vss        vss  sg13_hv_nmos w=0.3u l=0.45u

* p2 side, feedback from p1d
Xnor2pa    nor2mid    late       vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xnor2pb    phase2     p1dlate    nor2mid    vdd  sg13_hv_pmos w=0.6u l=0.4u
Xnor2na    phase2     late       vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xnor2nb    phase2     p1dlate    vss        vss  sg13_hv_nmos w=0.3u l=0.45u

* ----------------------------------------------------------------------------
* Feedback delays
* ----------------------------------------------------------------------------
* Plain gates leave less than 5 ns of dead time, so each feedback path holds
* a long-channel pair (about 10 ns at every corner). The small inverters
* around the pair keep its gate capacitance off the phase lines.
Xdelay2ap  p2delay1   p2         vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xdelay2an  p2delay1   p2         vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xdelay2bp  p2delay2   p2delay1   vdd        vdd  sg13_hv_pmos w=0.3u l=10u
Xdelay2bn  p2delay2   p2delay1   vss        vss  sg13_hv_nmos w=0.3u l=10u
Xdelay2cp  p2delay3   p2delay2   vdd        vdd  sg13_hv_pmos w=0.3u l=10u
Xdelay2cn  p2delay3   p2delay2   vss        vss  sg13_hv_nmos w=0.3u l=10u
Xdelay2dp  p2late     p2delay3   vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xdelay2dn  p2late     p2delay3   vss        vss  sg13_hv_nmos w=0.3u l=0.45u

Xdelay1ap  p1ddelay1  p1d        vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xdelay1an  p1ddelay1  p1d        vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xdelay1bp  p1ddelay2  p1ddelay1  vdd        vdd  sg13_hv_pmos w=0.3u l=10u
Xdelay1bn  p1ddelay2  p1ddelay1  vss        vss  sg13_hv_nmos w=0.3u l=10u
Xdelay1cp  p1ddelay3  p1ddelay2  vdd        vdd  sg13_hv_pmos w=0.3u l=10u
Xdelay1cn  p1ddelay3  p1ddelay2  vss        vss  sg13_hv_nmos w=0.3u l=10u
Xdelay1dp  p1dlate    p1ddelay3  vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xdelay1dn  p1dlate    p1ddelay3  vss        vss  sg13_hv_nmos w=0.3u l=0.45u

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* Each complement switches one gate ahead of its phase, for both phases alike,
* so the pmos side keeps the dead time of the nmos side. The output stages
* are sized for about 60 fF of switch gates and wire.
Xph1p      phase1b    phase1     vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xph1n      phase1b    phase1     vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xp1p       p1         phase1b    vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xp1n       p1         phase1b    vss        vss  sg13_hv_nmos w=0.6u l=0.45u
Xp1bp      p1b        phase1     vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xp1bn      p1b        phase1     vss        vss  sg13_hv_nmos w=0.6u l=0.45u

* p1d two gates after p1
Xph1dp     phase1db   p1         vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xph1dn     phase1db   p1         vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xp1dp      p1d        phase1db   vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xp1dn      p1d        phase1db   vss        vss  sg13_hv_nmos w=0.6u l=0.45u
Xp1dbp     p1db       p1         vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xp1dbn     p1db       p1         vss        vss  sg13_hv_nmos w=0.6u l=0.45u

Xph2p      phase2b    phase2     vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xph2n      phase2b    phase2     vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xp2p       p2         phase2b    vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xp2n       p2         phase2b    vss        vss  sg13_hv_nmos w=0.6u l=0.45u
Xp2bp      p2b        phase2     vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xp2bn      p2b        phase2     vss        vss  sg13_hv_nmos w=0.6u l=0.45u

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* A pulse from the rising clk edge until the hold-off ramp has fallen by one
* pmos threshold: long enough for three resolve times at slow_cold, and over
* well before p2 opens. The comparator then waits in reset, with its decision
* in the SR latch, while p2 opens and top moves to VR. Its reset charge lands
* on the shared node after the decision, and S1, S2 and S5 drive top, bot and
* pad in the precharge that follows, so none of it stays in the next sample.
* The tap is a clocked inverter: its pull-down acts only while clk is low, so
* no crossbar current flows while the ramp passes slowly through mid-rail.
* Once the tap is half way up, its inverter turns on the feedback pair, which
* pulls it up at once, so the NOR below is not left with its input at
* mid-rail. The long inverter limits its own crossbar current, and the pair
* is off while clk is low, when the tap is pulled down.
Xtapp      early      slow       vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xtapna     early      slow       tapmid     vss  sg13_hv_nmos w=0.3u l=0.45u
Xtapnb     tapmid     clkb       vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xtapip     earlyb     early      vdd        vdd  sg13_hv_pmos w=0.3u l=2u
Xtapin     earlyb     early      vss        vss  sg13_hv_nmos w=0.3u l=2u
Xtapfa     tapfb      clkb       vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xtapfb     early      earlyb     tapfb      vdd  sg13_hv_pmos w=0.6u l=0.4u

* NOR of clkb and the tap
Xstrobepa  strobemid  clkb       vdd        vdd  sg13_hv_pmos w=1.2u l=0.4u
Xstrobepb  strobe     early      strobemid  vdd  sg13_hv_pmos w=1.2u l=0.4u
Xstrobena  strobe     clkb       vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xstrobenb  strobe     early      vss        vss  sg13_hv_nmos w=0.3u l=0.45u

* ----------------------------------------------------------------------------
* Range latch
* ----------------------------------------------------------------------------
* Both the input and the keeper are clocked inverters, so the held state
* never fights rng while p1 is high.
Xinputpa   inputmid1  rng        vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xinputpb   hold       p1b        inputmid1  vdd  sg13_hv_pmos w=0.6u l=0.4u
Xinputna   hold       p1         inputmid2  vss  sg13_hv_nmos w=0.3u l=0.45u
Xinputnb   inputmid2  rng        vss        vss  sg13_hv_nmos w=0.3u l=0.45u

Xholdbp    holdb      hold       vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xholdbn    holdb      hold       vss        vss  sg13_hv_nmos w=0.3u l=0.45u

Xkeeppa    keepmid1   holdb      vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xkeeppb    hold       p1         keepmid1   vdd  sg13_hv_pmos w=0.6u l=0.4u
Xkeepna    hold       p1b        keepmid2   vss  sg13_hv_nmos w=0.3u l=0.45u
Xkeepnb    keepmid2   holdb      vss        vss  sg13_hv_nmos w=0.3u l=0.45u

* outputs
Xrngap     rnga       hold       vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xrngan     rnga       hold       vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xrngabp    rngab      holdb      vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xrngabn    rngab      holdb      vss        vss  sg13_hv_nmos w=0.3u l=0.45u

.ends cotap_clockgen
