# ----------------------------------------------------------------------
# pdn.tcl               VDD and VSS grid of a vorsa_hv block
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Supply nets
# ----------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------
# The stripes join every row's rails to the ring. Without them each rail
# extracts as a net of its own and LVS of the block fails.
define_pdn_grid -name core -voltage_domains CORE -pins $vorsa(pin_layer)
add_pdn_ring -grid core -layers $vorsa(ring_layers) \
    -widths $vorsa(ring_width) -spacings $vorsa(ring_spacing) -core_offsets $vorsa(ring_offset)
add_pdn_stripe -grid core -layer $vorsa(rail_layer) -width $vorsa(rail_width) \
    -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer $vorsa(stripe_layer) -width $vorsa(stripe_width) \
    -pitch $vorsa(stripe_pitch) -offset $vorsa(stripe_offset) -extend_to_core_ring
add_pdn_connect -grid core -layers [list $vorsa(rail_layer) $vorsa(stripe_layer)]
add_pdn_connect -grid core -layers $vorsa(ring_layers)
pdngen
