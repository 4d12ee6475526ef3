# ---------------------------------------------------------------------------
# gate_cells.py -- ed_hv gates drawn on contacted columns
# ---------------------------------------------------------------------------
"""Fingered inverters, the buffer, the two-input stack gates and the tie.

Every cell here is a row of contact columns at the contacted gate pitch,
with the NMOS row below the well edge and the PMOS row above it. The band
between the rows carries the gate bars, the input contacts and the Metal1
that joins the two rows.
"""

from __future__ import annotations

from dataclasses import dataclass

from edris.cells import CELLS
from edris.hv_cells import GATE_TO_WELL_EDGE, INV_1_NMOS_W, INV_1_PMOS_W
from edris.layout import (
    ACTIV, CONT_ACTIV_ENC, CONT_GATE_SPACE, CONT_POLY_ACTIV, CONT_POLY_ENC, CONT_SIZE,
    GATPOLY, HV_GATE_LENGTH, M1_ENDCAP, M1_WIDE_SPACE, METAL1, POLY_ENDCAP, Canvas,
)
from edris.template import ED_HV, PSD_GATE_UM

# ---------------------------------------------------------------------------
# Rules and row positions
# ---------------------------------------------------------------------------

GATE_PITCH     = CONT_SIZE + 2 * CONT_GATE_SPACE + HV_GATE_LENGTH
M1_SPACE       = 0.18    # M1.b
POLY_ACTIV     = 0.07    # Gat.d
VIA_HALF       = 0.105   # half of Via1 (V1.a) with its Metal1 side enclosure (V1.c)
CONTACT_PITCH  = CONT_SIZE + 0.18

N_TOP          = round(ED_HV.well_edge_um - GATE_TO_WELL_EDGE, 3)
P_BOTTOM       = round(ED_HV.well_edge_um + GATE_TO_WELL_EDGE, 3)

# lowest NMOS gate edge: pSD.j1 from the tie band's pSD
N_FLOOR        = round(ED_HV.tie_band_um + PSD_GATE_UM, 3)

# highest PMOS edge: pSD.i1 from the pSD's edge at the cell top, which
# lies further in than Act.b from the flipped row above
P_CEILING      = round(ED_HV.height_um - PSD_GATE_UM, 3)

# drain contacts stop short of the VDD rail
DRAIN_TOP      = round(ED_HV.height_um - ED_HV.rail_width_um / 2 - M1_WIDE_SPACE - M1_ENDCAP, 3)

# input pin in the band, tall enough for a Via1 with its end caps
BAND_PIN       = (2.52, 2.84)
BAND_CONTACT   = 2.60


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

@dataclass
class Grid:
    canvas:  Canvas
    columns: list           # left edge of each contact column
    gates:   list           # left edge of each gate
    nmos:    tuple          # (bottom, top) of the NMOS row
    pmos:    tuple

    def gate(self, k: int, y0: float, y1: float) -> None:
        self.canvas.box(GATPOLY, self.gates[k], y0, self.gates[k] + HV_GATE_LENGTH, y1)

    def full_gate(self, k: int) -> None:
        self.gate(k, self.nmos[0] - POLY_ENDCAP, self.pmos[1] + POLY_ENDCAP)

    def right(self, k: int) -> float:
        return round(self.columns[k] + CONT_SIZE, 3)


