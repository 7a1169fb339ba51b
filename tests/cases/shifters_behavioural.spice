* =============================================================================
* shifters_behavioural.spice : level shifters of known delay, for tests
* =============================================================================
* Each output is its input scaled to the other supply and delayed through
* ideal lines, so out crosses its half supply exactly rise_delay after the
* input's rising half-supply crossing and fall_delay after its falling one.
* rise_delay, fall_delay and out_mode are global parameters of the test deck:
* out_mode 0 follows, 1 holds out at 0, 2 inverts, 3 holds out high from
* 300 ns, after the rising edge and before the falling one. The loads are kit-free
* capacitors under the names of the benches' load cells.

.subckt cotap_levelup in out outb vddd vdd vss
Bcopy  copy  vss v = v(vdd) * v(in) / v(vddd)
Xrise  copy  d_r   vss  delay_line  td={rise_delay}
Xfall  copy  d_f   vss  delay_line  td={fall_delay}
Bshift shift vss v = (rise_delay > fall_delay)
+                  ? min(v(d_r), v(d_f)) : max(v(d_r), v(d_f))
Bout   out   vss v = (out_mode > 2.5) ? ((time > 300n) ? v(vdd) : v(shift))
+                  : ((out_mode > 1.5) ? v(vdd) - v(shift)
+                  : ((out_mode > 0.5) ? 0 : v(shift)))
Boutb  outb  vss v = v(vdd) - v(out)
.ends cotap_levelup

.subckt cotap_leveldown in out vddd vss
Bcopy  copy  vss v = v(vddd) * v(in) / {vdd}
Xrise  copy  d_r   vss  delay_line  td={rise_delay}
Xfall  copy  d_f   vss  delay_line  td={fall_delay}
Bshift shift vss v = (rise_delay > fall_delay)
+                  ? min(v(d_r), v(d_f)) : max(v(d_r), v(d_f))
Bout   out   vss v = (out_mode > 2.5) ? ((time > 300n) ? v(vddd) : v(shift))
+                  : ((out_mode > 1.5) ? v(vddd) - v(shift)
+                  : ((out_mode > 0.5) ? 0 : v(shift)))
.ends cotap_leveldown

* loads of the benches
.subckt clockgen_input clk vdd vss
Cin    clk   vss   50f
.ends clockgen_input

.subckt sg13g2_inv_1 Y A VDD VSS
Cin    A     VSS   3f
.ends sg13g2_inv_1

.subckt sg13g2_buf_1 X A VDD VSS
Cin    A     VSS   3f
.ends sg13g2_buf_1

* matched ideal line of delay td
.subckt delay_line in out vss td=1n
Tline  in    vss   out  vss  z0=50 td={td}
Rload  out   vss   50
.ends delay_line
