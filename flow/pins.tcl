# =============================================================================
# pins.tcl : signal pins on the west edge
# =============================================================================

# The block sits beside the analog core, which reaches every pin with a
# straight wire from the west, so all pins share that edge on Metal3 tracks,
# 12 tracks apart.
place_pin -pin_name touch   -layer Metal3 -location {0 10.08} -force_to_die_boundary
place_pin -pin_name rst_n   -layer Metal3 -location {0 15.12} -force_to_die_boundary
place_pin -pin_name raw     -layer Metal3 -location {0 20.16} -force_to_die_boundary
place_pin -pin_name range_a -layer Metal3 -location {0 25.20} -force_to_die_boundary
place_pin -pin_name clk     -layer Metal3 -location {0 30.24} -force_to_die_boundary
