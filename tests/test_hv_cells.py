# ---------------------------------------------------------------------------
# test_hv_cells.py -- klayout.db generators on the ed_hv template
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from edris import hv_cells
from edris.cells import CELLS
from edris.layout import ACTIV, PRBOUNDARY, um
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
