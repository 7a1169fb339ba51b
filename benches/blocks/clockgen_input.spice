* ============================================================================
* clockgen_input.spice : the clock generator's clk input, a load for benches
* ============================================================================
* Every device of spice/cotap_clockgen.spice whose gate is clk, with the nets
* that its drain and source reach there: the input inverter (clkb) and the
* hold-off stack with its MIM (slow). The devices behind clkb and slow are
* left out; their gates add less than the wire of clkb.

.subckt clockgen_input clk vdd vss
Xclkbp     clkb       clk        vdd        vdd  sg13_hv_pmos w=0.6u l=0.4u
Xclkbn     clkb       clk        vss        vss  sg13_hv_nmos w=0.3u l=0.45u
Xholdp     slow       clk        vdd        vdd  sg13_hv_pmos w=0.3u l=0.4u
Xhold1     slow       clk        stack1     vss  sg13_hv_nmos w=0.3u l=10u
Xhold2     stack1     clk        stack2     vss  sg13_hv_nmos w=0.3u l=10u
Xhold3     stack2     clk        stack3     vss  sg13_hv_nmos w=0.3u l=10u
Xhold4     stack3     clk        stack4     vss  sg13_hv_nmos w=0.3u l=10u
Xhold5     stack4     clk        stack5     vss  sg13_hv_nmos w=0.3u l=10u
Xhold6     stack5     clk        vss        vss  sg13_hv_nmos w=0.3u l=10u
Xholdcap   slow       vss        cap_cmim   w=8u l=8u
.ends clockgen_input
