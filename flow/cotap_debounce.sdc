# =============================================================================
# cotap_debounce.sdc : timing constraints of the debounce
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# Synthesis takes its period from this line, so keep it literal.
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_transition 5.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Pins in the 1.2 V microcontroller domain
# -----------------------------------------------------------------------------
# Inputs come from registers of the microcontroller (clock to output and
# wiring, 0.5 to 5 ns), except raw, which the comparator and the level-down
# give within 200 ns of the rising clk edge. touch goes to a register of the
# microcontroller with 2 ns of setup and 0.5 ns of hold.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max 5.0   [get_ports {rst_n range_a}]
set_input_delay  -clock clk -min 0.5   [get_ports {rst_n range_a}]
set_input_delay  -clock clk -max 200.0 [get_ports raw]
set_input_delay  -clock clk -min 0.0   [get_ports raw]
set_output_delay -clock clk -max 2.0   [get_ports touch]
set_output_delay -clock clk -min -0.5  [get_ports touch]

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------
# range_a changes at any time and lands on its own synchronizer. rst_n is an
# asynchronous reset, asserted and released at any time, and a release next to
# a clock edge at most delays the count by one decision. Neither gets a hold
# or removal check. Both keep a bound of 100 ns, far inside the half period,
# so that a change reaches every register within one clock phase.
set_max_delay 100.0 -ignore_clock_latency -from [get_ports {rst_n range_a}]
set_false_path -hold -from [get_ports {rst_n range_a}]
