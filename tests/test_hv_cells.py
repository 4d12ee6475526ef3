# ---------------------------------------------------------------------------
# test_hv_cells.py -- klayout.db generators on the ed_hv template
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from edris import hv_cells
from edris.cells import CELLS
from edris.layout import ACTIV, CONT, METAL1, PRBOUNDARY, PSD, um
from edris.template import ED_HV


@pytest.mark.parametrize("name", sorted(hv_cells.GENERATORS))
def test_size_matches_cell_table(name):
    canvas = hv_cells.GENERATORS[name]()
    box = canvas.cell.bbox_per_layer(canvas.layer(PRBOUNDARY))
    assert box == db.Box(0, 0, um(ED_HV.width_um(CELLS[name].sites)), um(ED_HV.height_um))


@pytest.mark.parametrize("name", sorted(hv_cells.GENERATORS))
def test_activ_keeps_the_margin(name):
    canvas = hv_cells.GENERATORS[name]()
    box = canvas.cell.bbox_per_layer(canvas.layer(ACTIV))
    margin = um(ED_HV.active_margin_um)
    assert box.left >= margin
    assert box.right <= um(canvas.width) - margin


def test_inverter_two_sites_refused():
    with pytest.raises(ValueError, match="drain contact"):
        hv_cells.inverter("too_narrow", 2, 1.0, 1.9)


def test_inverter_device_widths():
    canvas = hv_cells.GENERATORS["ed_hv_inv_1"]()
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(ACTIV))).merged()
    heights = sorted(round(polygon.bbox().height() * 0.001, 3) for polygon in region.each())
    assert heights == [hv_cells.INV_1_NMOS_W, hv_cells.INV_1_PMOS_W]


def test_tap_nwell_tie_contacts():
    canvas = hv_cells.GENERATORS["ed_hv_tap"]()
    activ  = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(ACTIV))).merged()
    cont   = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(CONT)))
    metal  = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(METAL1))).merged()

    # the NWell tie is the Activ above the well edge
    edge = um(ED_HV.well_edge_um)
    tie  = db.Region([polygon for polygon in activ.each() if polygon.bbox().bottom >= edge])
    assert tie.count() == 1

    tie_cont = cont & tie
    assert tie_cont.count() == hv_cells.NWELL_TIE_CONTACTS == 2
    assert (tie_cont - metal).is_empty()


def test_tap_psd_hole_is_closed_inside_the_cell():
    canvas = hv_cells.GENERATORS["ed_hv_tap"]()
    psd = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(PSD))).merged()
    top = db.Region(db.Box(0, um(canvas.height - hv_cells.PSD_MIN_WIDTH),
                           um(canvas.width), um(canvas.height)))
    assert (top - psd).is_empty(), "pSD along the top edge is not whole"
    holes = [db.Polygon(list(polygon.each_point_hole(k)))
             for polygon in psd.each() for k in range(polygon.holes())]
    assert len(holes) == 1
    assert holes[0].area() * 1e-6 >= hv_cells.PSD_HOLE_AREA - 1e-9
