* =============================================================================
* cells.spice : stand-ins for the kit's buffers, for tests
* =============================================================================
* Each buffer switches at half its supply, with a 1 ns RC on its output.

.subckt sg13g2_buf_1 X A VDD VSS
Bsw  sw VSS v = v(A, VSS) > 0.5*v(VDD, VSS) ? v(VDD, VSS) : 0
Rout sw X 1k
Cout X VSS 1p
.ends sg13g2_buf_1

.subckt sg13g2_buf_4 X A VDD VSS
Bsw  sw VSS v = v(A, VSS) > 0.5*v(VDD, VSS) ? v(VDD, VSS) : 0
Rout sw X 1k
Cout X VSS 1p
.ends sg13g2_buf_4