def _grid(name: str, count: int, nmos_w: float, pmos_w: float) -> Grid:
    """A framed cell with count contact columns, centred, and both device rows."""
    canvas = Canvas(name, CELLS[name].sites)
    t = canvas.template
    canvas.frame()

    used = count * CONT_SIZE + (count - 1) * (GATE_PITCH - CONT_SIZE) \
        + 2 * (CONT_ACTIV_ENC + t.active_margin_um)
    if used > canvas.width + 1e-9:
        raise ValueError(f"{name}: {count} contact columns need {used:.3f} um, the cell is "
                         f"{canvas.width} um")
    if N_TOP - nmos_w < N_FLOOR - 1e-9:
        raise ValueError(f"{name}: a {nmos_w} um NMOS reaches past pSD.j1 from the tie band")
    if P_BOTTOM + pmos_w > P_CEILING + 1e-9:
        raise ValueError(f"{name}: a {pmos_w} um PMOS reaches past pSD.i1 from the cell top")

    offset = round((canvas.width - used) / 2 / 0.005) * 0.005
    first = offset + t.active_margin_um + CONT_ACTIV_ENC
    columns = [round(first + k * GATE_PITCH, 3) for k in range(count)]
    gates = [round(x + CONT_SIZE + CONT_GATE_SPACE, 3) for x in columns[:-1]]
    nmos = (round(N_TOP - nmos_w, 3), N_TOP)
    pmos = (P_BOTTOM, round(P_BOTTOM + pmos_w, 3))

    x0 = columns[0] - CONT_ACTIV_ENC
    x1 = columns[-1] + CONT_SIZE + CONT_ACTIV_ENC
    canvas.box(ACTIV, x0, nmos[0], x1, nmos[1])
    canvas.box(ACTIV, x0, pmos[0], x1, pmos[1])
    return Grid(canvas, columns, gates, nmos, pmos)


def _to_vss(grid: Grid, k: int, top: float | None = None) -> None:
    """NMOS contacts of column k strapped down into the VSS rail."""
    y_high = grid.nmos[1] - CONT_ACTIV_ENC if top is None else top
    x = grid.columns[k]
    _, high = grid.canvas.contacts(x, grid.nmos[0] + CONT_ACTIV_ENC, y_high)
    grid.canvas.box(METAL1, x, 0, x + CONT_SIZE, high + M1_ENDCAP)


def _to_vdd(grid: Grid, k: int, bottom: float | None = None) -> None:
    """PMOS contacts of column k strapped up into the VDD rail."""
    y_low = grid.pmos[0] + CONT_ACTIV_ENC if bottom is None else bottom
    x = grid.columns[k]
    low, _ = grid.canvas.contacts(x, y_low, grid.pmos[1] - CONT_ACTIV_ENC)
    grid.canvas.box(METAL1, x, low - M1_ENDCAP, x + CONT_SIZE, grid.canvas.height)


def _nmos_drain(grid: Grid, k: int, bottom: float | None = None) -> tuple:
    y_low = grid.nmos[0] + CONT_ACTIV_ENC if bottom is None else bottom
    return grid.canvas.contacts(grid.columns[k], y_low, grid.nmos[1] - CONT_ACTIV_ENC)


def _pmos_drain(grid: Grid, k: int) -> tuple:
    return grid.canvas.contacts(grid.columns[k], grid.pmos[0] + CONT_ACTIV_ENC,
                                min(DRAIN_TOP, grid.pmos[1] - CONT_ACTIV_ENC))


def _track_side(grid: Grid, k: int) -> tuple:
    """Column k's Metal1, widened over the nearest Metal2 track for a Via1."""
    x0, x1 = grid.columns[k], grid.right(k)
    tracks = grid.canvas.template.m2_tracks(grid.canvas.width)
    track = min(tracks, key=lambda x: abs(x - (x0 + x1) / 2))
    return round(min(x0, track - VIA_HALF), 3), round(max(x1, track + VIA_HALF), 3)


def _band_bar(grid: Grid, first: int, last: int, y0: float) -> None:
    """Poly bar joining gates first..last in the band, contact at y0."""
    bar_y0, bar_y1 = y0 - CONT_POLY_ENC, y0 + CONT_SIZE + CONT_POLY_ENC
    if bar_y0 - grid.nmos[1] < POLY_ACTIV - 1e-9 or grid.pmos[0] - bar_y1 < POLY_ACTIV - 1e-9:
        raise ValueError(f"{grid.canvas.name}: the gate bar comes within Gat.d of Activ")
    if y0 - grid.nmos[1] < CONT_POLY_ACTIV - 1e-9 or \
            grid.pmos[0] - (y0 + CONT_SIZE) < CONT_POLY_ACTIV - 1e-9:
        raise ValueError(f"{grid.canvas.name}: the gate contact is too close to Activ")
    grid.canvas.box(GATPOLY, grid.gates[first], bar_y0, grid.gates[last] + HV_GATE_LENGTH,
                    bar_y1)


