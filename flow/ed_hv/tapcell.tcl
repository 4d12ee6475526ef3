# ---------------------------------------------------------------------------
# tapcell.tcl -- well taps and row ends of the ed_hv rows
# ---------------------------------------------------------------------------

# tapcell spaces a row's taps twice the distance apart and shifts every other
# row by the distance, so 10 um gives the 20 um tap pitch with rows staggered
# by 10 um; no row end is then more than 20 um from a tap.
#
# A cell's pSD ends at its side, where the P+ active of some cells lies less
# than the 0.18 um of pSD.c inside, so each row starts and ends with a filler,
# whose pSD carries that of the cell beside it past the row's last active.
tapcell -tapcell_master ed_hv_tap -endcap_master ed_hv_fill -distance 10
