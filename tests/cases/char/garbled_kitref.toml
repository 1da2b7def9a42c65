# ----------------------------------------------------------------------
# garbled_kitref.toml   Kit-cell configuration that is not TOML
# ----------------------------------------------------------------------
[[corner]
name    = "typ"
process = = "tt"