# ---------------------------------------------------------------------------
# Fingered inverter
# ---------------------------------------------------------------------------

def inverter(name: str, fingers: int, nmos_w: float, pmos_w: float) -> Grid:
    """Even columns are sources, odd columns the output.

    The outputs join in a strap below the gate bar; the input pin sits in
    the band between the first two output columns, so the inner source
    columns keep their upper NMOS contact clear of that strap.
    """
    if fingers < 4 or fingers % 2:
        raise ValueError(f"{name}: the fingered inverter needs an even count of at least 4")
    grid = _grid(name, fingers + 1, nmos_w, pmos_w)
    canvas = grid.canvas
    pin_y0, pin_y1 = BAND_PIN
    strap_y1 = round(pin_y0 - M1_SPACE, 3)
    strap_y0 = round(strap_y1 - CONT_SIZE, 3)

    for k in range(fingers):
        grid.full_gate(k)
    _band_bar(grid, 0, fingers - 1, BAND_CONTACT)

    outputs = []
    for k in range(fingers + 1):
        if k % 2 == 0:
            inner = 0 < k < fingers
            _to_vss(grid, k, strap_y0 - M1_SPACE - M1_ENDCAP if inner else None)
            _to_vdd(grid, k)
            continue
        low, _ = _nmos_drain(grid, k)
        _, high = _pmos_drain(grid, k)
        x0, x1 = _track_side(grid, k)
        outputs.append((x0, x1))
        canvas.box(METAL1, x0, low - M1_ENDCAP, x1, high + M1_ENDCAP)

    canvas.pin("Y", outputs[0][0], strap_y0, outputs[-1][1], strap_y1)

    a_x0 = round(outputs[0][1] + M1_SPACE, 3)
    a_x1 = round(outputs[1][0] - M1_SPACE, 3)
    canvas.contact_row(a_x0 + 0.05, a_x1 - 0.05, BAND_CONTACT)
    canvas.pin("A", a_x0, pin_y0, a_x1, pin_y1)
    return grid


# ---------------------------------------------------------------------------
# Buffer
# ---------------------------------------------------------------------------

# the input stage's drain column starts high enough to clear the input pad
BUF_DRAIN_BOTTOM = 1.50
BUF_INPUT_PAD    = (0.95, 1.27)


def buffer(name: str, nmos_w: float, pmos_w: float) -> Grid:
    """An inverter stage, then a two-finger stage: n1 | A | S | n1 | X | n1 | S.

    The input contact sits on the first gate below the NMOS row. The first
    stage's drain column joins the second stage's gate bar in the band.
    """
    grid = _grid(name, 4, nmos_w, pmos_w)
    canvas = grid.canvas

    # input gate, with a pad below the NMOS row
    contact_y1 = round(grid.nmos[0] - CONT_POLY_ACTIV, 3)
    contact_y0 = round(contact_y1 - CONT_SIZE, 3)
    centre = grid.gates[0] + HV_GATE_LENGTH / 2
    contact_x0 = round(centre - CONT_SIZE / 2, 3)
    grid.gate(0, contact_y0 - CONT_POLY_ENC, grid.pmos[1] + POLY_ENDCAP)
    canvas.contacts(contact_x0, contact_y0, contact_y1, count=1)

    # second stage: two gates joined in the band, contacted between them
    grid.full_gate(1)
    grid.full_gate(2)
    bar_contact = round(grid.nmos[1] + CONT_POLY_ACTIV + 0.05, 3)
    _band_bar(grid, 1, 2, bar_contact)
    n1_contact_x0 = round(grid.gates[1] + HV_GATE_LENGTH / 2 - CONT_SIZE / 2, 3)
    canvas.contacts(n1_contact_x0, bar_contact, bar_contact + CONT_SIZE, count=1)

    # supplies
    for k in (1, 3):
        _to_vss(grid, k)
        _to_vdd(grid, k)

    # first stage's drains to the second stage's gates
    low, _ = _nmos_drain(grid, 0, BUF_DRAIN_BOTTOM)
    _, high = _pmos_drain(grid, 0)
    x0 = grid.columns[0]
    canvas.box(METAL1, x0, low - M1_ENDCAP, x0 + CONT_SIZE, high + M1_ENDCAP)
    canvas.box(METAL1, x0, bar_contact - M1_ENDCAP,
               n1_contact_x0 + CONT_SIZE + M1_ENDCAP, bar_contact + CONT_SIZE + M1_ENDCAP)

    # output column
    low, _ = _nmos_drain(grid, 2)
    _, high = _pmos_drain(grid, 2)
    x_x0, x_x1 = _track_side(grid, 2)
    canvas.pin("X", x_x0, low - M1_ENDCAP, x_x1, high + M1_ENDCAP)

    # input pad over the nearest track left of the first gate's centre
    pad_y0, pad_y1 = BUF_INPUT_PAD
    track = max(x for x in canvas.template.m2_tracks(canvas.width) if x <= centre)
    a_x0 = round(min(track - VIA_HALF, contact_x0), 3)
    a_x1 = round(contact_x0 + CONT_SIZE + M1_ENDCAP, 3)
    canvas.pin("A", a_x0, pad_y0, a_x1, pad_y1)
    return grid


