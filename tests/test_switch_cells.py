# ---------------------------------------------------------------------------
# test_switch_cells.py -- header generator on the ed_hv template
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

import pin_tracks
from edris import switch_cells
from edris.cells import CELLS
from edris.layout import ACTIV, GATPOLY, PRBOUNDARY, PSD, um
from edris.template import ED_HV

NAME = "ed_hv_hdrsw_8"


@pytest.fixture(scope="module")
def canvas():
    return switch_cells.GENERATORS[NAME]()


def region(canvas, layer) -> db.Region:
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def test_size_matches_cell_table(canvas):
    box = canvas.cell.bbox_per_layer(canvas.layer(PRBOUNDARY))
    assert box == db.Box(0, 0, um(ED_HV.width_um(CELLS[NAME].sites)), um(ED_HV.height_um))


def test_eight_gates_of_one_um(canvas):
    gates = (region(canvas, ACTIV) & region(canvas, GATPOLY)).merged()
    boxes = [polygon.bbox() for polygon in gates.each()]
    assert len(boxes) == switch_cells.HDRSW_8_FINGERS
    assert {box.width() for box in boxes} == {um(0.45)}
    assert sum(box.height() for box in boxes) == um(8.0)


def test_devices_stay_in_the_pwell_half(canvas):
    box = canvas.cell.bbox_per_layer(canvas.layer(ACTIV))
    assert box.top <= um(ED_HV.well_edge_um - 0.40)
    assert box.left >= um(ED_HV.active_margin_um)
    assert box.right <= um(canvas.width - ED_HV.active_margin_um)


def test_gates_keep_clear_of_the_tie_band(canvas):
    gates = region(canvas, ACTIV) & region(canvas, GATPOLY)
    assert (gates.sized(um(0.40)) & region(canvas, PSD)).is_empty()


def test_every_signal_pin_covers_a_track(canvas):
    for name, tracks in pin_tracks.covered(canvas, ["EN", "VIN", "VVDD"]).items():
        assert tracks, name


def test_too_many_fingers_refused():
    with pytest.raises(ValueError, match="fingers need"):
        switch_cells.header("too_narrow", 14, 8, 1.0)


def test_widest_finger_that_clears_the_vvdd_bar():
    switch_cells.header("widest", 15, 8, 1.10)
    with pytest.raises(ValueError, match="too close to the VVDD bar"):
        switch_cells.header("too_wide", 15, 8, 1.105)
