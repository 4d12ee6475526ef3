# ---------------------------------------------------------------------------
# test_gate_cells.py -- gate generators on the ed_hv template
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

import pin_tracks
from edris import gate_cells
from edris.cells import CELLS
from edris.layout import ACTIV, GATPOLY, PRBOUNDARY, PSD, um
from edris.template import ED_HV

# (NMOS gate widths, PMOS gate widths) in um, one entry a finger
DEVICES = {
    "ed_hv_inv_4":   ([1.0] * 4, [1.9] * 4),
    "ed_hv_buf_2":   ([1.0] * 3, [1.9] * 3),
    "ed_hv_nand2_1": ([1.0] * 4, [0.95] * 4),
    "ed_hv_nor2_1":  ([0.5] * 4, [1.9] * 4),
    "ed_hv_tie":     ([1.0], [1.9]),
}


@pytest.fixture(scope="module", params=sorted(gate_cells.GENERATORS))
def drawn(request):
    return request.param, gate_cells.GENERATORS[request.param]()


def region(canvas, layer) -> db.Region:
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------

def test_size_matches_cell_table(drawn):
    name, canvas = drawn
    box = canvas.cell.bbox_per_layer(canvas.layer(PRBOUNDARY))
    assert box == db.Box(0, 0, um(ED_HV.width_um(CELLS[name].sites)), um(ED_HV.height_um))


def test_gate_widths_per_row(drawn):
    name, canvas = drawn
    gates = (region(canvas, ACTIV) & region(canvas, GATPOLY)).merged()
    edge = um(ED_HV.well_edge_um)
    nmos = sorted(p.bbox().height() for p in gates.each() if p.bbox().top < edge)
    pmos = sorted(p.bbox().height() for p in gates.each() if p.bbox().bottom > edge)
    expected_n, expected_p = DEVICES[name]
    assert nmos == sorted(um(w) for w in expected_n)
    assert pmos == sorted(um(w) for w in expected_p)
    assert {p.bbox().width() for p in gates.each()} == {um(0.45)}


def test_gates_keep_clear_of_psd(drawn):
    _, canvas = drawn
    gates = region(canvas, ACTIV) & region(canvas, GATPOLY)
    edge = um(ED_HV.well_edge_um)
    nmos = db.Region([p for p in gates.each() if p.bbox().top < edge])
    assert (nmos.sized(um(0.40) - 1) & region(canvas, PSD)).is_empty()


def test_every_signal_pin_covers_a_track(drawn):
    name, canvas = drawn
    pins = CELLS[name].signal_pins("INPUT") + CELLS[name].signal_pins("OUTPUT")
    for pin, tracks in pin_tracks.covered(canvas, pins).items():
        assert tracks, pin


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_odd_finger_count_refused():
    with pytest.raises(ValueError, match="even count"):
        gate_cells.inverter("ed_hv_inv_4", 3, 1.0, 1.9)


def test_too_many_columns_refused():
    with pytest.raises(ValueError, match="contact columns need"):
        gate_cells.inverter("ed_hv_inv_4", 6, 1.0, 1.9)


def test_widest_nmos_that_keeps_psd_j1():
    widest = round(gate_cells.N_TOP - gate_cells.N_FLOOR, 3)
    gate_cells.inverter("ed_hv_inv_4", 4, widest, 1.9)
    with pytest.raises(ValueError, match="pSD.j1"):
        gate_cells.inverter("ed_hv_inv_4", 4, widest + 0.005, 1.9)


def test_unknown_stack_gate_refused():
    with pytest.raises(ValueError, match="unknown stack gate"):
        gate_cells.stack_gate("ed_hv_nand2_1", "xor", 1.0, 0.95)


def test_widest_pmos_that_keeps_psd_i1():
    # pSD ends at the cell top, so the PMOS row stops 0.40 um below it
    widest = round(gate_cells.P_CEILING - gate_cells.P_BOTTOM, 3)
    assert widest == pytest.approx(ED_HV.height_um - 0.40 - gate_cells.P_BOTTOM)
    gate_cells.inverter("ed_hv_inv_4", 4, 1.0, widest)
    with pytest.raises(ValueError, match="pSD.i1"):
        gate_cells.inverter("ed_hv_inv_4", 4, 1.0, widest + 0.005)
