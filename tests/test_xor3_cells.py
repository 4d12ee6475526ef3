# ---------------------------------------------------------------------------
# test_xor3_cells.py -- gate-matrix generator of ed_hv_xor3_1
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

import pin_tracks
from edris import xor3_cells
from edris.cells import CELLS
from edris.layout import ACTIV, GATPOLY, METAL1, PRBOUNDARY, PSD, um
from edris.template import ED_HV

NAME = "ed_hv_xor3_1"


@pytest.fixture(scope="module")
def canvas():
    return xor3_cells.GENERATORS[NAME]()


def region(canvas, layer) -> db.Region:
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def draw(**changes):
    arguments = dict(name=NAME, columns=xor3_cells.XOR3_COLUMNS, tracks=xor3_cells.XOR3_TRACKS,
                     pins=xor3_cells.XOR3_PINS)
    arguments.update(changes)
    return xor3_cells.gate_matrix(**arguments)


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

def test_size_matches_cell_table(canvas):
    box = canvas.cell.bbox_per_layer(canvas.layer(PRBOUNDARY))
    assert box == db.Box(0, 0, um(ED_HV.width_um(CELLS[NAME].sites)), um(ED_HV.height_um))


def test_fifteen_devices_a_row_at_the_thesis_sizes(canvas):
    gates = (region(canvas, ACTIV) & region(canvas, GATPOLY)).merged()
    edge = um(ED_HV.well_edge_um)
    nmos = [p.bbox() for p in gates.each() if p.bbox().top < edge]
    pmos = [p.bbox() for p in gates.each() if p.bbox().bottom > edge]
    assert sorted(b.height() for b in nmos) == [um(0.30)] * 15
    assert sorted(b.height() for b in pmos) == [um(1.10)] * 15
    assert {b.width() for b in nmos + pmos} == {um(0.45)}

    # every gate poly crosses both rows, so the two rows share their gates
    assert sorted(b.left for b in nmos) == sorted(b.left for b in pmos)


def test_poly_jumpers_cross_no_activ(canvas):
    poly = region(canvas, GATPOLY)
    jumpers = [p for p in poly.each() if p.bbox().width() == um(xor3_cells.JUMPER_WIDTH)]
    assert len(jumpers) == 2
    for jumper in jumpers:
        assert (db.Region(jumper) & region(canvas, ACTIV)).is_empty()


def test_gates_keep_clear_of_psd(canvas):
    gates = region(canvas, ACTIV) & region(canvas, GATPOLY)
    edge = um(ED_HV.well_edge_um)
    nmos = db.Region([p for p in gates.each() if p.bbox().top < edge])
    assert (nmos.sized(um(0.40) - 1) & region(canvas, PSD)).is_empty()

    # pSD ends at the cell top, so the PMOS gates keep pSD.i1 inside it
    pmos = [p.bbox() for p in gates.each() if p.bbox().bottom > edge]
    assert max(b.top for b in pmos) <= um(ED_HV.height_um - 0.40)


def test_every_signal_pin_covers_a_track(canvas):
    pins = CELLS[NAME].signal_pins("INPUT") + CELLS[NAME].signal_pins("OUTPUT")
    for pin, tracks in pin_tracks.covered(canvas, pins).items():
        assert tracks, pin


def test_metal1_pieces_keep_m1_d(canvas):
    pieces = region(canvas, METAL1)
    assert min(p.area() for p in pieces.each()) >= um(1) * um(1) * xor3_cells.M1_AREA


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_too_many_columns_refused():
    columns = xor3_cells.XOR3_COLUMNS
    wider = columns[:-1] + (xor3_cells._gate("C"), columns[-1])
    with pytest.raises(ValueError, match="the columns need"):
        draw(columns=wider)


def test_least_nmos_that_holds_a_contact():
    draw(nmos_w=0.30)
    with pytest.raises(ValueError, match="holds no contact"):
        draw(nmos_w=0.295)


def test_widest_pmos_that_keeps_psd_i1():
    widest = round(xor3_cells.P_TOP - ED_HV.well_edge_um - 0.40, 3)
    xor3_cells._levels(0.30, widest, 1)
    with pytest.raises(ValueError, match="pSD.i1"):
        xor3_cells._levels(0.30, widest + 0.005, 1)


def test_track_count_that_fits_between_the_rows():
    fits = 1
    while True:
        try:
            xor3_cells._levels(0.30, 1.10, fits + 1)
        except ValueError as error:
            assert "do not fit" in str(error)
            break
        fits += 1
    assert fits >= len(xor3_cells.XOR3_TRACKS)


def test_net_without_a_track_refused():
    with pytest.raises(ValueError, match="no track for CN"):
        draw(tracks=xor3_cells.XOR3_TRACKS[:3] + xor3_cells.XOR3_TRACKS[4:])
