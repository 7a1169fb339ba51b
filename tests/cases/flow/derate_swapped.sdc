create_clock -name clk -period 30517.5781 [get_ports {clk}]
set_timing_derate -early 1.0500
set_timing_derate -late 0.9500
