* =============================================================================
* clockgen_behavioural.spice : clock generator of known edges, for tests
* =============================================================================
* Every phase is the hv clock delayed through ideal lines, so each edge
* crosses vdd/2 exactly its parameter after the matching clk crossing. Each
* rise_NAME and fall_NAME is a global parameter of the test deck, as are the
* supply currents, the latch mode and forcing windows, the stuck flags and
* halt_time.

.subckt cotap_levelup in out outb vddd vdd vss
Bout   out   vss v = v(vdd) * v(in) / v(vddd)
Boutb  outb  vss v = v(vdd) - v(out)
Ihigh  vdd   vss {levelup_vdd_current}
Ilow   vddd  vss {levelup_vddd_current}
.ends cotap_levelup

.subckt cotap_clockgen clk rng p1 p1b p1d p1db p2 p2b strobe rnga rngab vdd vss

* -----------------------------------------------------------------------------
* Delayed copies of clk
* -----------------------------------------------------------------------------
* The copy is ideal, so each matched line repeats the clk ramp exactly. The
* last letter of a line names the clk edge that it serves, rising or falling.
Bcopy  copy  vss v = v(clk)
Xp1r   copy  d_p1r   vss  delay_line  td={rise_p1}
Xp1f   copy  d_p1f   vss  delay_line  td={fall_p1}
Xp1br  copy  d_p1br  vss  delay_line  td={fall_p1b}
Xp1bf  copy  d_p1bf  vss  delay_line  td={rise_p1b}
Xp1dr  copy  d_p1dr  vss  delay_line  td={rise_p1d}
Xp1df  copy  d_p1df  vss  delay_line  td={fall_p1d}
Xp1dbr copy  d_p1dbr vss  delay_line  td={fall_p1db}
Xp1dbf copy  d_p1dbf vss  delay_line  td={rise_p1db}
Xp2r   copy  d_p2r   vss  delay_line  td={fall_p2}
Xp2f   copy  d_p2f   vss  delay_line  td={rise_p2}
Xp2br  copy  d_p2br  vss  delay_line  td={rise_p2b}
Xp2bf  copy  d_p2bf  vss  delay_line  td={fall_p2b}
Xstr   copy  d_str   vss  delay_line  td={rise_strobe}
Xstf   copy  d_stf   vss  delay_line  td={fall_strobe}

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* p1, p1d and p2b follow clk and p1b, p1db and p2 are its complement. Each
* delay is counted from the clk edge that moves it (rise_p2 from the falling
* clk edge). The min or max of the two lines keeps each edge on its own line
* whichever delay is the longer.
Bp1    p1    vss v = (rise_p1 > fall_p1)
+                  ? min(v(d_p1r), v(d_p1f)) : max(v(d_p1r), v(d_p1f))
Bp1b   p1b   vss v = v(vdd) - ((fall_p1b > rise_p1b)
+                  ? min(v(d_p1bf), v(d_p1br)) : max(v(d_p1bf), v(d_p1br)))
Bp1d   p1d   vss v = (stuck_p1d > 0.5) ? 0 : ((rise_p1d > fall_p1d)
+                  ? min(v(d_p1dr), v(d_p1df)) : max(v(d_p1dr), v(d_p1df)))
Bp1db  p1db  vss v = v(vdd) - ((fall_p1db > rise_p1db)
+                  ? min(v(d_p1dbf), v(d_p1dbr)) : max(v(d_p1dbf), v(d_p1dbr)))
Bp2    p2    vss v = v(vdd) - ((fall_p2 > rise_p2)
+                  ? min(v(d_p2r), v(d_p2f)) : max(v(d_p2r), v(d_p2f)))
Bp2b   p2b   vss v = (rise_p2b > fall_p2b)
+                  ? min(v(d_p2br), v(d_p2bf)) : max(v(d_p2br), v(d_p2bf))

* strobe from rise_strobe to fall_strobe after the rising clk edge
Bstrobe strobe vss v = (stuck_strobe > 0.5) ? v(vdd)
+                    : min(v(d_str), v(vdd) - v(d_stf))

* -----------------------------------------------------------------------------
* Range latch
* -----------------------------------------------------------------------------
* latch_mode 1 is transparent while p1 is high, 2 while p2 is high and 3
* always. Between NAME_force_from and NAME_force_to each output is held at
* NAME_force_level times vdd instead.
Bgate  gate  vss v = (latch_mode < 1.5) ? v(p1)
+                  : ((latch_mode < 2.5) ? v(p2) : v(vdd))
Slatch rng   held  gate vss latch_switch
Chold  held  vss   1p
Brnga  rnga  vss v = (time > rnga_force_from && time < rnga_force_to)
+                  ? rnga_force_level * v(vdd) : v(held)
Brngab rngab vss v = (time > rngab_force_from && time < rngab_force_to)
+                  ? rngab_force_level * v(vdd) : v(vdd) - v(held)
.model latch_switch sw vt={vdd/2} vh=0.01 ron=1 roff=1e15

* -----------------------------------------------------------------------------
* Supply and halt
* -----------------------------------------------------------------------------
* The supply current moves linearly with clk, so its average over whole
* periods is the mean of the two phase currents.
Bsupply vdd  vss i = clockgen_p2_current
+                  + (clockgen_p1_current - clockgen_p2_current) * v(clk) / v(vdd)

* After halt_time this node has no solution, which stops the run with
* 'timestep too small'.
Bhalt  halt  vss v = (time > halt_time) ? ((v(halt) < 0.5) ? 1 : 0) : 0
.ends cotap_clockgen

* matched ideal line of delay td
.subckt delay_line in out vss td=1n
Tline  in    vss   out  vss  z0=50 td={td}
Rload  out   vss   50
.ends delay_line