# ---------------------------------------------------------------------------
# Two-input stack gates
# ---------------------------------------------------------------------------

# Gates, left to right: A, B, B, A. B's two gates join in a bar in the
# band; A's two gates join below the NMOS row. The stacked row has no
# contact on its two inner nodes, and the parallel row's outputs (columns
# 1 and 3) join the stacked row's output (column 2) through the band.

STACK_OUTPUT_STRAP = 0.16

# the nor's output strap starts this far below the NMOS row's top, which
# keeps M1.b from the single contact of the VSS column between its outputs
NOR_STRAP_DROP     = 0.04


def stack_gate(name: str, kind: str, nmos_w: float, pmos_w: float) -> Grid:
    """nand2 (NMOS in series) or nor2 (PMOS in series), two fingers each."""
    if kind not in ("nand", "nor"):
        raise ValueError(f"{name}: unknown stack gate '{kind}'")
    grid = _grid(name, 5, nmos_w, pmos_w)
    canvas = grid.canvas
    pin_y0, pin_y1 = BAND_PIN

    # B's gates, end cap to end cap; A's are drawn with their joint
    for k in (1, 2):
        grid.full_gate(k)

    if kind == "nand":
        a_pin = _nand_input_a(grid)
    else:
        a_pin = _nor_input_a(grid)

    # output: the stacked row's middle column, a strap over the parallel
    # row's outputs, and those two columns
    if kind == "nand":
        # parallel PMOS outputs at 1 and 3 join in a strap at the band's top
        strap_y0 = round(pin_y1 + M1_SPACE, 3)
        strap_y1 = round(strap_y0 + STACK_OUTPUT_STRAP, 3)
        low, _ = _nmos_drain(grid, 2, NAND_DRAIN_BOTTOM)
        canvas.box(METAL1, grid.columns[2], low - M1_ENDCAP, grid.right(2), strap_y1)
        for k in (1, 3):
            _, high = _pmos_drain(grid, k)
            x0, x1 = _track_side(grid, k)
            canvas.box(METAL1, x0, strap_y0, x1, high + M1_ENDCAP)
        for k in (0, 4):
            _to_vss(grid, k)
        for k in (0, 2, 4):
            _to_vdd(grid, k, strap_y1 + M1_SPACE + M1_ENDCAP if k == 2 else None)
        b_y0, b_y1 = pin_y0, pin_y1
    else:
        # parallel NMOS outputs at 1 and 3 join in a strap at the band's bottom
        strap_y0 = round(grid.nmos[1] - NOR_STRAP_DROP, 3)
        strap_y1 = round(strap_y0 + STACK_OUTPUT_STRAP, 3)
        _, high = _pmos_drain(grid, 2)
        canvas.box(METAL1, grid.columns[2], strap_y0, grid.right(2), high + M1_ENDCAP)
        for k in (1, 3):
            low, _ = _nmos_drain(grid, k)
            x0, x1 = _track_side(grid, k)
            canvas.box(METAL1, x0, low - M1_ENDCAP, x1, strap_y1)
        for k in (0, 2, 4):
            _to_vss(grid, k)
        for k in (0, 4):
            _to_vdd(grid, k)
        b_y0 = round(strap_y1 + M1_SPACE, 3)
        b_y1 = round(b_y0 + (pin_y1 - pin_y0), 3)

    x0, x1 = grid.columns[1], grid.right(3)
    canvas.pin("Y", x0, strap_y0, x1, strap_y1)

    # B: inner gates joined in the band, contact left of the output column
    b_contact = round((b_y0 + b_y1 - CONT_SIZE) / 2, 3)
    _band_bar(grid, 1, 2, b_contact)
    b_x1 = round(grid.columns[2] - M1_SPACE, 3)
    b_x0 = round(grid.right(0) + M1_SPACE, 3)
    contact_x0 = round(grid.gates[1] + HV_GATE_LENGTH / 2 - CONT_SIZE / 2, 3)
    canvas.contacts(contact_x0, b_contact, b_contact + CONT_SIZE, count=1)
    canvas.pin("B", b_x0, b_y0, b_x1, b_y1)
    canvas.pin("A", *a_pin)
    return grid


