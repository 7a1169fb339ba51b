* =============================================================================
* cotap_cosim.spice : COTAP top with the debounce RTL in Icarus
* =============================================================================

.include spice/cotap_core.spice

.subckt cotap_cosim vdd vddd vss vr vth pad clk range_a rst_n raw touch

Xcore     vdd vddd vss vr vth pad clk range_a raw cotap_core
Xdebounce clk rst_n range_a raw touch vddd vss cotap_debounce_rtl

.ends cotap_cosim

* -----------------------------------------------------------------------------
* Debounce RTL behind kit cells
* -----------------------------------------------------------------------------
* The input and output cells are those that the stock flow put on the pins of
* the routed debounce, so raw, clk and the pins see the same load. The
* bridges read the buffered levels and drive touch through the output buffer.
.subckt cotap_debounce_rtl clk rst_n range_a raw touch vddd vss

Xclk_in   clk_buf   clk     vddd vss sg13g2_buf_4
Xrst_in   rst_buf   rst_n   vddd vss sg13g2_buf_1
Xrange_in range_buf range_a vddd vss sg13g2_buf_1
Xraw_in   raw_buf   raw     vddd vss sg13g2_buf_1

* One threshold and no band between, since Icarus counts 1 to X and X to 0
* as two falling edges of clk.
Ainputs   [clk_buf rst_buf range_buf raw_buf] [clk_d rst_d range_d raw_d] debounce_in
.model debounce_in adc_bridge in_low={0.5*vddd-1u} in_high={0.5*vddd}

* compiled by `make cosim`
Adebounce [clk_d rst_d range_d raw_d] [touch_d] debounce_rtl
.model debounce_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cotap_debounce"]

Aoutput   [touch_d] [touch_q] debounce_out
.model debounce_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
Xtouch_out touch touch_q vddd vss sg13g2_buf_1

.ends cotap_debounce_rtl
