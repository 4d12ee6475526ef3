# ---------------------------------------------------------------------------
# hv_cells.py -- ed_hv cells drawn with klayout.db
# ---------------------------------------------------------------------------
"""Generators for the ed_hv logic cells that c4m-flexcell does not draw smaller."""

from __future__ import annotations

from edris.cells import CELLS
from edris.layout import (
    ACTIV, CONT_ACTIV_ENC, CONT_GATE_SPACE, CONT_POLY_ACTIV, CONT_POLY_ENC,
    CONT_SIZE, GATPOLY, HV_GATE_LENGTH, M1_ENDCAP, M1_WIDE_SPACE, METAL1,
    POLY_ENDCAP, Canvas,
)

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------

INV_1_NMOS_W = 1.00
INV_1_PMOS_W = 1.90

# Device rows keep this far from the well edge (pSD.i1 and pSD.j1 on the gate)
GATE_TO_WELL_EDGE = 0.40


def inverter(name: str, sites: int, nmos_w: float, pmos_w: float) -> Canvas:
    """A one-finger inverter: source column left, gate, drain column right."""
    canvas = Canvas(name, sites)
    t = canvas.template
    canvas.frame()

    margin = t.active_margin_um
    edge = t.well_edge_um
    rail_in = t.rail_width_um / 2

    # columns
    source_x = margin + CONT_ACTIV_ENC
    gate_x0 = source_x + CONT_SIZE + CONT_GATE_SPACE
    gate_x1 = gate_x0 + HV_GATE_LENGTH
    drain_x = canvas.width - margin - CONT_ACTIV_ENC - CONT_SIZE
    if drain_x < gate_x1 + CONT_GATE_SPACE:
        raise ValueError(f"{name}: {canvas.width} um leaves no room for the drain contact")
    track_a, track_y = t.m2_tracks(canvas.width)[1:3]

    # device rows on either side of the well edge
    nmos_y1 = edge - GATE_TO_WELL_EDGE
    nmos_y0 = nmos_y1 - nmos_w
    pmos_y0 = edge + GATE_TO_WELL_EDGE
    pmos_y1 = pmos_y0 + pmos_w
    activ_x0, activ_x1 = margin, canvas.width - margin
    canvas.box(ACTIV, activ_x0, nmos_y0, activ_x1, nmos_y1)
    canvas.box(ACTIV, activ_x0, pmos_y0, activ_x1, pmos_y1)

    # gate and its contact between the rows
    canvas.box(GATPOLY, gate_x0, nmos_y0 - POLY_ENDCAP, gate_x1, pmos_y1 + POLY_ENDCAP)
    poly_y0 = edge - CONT_SIZE / 2
    if poly_y0 - nmos_y1 < CONT_POLY_ACTIV or pmos_y0 - (poly_y0 + CONT_SIZE) < CONT_POLY_ACTIV:
        raise ValueError(f"{name}: the gate contact is too close to Activ")
    poly_cx = track_a - CONT_SIZE / 2
    if poly_cx - CONT_POLY_ENC < gate_x0 - 1e-9 or poly_cx + CONT_SIZE + CONT_POLY_ENC > gate_x1 + 1e-9:
        raise ValueError(f"{name}: the gate contact does not fit on the gate")
    canvas.contacts(poly_cx, poly_y0, poly_y0 + CONT_SIZE)

    # source contacts strapped into the rails
    low = canvas.contacts(source_x, nmos_y0 + CONT_ACTIV_ENC, nmos_y1 - CONT_ACTIV_ENC)
    canvas.box(METAL1, source_x, 0, source_x + CONT_SIZE, low[1] + M1_ENDCAP)
    high = canvas.contacts(source_x, pmos_y0 + CONT_ACTIV_ENC, pmos_y1 - CONT_ACTIV_ENC)
    canvas.box(METAL1, source_x, high[0] - M1_ENDCAP, source_x + CONT_SIZE, canvas.height)

    # drain contacts stop short of the VDD rail
    drain_top = canvas.height - rail_in - M1_WIDE_SPACE - M1_ENDCAP
    n_drain = canvas.contacts(drain_x, nmos_y0 + CONT_ACTIV_ENC, nmos_y1 - CONT_ACTIV_ENC)
    p_drain = canvas.contacts(drain_x, pmos_y0 + CONT_ACTIV_ENC, min(drain_top, pmos_y1 - CONT_ACTIV_ENC))
    y_x1 = max(drain_x + CONT_SIZE, track_y + 0.08)
    canvas.pin("Y", drain_x, n_drain[0] - M1_ENDCAP, y_x1, p_drain[1] + M1_ENDCAP)

    # input strap between the source strap and the output
    a_x0 = source_x + CONT_SIZE + M1_WIDE_SPACE + 0.01
    a_x1 = drain_x - M1_WIDE_SPACE - 0.01
    a_y0 = max(rail_in + M1_WIDE_SPACE, nmos_y0 + CONT_ACTIV_ENC)
    a_y1 = min(canvas.height - rail_in - M1_WIDE_SPACE, pmos_y1 - CONT_ACTIV_ENC)
    canvas.pin("A", a_x0, a_y0, a_x1, a_y1)
    return canvas


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

GENERATORS = {
    "ed_hv_inv_1": lambda: inverter("ed_hv_inv_1", CELLS["ed_hv_inv_1"].sites, INV_1_NMOS_W,
                                    INV_1_PMOS_W),
}
