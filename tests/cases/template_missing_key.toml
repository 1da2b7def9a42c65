# ----------------------------------------------------------------------
# template_missing_key.toml  Template without rails.width_um
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Grid and site
# ----------------------------------------------------------------------
[grid]
track_pitch_um       = 0.42
site_width_um        = 0.48
tracks_per_row       = 16
manufacturing_um     = 0.005

[site]
name                 = "vorsa_hv"
symmetry             = "Y"

# ----------------------------------------------------------------------
# Rails and pins
# ----------------------------------------------------------------------
[rails]
layer                = "Metal1"

# Signal pins cover a Metal2 track. Metal2 tracks and tie contacts
# both sit on site centres.
[pins]
layer                = "Metal1"
track_layer          = "Metal2"

# ----------------------------------------------------------------------
# Wells, implants and markers
# ----------------------------------------------------------------------
[nwell]
bottom_um            = 3.36
top_overhang_um      = 0.39
side_overhang_um     = 0.30

# pSD covers the substrate tie and a band over the P+ Activ in NWell,
# both over the full cell width, so abutted cells merge into stripes.
[psd]
side_overhang_um     = 0.10
tie_enclosure_um     = 0.18
pmos_bottom_um       = 3.27
pmos_top_um          = 6.54

[thickgateox]
side_overhang_um     = 0.30
end_overhang_um      = 0.45

[digibnd]
side_overhang_um     = 0.00
end_overhang_um      = 0.00

# ----------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------
# Every cell ties NWell to its top rail and the substrate to VSS.
[ties]
activ_height_um      = 0.30

# ----------------------------------------------------------------------
# Retention supply
# ----------------------------------------------------------------------
[vddr]
layer                = "Metal3"
track                = 8
width_um             = 0.42

# ----------------------------------------------------------------------
# Vertical bands
# ----------------------------------------------------------------------
# Activ of each device type must lie inside its band, measured from
# the bottom cell edge. The bands follow from the rules in vorsa/tech.py.
[[band]]
name                 = "nmos"
device               = "sg13_hv_nmos"
bottom_um            = 0.73
top_um               = 2.87

[[band]]
name                 = "pmos"
device               = "sg13_hv_pmos"
bottom_um            = 3.67
top_um               = 6.14
