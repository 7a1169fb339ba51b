# =============================================================================
# pins.tcl : signal pins on the west edge
# =============================================================================

# All pins share one edge on Metal3 tracks, 12 tracks apart. The macro turns
# the block so that this edge faces its own east edge, where its pins and the
# core's wires meet them.
place_pin -pin_name touch   -layer Metal3 -location {0 10.08} -force_to_die_boundary
place_pin -pin_name rst_n   -layer Metal3 -location {0 15.12} -force_to_die_boundary
place_pin -pin_name raw     -layer Metal3 -location {0 20.16} -force_to_die_boundary
place_pin -pin_name range_a -layer Metal3 -location {0 25.20} -force_to_die_boundary
place_pin -pin_name clk     -layer Metal3 -location {0 30.24} -force_to_die_boundary
