# ---------------------------------------------------------------------------
# make_tracks.tcl -- routing tracks of the ed_hv rows
# ---------------------------------------------------------------------------

# Metal1 tracks at the 0.42 um template grid, so the rails lie on tracks
make_tracks Metal1 -x_offset 0.00 -x_pitch 0.42 -y_offset 0.00 -y_pitch 0.42

# signal layers on the cells' Metal2 grid
foreach layer {Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.25 -x_pitch 0.50 -y_offset 0.25 -y_pitch 0.50
}
