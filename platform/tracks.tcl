# ----------------------------------------------------------------------
# tracks.tcl            Routing tracks on the vorsa_hv cell grid
# ----------------------------------------------------------------------

# Vertical tracks on site centres and horizontal tracks between the rails,
# on every routing layer, so that Via1 lands on the cells' pin tracks.
set x_offset [expr {$vorsa(site_width) / 2.0}]
set y_offset [expr {$vorsa(track_pitch) / 2.0}]
foreach layer $vorsa(track_layers) {
    make_tracks $layer -x_offset $x_offset -x_pitch $vorsa(site_width) \
                       -y_offset $y_offset -y_pitch $vorsa(track_pitch)
}
