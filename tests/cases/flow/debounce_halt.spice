* ============================================================================
* debounce_halt.spice : stand-in debounce whose run stops at 100 us
* ============================================================================

.subckt cotap_debounce clk rst_n range_a raw touch vddd vss
Rclk   clk     vss 1meg
Rrst   rst_n   vss 1meg
Rrange range_a vss 1meg
Rraw   raw     vss 1meg
Vtouch touch   vss pwl(0 0 {7.5*period+3n} 0 {7.5*period+8n} {vddd} {11.5*period+3n} {vddd} {11.5*period+8n} 0)
* A node that flips at every step after 100 us stops the run with
* 'timestep too small'.
Bhalt  halt    vss v = (time > 100u) ? ((v(halt) < 0.5) ? 1 : 0) : 0
.ends cotap_debounce

.subckt sg13g2_inv_1 Y A VDD VSS
Rin A VSS 1meg
Rout Y VSS 1meg
.ends sg13g2_inv_1
