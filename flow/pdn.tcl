# =============================================================================
# pdn.tcl : ring and rails of the small debounce block
# =============================================================================

# -----------------------------------------------------------------------------
# Supply nets
# -----------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
# The ring is the only place where the supplies leave the block, so its Metal3
# sides carry the pins.
define_pdn_grid -name block -voltage_domains CORE -pins Metal3

add_pdn_ring    -grid block -layers {Metal2 Metal3} -widths {1.0} -spacings {0.6} \
                -core_offsets {0.6}
add_pdn_stripe  -grid block -layer Metal1 -width 0.44 -followpins -extend_to_core_ring

add_pdn_connect -grid block -layers {Metal1 Metal2}
add_pdn_connect -grid block -layers {Metal2 Metal3}
