# ----------------------------------------------------------------------
# floorplan.tcl         Die, core and rows of a vorsa_hv block
# ----------------------------------------------------------------------

# The core corner is snapped to whole sites and rows from the die origin,
# so the ring's room is rounded up to them.
set ring_room [expr {$vorsa(ring_clearance) + $vorsa(ring_offset) \
                     + 2 * $vorsa(ring_width) + $vorsa(ring_spacing)}]
set margin_x [expr {ceil($ring_room / $vorsa(site_width) - 1e-9) * $vorsa(site_width)}]
set margin_y [expr {ceil($ring_room / $vorsa(row_height) - 1e-9) * $vorsa(row_height)}]

set core_w [expr {$vorsa(sites) * $vorsa(site_width)}]
set core_h [expr {$vorsa(rows) * $vorsa(row_height)}]
set die_w  [expr {$core_w + 2 * $margin_x}]
set die_h  [expr {$core_h + 2 * $margin_y}]

initialize_floorplan -site $vorsa(site) \
    -die_area  [list 0 0 $die_w $die_h] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]