# the nand's output column starts high enough to clear the A strap
NAND_DRAIN_BOTTOM = 1.50
NAND_INPUT_STRAP  = (0.95, 1.27)


def _nand_input_a(grid: Grid) -> tuple:
    """A's outer gates, each with a pad below the NMOS row, joined in Metal1."""
    canvas = grid.canvas
    contact_y1 = round(grid.nmos[0] - CONT_POLY_ACTIV, 3)
    contact_y0 = round(contact_y1 - CONT_SIZE, 3)
    for k in (0, 3):
        grid.gate(k, contact_y0 - CONT_POLY_ENC, grid.pmos[1] + POLY_ENDCAP)
        x = round(grid.gates[k] + HV_GATE_LENGTH / 2 - CONT_SIZE / 2, 3)
        canvas.contacts(x, contact_y0, contact_y1, count=1)
    y0, y1 = NAND_INPUT_STRAP
    x0 = round(grid.gates[0] + HV_GATE_LENGTH / 2 - CONT_SIZE / 2 - M1_ENDCAP, 3)
    x1 = round(grid.gates[3] + HV_GATE_LENGTH / 2 + CONT_SIZE / 2 + M1_ENDCAP, 3)
    return x0, y0, x1, y1


# A's poly bar below the nor's short NMOS row, contacted between the
# supply columns 2 and 4
NOR_BAR_HEIGHT = CONT_SIZE + 2 * CONT_POLY_ENC


def _nor_input_a(grid: Grid) -> tuple:
    canvas = grid.canvas
    bar_y1 = round(grid.nmos[0] - POLY_ENDCAP - 0.18, 3)   # Gat.b from B's end caps
    bar_y0 = round(bar_y1 - NOR_BAR_HEIGHT, 3)
    for k in (0, 3):
        grid.gate(k, bar_y0, grid.pmos[1] + POLY_ENDCAP)
    canvas.box(GATPOLY, grid.gates[0], bar_y0, grid.gates[3] + HV_GATE_LENGTH, bar_y1)
    contact_y0 = round(bar_y0 + CONT_POLY_ENC, 3)
    x0 = round(grid.right(2) + M1_SPACE, 3)
    x1 = round(grid.columns[4] - M1_SPACE, 3)
    canvas.contact_row(x0 + 0.05, x1 - 0.05, contact_y0)
    pin_y0 = round(contact_y0 - M1_ENDCAP - 0.015, 3)
    return x0, pin_y0, x1, round(pin_y0 + BAND_PIN[1] - BAND_PIN[0], 3)


# ---------------------------------------------------------------------------
# Tie
# ---------------------------------------------------------------------------

# L_HI's column reaches down to the NMOS gate's pad low in the band, and
# L_LO's up to the PMOS gate's pad high in it; the two gate polys are cut
# apart in the band.
TIE_HI_PAD = 2.47
TIE_LO_PAD = 2.83
TIE_PIN_H  = 0.29

