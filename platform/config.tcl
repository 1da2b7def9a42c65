# ----------------------------------------------------------------------
# config.tcl            Grid and pin settings of the vorsa_hv platform
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Routing layers, all with tracks on the cell grid
# ----------------------------------------------------------------------
set vorsa(track_layers)   {Metal1 Metal2 Metal3 Metal4 Metal5}

# ----------------------------------------------------------------------
# Core ring, Metal4 and Metal5
# ----------------------------------------------------------------------
set vorsa(ring_layers)    {Metal4 Metal5}
set vorsa(ring_width)     1.00
set vorsa(ring_spacing)   0.50
set vorsa(ring_offset)    0.50
set vorsa(pin_layer)      Metal5

# ----------------------------------------------------------------------
# Stripes joining the Metal1 rails to the ring
# ----------------------------------------------------------------------
set vorsa(stripe_layer)   Metal4
set vorsa(stripe_width)   1.00
set vorsa(stripe_pitch)   19.20
set vorsa(stripe_offset)  2.40

# ----------------------------------------------------------------------
# Signal pins on the die edge
# ----------------------------------------------------------------------
set vorsa(pins_horizontal) Metal3
set vorsa(pins_vertical)   Metal2

# Pins on the die edge must clear the via stacks where the rails meet the
# ring. At 0.5 um the router spent 20 iterations on Metal3 spacing there.
set vorsa(ring_clearance) 1.50
