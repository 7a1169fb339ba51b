* =============================================================================
* comparator_delayed.spice : comparator of known delay and kickback, for tests
* =============================================================================
* Calls touched (dec high) while inp < inn + vos, or the opposite when invert
* is 1, sampled while strobe is high and held while it is low. dec rises
* rise_delay and falls fall_delay after the sampling edge. inn takes four
* current pulses, up then down after kick_t1 and again after kick_t2, that
* move it by kick1_up, kick1_down, kick2_up and kick2_down through the
* bench's 1 kOhm. All are global parameters of the test deck.

.subckt cotap_comparator inp inn strobe dec vdd vss
Bcall  call  vss v = (invert > 0.5) ? ((v(inp) < v(inn) + vos) ? 0 : v(vdd))
+                                   : ((v(inp) < v(inn) + vos) ? v(vdd) : 0)
Shold  call  held  strobe vss hold_switch
Chold  held  vss   1p
Bbuf   step  vss   v = v(held)

* The edge is rounded by 1 ns so that the time step follows it. Its midpoint
* comes ln 2 ns after the sampling edge, which the delay lines take back.
Rround step  round 1k
Cround round vss   1p
Bdrive drive vss   v = v(round)

* delay lines, matched at both ends, so each output is half of drive
Rsr    drive inr   50
Trise  inr   vss   outr vss z0=50 td={rise_delay-0.6931n}
Rlr    outr  vss   50
Rsf    drive inf   50
Tfall  inf   vss   outf vss z0=50 td={fall_delay-0.6931n}
Rlf    outf  vss   50

* The later line decides the edge it delays: dec follows the lower of the
* two lines when rise_delay is the longer, and the higher when it is not.
Bdec   dec   vss   v = (rise_delay > fall_delay) ? 2*min(v(outr), v(outf))
+                                                : 2*max(v(outr), v(outf))

Ikick  vss   inn   PWL(0 0
+      {kick_t1+10n} 0 {kick_t1+11n} {kick1_up/1k}    {kick_t1+20n} {kick1_up/1k}    {kick_t1+21n} 0
+      {kick_t1+25n} 0 {kick_t1+26n} {-kick1_down/1k} {kick_t1+35n} {-kick1_down/1k} {kick_t1+36n} 0
+      {kick_t2+10n} 0 {kick_t2+11n} {kick2_up/1k}    {kick_t2+20n} {kick2_up/1k}    {kick_t2+21n} 0
+      {kick_t2+25n} 0 {kick_t2+26n} {-kick2_down/1k} {kick_t2+35n} {-kick2_down/1k} {kick_t2+36n} 0)

.model hold_switch sw vt=1.65 vh=0.01 ron=1 roff=1e15
.ends cotap_comparator

.subckt cotap_leveldown in out vddd vss
Bout out vss v = (v(in) > 1.65) ? v(vddd) : 0
.ends cotap_leveldown

.subckt sg13g2_inv_1 Y A VDD VSS
Rin A VSS 1e12
Bout Y VSS v = (v(A) > v(VDD)/2) ? 0 : v(VDD)
.ends sg13g2_inv_1
