# ----------------------------------------------------------------------
# garbled_template.toml Template that is not valid TOML
# ----------------------------------------------------------------------
[grid
track_pitch_um       = = 0.42
tracks_per_row       = 16
