# ---------------------------------------------------------------------------
# test_physical_cells.py -- tap, filler and tap array generators
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from edris import physical_cells
from edris.cells import CELLS
from edris.layout import (
    ACTIV, CONT, GATPOLY, METAL1, NWELL, PRBOUNDARY, PSD, THICKGATEOX, um,
)
from edris.template import ED_HV


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


# ---------------------------------------------------------------------------
# Tap
# ---------------------------------------------------------------------------

def test_tap_activ_keeps_the_margin():
    canvas = physical_cells.GENERATORS["ed_hv_tap"]()
    box = region(canvas, ACTIV).bbox()
    margin = um(ED_HV.active_margin_um)
    assert box.left >= margin
    assert box.right <= um(canvas.width) - margin


def test_tap_nwell_tie_contacts():
    canvas = physical_cells.GENERATORS["ed_hv_tap"]()
    activ  = region(canvas, ACTIV)
    cont   = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(CONT)))
    metal  = region(canvas, METAL1)

    # the NWell tie is the Activ above the well edge
    edge = um(ED_HV.well_edge_um)
    tie  = db.Region([polygon for polygon in activ.each() if polygon.bbox().bottom >= edge])
    assert tie.count() == 1

    tie_cont = cont & tie
    assert tie_cont.count() == physical_cells.NWELL_TIE_CONTACTS == 2
    assert (tie_cont - metal).is_empty()


def test_tap_psd_hole_is_closed_inside_the_cell():
    canvas = physical_cells.GENERATORS["ed_hv_tap"]()
    psd = region(canvas, PSD)
    top = db.Region(db.Box(0, um(canvas.height - physical_cells.PSD_MIN_WIDTH),
                           um(canvas.width), um(canvas.height)))
    assert (top - psd).is_empty(), "pSD along the top edge is not whole"
    holes = [db.Polygon(list(polygon.each_point_hole(k)))
             for polygon in psd.each() for k in range(polygon.holes())]
    assert len(holes) == 1
    assert holes[0].area() * 1e-6 >= physical_cells.PSD_HOLE_AREA - 1e-9


# ---------------------------------------------------------------------------
# Filler
# ---------------------------------------------------------------------------

def test_fill_is_one_site():
    canvas = physical_cells.GENERATORS["ed_hv_fill"]()
    assert CELLS["ed_hv_fill"].sites == 1
    box = canvas.cell.bbox_per_layer(canvas.layer(PRBOUNDARY))
    assert box == db.Box(0, 0, um(ED_HV.site_width_um), um(ED_HV.height_um))


def test_fill_has_no_device():
    canvas = physical_cells.GENERATORS["ed_hv_fill"]()
    for layer in (ACTIV, GATPOLY, CONT):
        assert region(canvas, layer).is_empty()


@pytest.mark.parametrize("layer", [METAL1, NWELL, PSD, THICKGATEOX])
def test_fill_layers_run_across_the_cell(layer):
    canvas = physical_cells.GENERATORS["ed_hv_fill"]()
    width = um(canvas.width)
    for polygon in region(canvas, layer).each():
        box = polygon.bbox()
        assert box.left <= 0 and box.right >= width, f"{layer} stops inside the cell"


# ---------------------------------------------------------------------------
# Tap array
# ---------------------------------------------------------------------------

def tap_ties(canvas):
    """(row, left edge in sites) of every NWell tie in the array."""
    site = um(ED_HV.site_width_um)
    row_height = um(ED_HV.height_um)
    ties = []
    for polygon in region(canvas, ACTIV).each():
        box = polygon.bbox()
        if box.width() == box.height() or box.height() > box.width():
            row = box.bottom // row_height
            ties.append((row, (box.center().x - site) / site))
    return ties


def test_array_size():
    canvas = physical_cells.GENERATORS["ed_hv_tap_array"]()
    cell = CELLS["ed_hv_tap_array"]
    assert not cell.row
    assert (canvas.width, canvas.height) == (ED_HV.width_um(cell.sites), 3 * ED_HV.height_um)


def test_array_is_flat():
    canvas = physical_cells.GENERATORS["ed_hv_tap_array"]()
    assert canvas.cell.child_cells() == 0
    assert [cell.name for cell in canvas.layout.each_cell()] == ["ed_hv_tap_array"]


def test_array_puts_taps_one_site_apart_both_ways():
    canvas = physical_cells.GENERATORS["ed_hv_tap_array"]()
    ties = tap_ties(canvas)
    assert len(ties) == 6
    for lower in (0, 1):
        below = [x for row, x in ties if row == lower]
        above = [x for row, x in ties if row == lower + 1]
        offsets = {b - a for a in below for b in above}
        assert {1, -1} <= offsets, f"rows {lower} and {lower + 1}: offsets {sorted(offsets)}"


def test_array_rows_are_packed():
    canvas = physical_cells.GENERATORS["ed_hv_tap_array"]()
    rails = region(canvas, METAL1)
    width = um(canvas.width)
    for k in range(4):
        y = um(k * ED_HV.height_um)
        probe = db.Region(db.Box(0, y - 10, width, y + 10))
        assert (probe - rails).is_empty(), f"the rail at row edge {k} has a gap"


def test_array_overlapping_taps_refused():
    with pytest.raises(ValueError, match="does not fit"):
        physical_cells.tap_array("nokit_array", 10, 1, (((1, False), (2, False)),))


def test_array_tap_past_the_end_refused():
    with pytest.raises(ValueError, match="does not fit"):
        physical_cells.tap_array("nokit_array", 10, 1, (((9, False),),))


def test_array_row_count_must_match():
    with pytest.raises(ValueError, match="2 rows of taps for 3 rows"):
        physical_cells.tap_array("nokit_array", 10, 3, (((1, False),), ((2, False),)))