# each pad reaches this far over its gate, so that the joint keeps Gat.a
# and the two pads keep Gat.b apart
TIE_PAD_OVERLAP = 0.13


def tie(name: str, nmos_w: float, pmos_w: float) -> Grid:
    """L_HI from a PMOS gated by L_LO, L_LO from an NMOS gated by L_HI."""
    grid = _grid(name, 2, nmos_w, pmos_w)
    canvas = grid.canvas
    left, right = grid.columns
    g0 = grid.gates[0]
    g1 = g0 + HV_GATE_LENGTH

    # NMOS gate (L_HI) with its pad over the left column
    hi_y0 = TIE_HI_PAD
    pad_y0, pad_y1 = hi_y0 - CONT_POLY_ENC, hi_y0 + CONT_SIZE + CONT_POLY_ENC
    grid.gate(0, grid.nmos[0] - POLY_ENDCAP, grid.nmos[1] + POLY_ENDCAP)
    canvas.box(GATPOLY, left - CONT_POLY_ENC, pad_y0, g0 + TIE_PAD_OVERLAP, pad_y1)
    canvas.contacts(left, hi_y0, hi_y0 + CONT_SIZE, count=1)

    # PMOS gate (L_LO) with its pad over the right column
    lo_y0 = TIE_LO_PAD
    grid.gate(0, grid.pmos[0] - POLY_ENDCAP, grid.pmos[1] + POLY_ENDCAP)
    canvas.box(GATPOLY, g1 - TIE_PAD_OVERLAP, lo_y0 - CONT_POLY_ENC,
               right + CONT_SIZE + CONT_POLY_ENC, lo_y0 + CONT_SIZE + CONT_POLY_ENC)
    canvas.contacts(right, lo_y0, lo_y0 + CONT_SIZE, count=1)

    # L_HI: PMOS drain on the left, down to the NMOS gate pad
    hi_top = _pmos_drain(grid, 0)[1] + M1_ENDCAP
    hi_bottom = hi_y0 - M1_ENDCAP
    vss_top = hi_bottom - M1_SPACE - M1_ENDCAP
    _to_vss(grid, 0, vss_top)
    track = canvas.template.m2_tracks(canvas.width)[1]
    canvas.box(METAL1, left, hi_bottom, left + CONT_SIZE, hi_top)
    canvas.pin("L_HI", left, hi_bottom, round(track + VIA_HALF, 3), hi_bottom + TIE_PIN_H)

    # L_LO: NMOS drain on the right, up to the PMOS gate pad
    lo_bottom = _nmos_drain(grid, 1)[0] - M1_ENDCAP
    lo_top = lo_y0 + CONT_SIZE + M1_ENDCAP
    lo_pin_y0 = round(hi_bottom + TIE_PIN_H + M1_SPACE, 3)
    lo_pin_y1 = round(max(lo_top, lo_pin_y0 + TIE_PIN_H), 3)
    canvas.box(METAL1, right, lo_bottom, right + CONT_SIZE, lo_top)
    canvas.pin("L_LO", round(track - VIA_HALF, 3), lo_pin_y0, right + CONT_SIZE, lo_pin_y1)
    _to_vdd(grid, 1, lo_pin_y1 + M1_SPACE + M1_ENDCAP)
    return grid


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

GENERATORS = {
    "ed_hv_inv_4":   lambda: inverter("ed_hv_inv_4", 4, INV_1_NMOS_W, INV_1_PMOS_W).canvas,
    "ed_hv_buf_2":   lambda: buffer("ed_hv_buf_2", INV_1_NMOS_W, INV_1_PMOS_W).canvas,
    "ed_hv_nand2_1": lambda: stack_gate("ed_hv_nand2_1", "nand", INV_1_NMOS_W,
                                        INV_1_PMOS_W / 2).canvas,
    "ed_hv_nor2_1":  lambda: stack_gate("ed_hv_nor2_1", "nor", INV_1_NMOS_W / 2,
                                        INV_1_PMOS_W).canvas,
    "ed_hv_tie":     lambda: tie("ed_hv_tie", INV_1_NMOS_W, INV_1_PMOS_W).canvas,
}
