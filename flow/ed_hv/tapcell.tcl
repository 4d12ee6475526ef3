# ---------------------------------------------------------------------------
# tapcell.tcl -- well taps of the ed_hv rows
# ---------------------------------------------------------------------------

# tapcell spaces a row's taps twice the distance apart and shifts every other
# row by the distance, so 10 um gives the 20 um tap pitch with rows staggered
# by 10 um; no row end is then more than 20 um from a tap
tapcell -tapcell_master ed_hv_tap -distance 10
