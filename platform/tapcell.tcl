# ----------------------------------------------------------------------
# tapcell.tcl           Taps and end caps of HVTAP
# ----------------------------------------------------------------------
tapcell -distance $vorsa(tap_distance) \
        -tapcell_master $vorsa(tap) \
        -endcap_master $vorsa(tap)
