# ---------------------------------------------------------------------------
# xor3_cells.py -- three-input XOR drawn as a gate matrix
# ---------------------------------------------------------------------------
"""ed_hv_xor3_1: input inverters and one complementary stage of four
three-device branches a network.

Every gate poly runs from the NMOS row to the PMOS row, and the signals
join their gates on horizontal Metal1 tracks between the rows. The two
rows hold the same branches on the same gates, so each branch lies between
a supply column and an output column in both rows. The output's NMOS and
PMOS columns join through a strap above the NMOS row, a strap below the
PMOS row and a poly jumper between them, which leaves the tracks free to
cross the cell; an inverter whose output column is not at a cell side
reaches its tracks through a poly jumper in the same way.
"""

from __future__ import annotations

from dataclasses import dataclass

from edris.cells import CELLS
from edris.layout import (
    ACTIV, CONT_ACTIV_ENC, CONT_GATE_SPACE, CONT_POLY_ACTIV, CONT_POLY_ENC, CONT_SIZE,
    GATPOLY, HV_GATE_LENGTH, M1_ENDCAP, METAL1, POLY_ENDCAP, Canvas,
)
from edris.template import ACTIVE_SPACE_UM, ED_HV, PSD_GATE_UM

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

POLY_SPACE     = 0.18    # Gat.b
SERIES_SPACE   = 0.25    # Gat.b1, thick-oxide gates on one Activ
POLY_ACTIV     = 0.07    # Gat.d
M1_SPACE       = 0.18    # M1.b
M1_AREA        = 0.09    # M1.d, um2
VIA_SIDE       = 0.01    # V1.c
VIA_HALF       = 0.095   # half of Via1 (V1.a)

# a contact column that carries a poly jumper keeps Gat.b from its gates
JUMPER_SPACE   = POLY_SPACE + CONT_POLY_ENC
JUMPER_WIDTH   = CONT_SIZE + 2 * CONT_POLY_ENC

# ---------------------------------------------------------------------------
# Devices and rows
# ---------------------------------------------------------------------------

# Section 6.3 of the thesis on Two-Phase Dynamic Ultra-Low Voltage logic
# sizes its XOR3 with the least NMOS and a PMOS strengthened to match it.
# The kit's least thick-oxide width is 0.30 um; a three-device PMOS stack
# of 1.10 um carries the same current as the NMOS stack at typ_3p30V_25C.
NMOS_W         = 0.30
PMOS_W         = 1.10

# lowest NMOS edge: pSD.j1 from the tie band
N_BOTTOM       = round(ED_HV.tie_band_um + PSD_GATE_UM, 3)

# highest PMOS edge: pSD.i1 from the pSD's edge at the cell top, which also
# keeps the gate end caps more than half of Gat.b inside it
P_TOP          = round(ED_HV.height_um - PSD_GATE_UM, 3)


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    """One place along the row: a gate, or a contact column.

    kind is gate, rail, output or drain. A gate carries net; a drain
    carries net and reaches its tracks by a bar (at a cell side) or a
    jumper. jumper on a rail column is the output's link between straps.
    """
    kind:   str
    net:    str = ""
    jumper: bool = False


def _gate(net: str) -> Column:
    return Column("gate", net)


BREAK = Column("break")

# AN, BN and CN are the inverted inputs. Each branch sits between a supply
# column and an output column; the NMOS branches pull X low for 000, 011,
# 101 and 110, and the PMOS branches on the same gates pull it high for
# 111, 100, 010 and 001.
XOR3_COLUMNS = (
    Column("drain", "AN"), _gate("A"), Column("rail"), _gate("B"),
    Column("drain", "BN", jumper=True), BREAK,
    Column("rail"), _gate("AN"), _gate("BN"), _gate("CN"),
    Column("output"), _gate("AN"), _gate("B"), _gate("C"),
    Column("rail", jumper=True), _gate("A"), _gate("BN"), _gate("C"),
    Column("output"), _gate("A"), _gate("B"), _gate("CN"),
    Column("rail"), _gate("C"), Column("drain", "CN"),
)

# Metal1 track of each signal between the rows, lowest first; AN's track
# stops left of where C's starts, so they share one
XOR3_TRACKS = (("A",), ("BN",), ("AN", "C"), ("CN",), ("B",))

# Input pins: the level (between the rows, low or high), the Metal2 track,
# counted from the left, that each one offers a via on, and the side that
# a pad short of M1.d's area grows to
XOR3_PINS = {"A": ("low", 1, "right"), "B": ("high", 2, "right"), "C": ("low", 24, "left")}


def _place(canvas: Canvas, columns: tuple) -> list:
    """Left edge of each column, from the rules between neighbours."""
    x = canvas.template.active_margin_um + CONT_ACTIV_ENC
    edges = []
    previous = None
    for column in columns:
        if column.kind == "break":
            x = round(x + CONT_ACTIV_ENC + ACTIVE_SPACE_UM + CONT_ACTIV_ENC, 3)
            edges.append(None)
            previous = None
            continue
        if previous is not None:
            if previous.kind == "gate" and column.kind == "gate":
                gap = SERIES_SPACE
            elif column.kind == "gate":
                gap = JUMPER_SPACE if previous.jumper else CONT_GATE_SPACE
            else:
                gap = JUMPER_SPACE if column.jumper else CONT_GATE_SPACE
            x = round(x + gap, 3)
        edges.append(x)
        x = round(x + (HV_GATE_LENGTH if column.kind == "gate" else CONT_SIZE), 3)
        previous = column
    right = x + CONT_ACTIV_ENC + canvas.template.active_margin_um
    if right > canvas.width + 1e-9:
        raise ValueError(f"{canvas.name}: the columns need {right:.3f} um, the cell is "
                         f"{canvas.width} um")
    return edges


# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Levels:
    nmos:        tuple      # (bottom, top) of each row
    pmos:        tuple
    n_contact:   float      # bottom of the single NMOS contact
    p_contact:   float      # bottom of the lowest PMOS drain contact
    vdd_contact: float      # bottom of the lowest PMOS supply contact
    low_strap:   tuple      # output strap above the NMOS row
    high_strap:  tuple      # output strap below the PMOS row
    low_pin:     tuple      # pins and jumper pads above the NMOS row
    high_pin:    tuple      # pins and jumper pads below the PMOS row
    tracks:      tuple      # bottom of each signal track


def _levels(nmos_w: float, pmos_w: float, track_count: int) -> Levels:
    nmos = (N_BOTTOM, round(N_BOTTOM + nmos_w, 3))
    pmos = (round(P_TOP - pmos_w, 3), P_TOP)
    if pmos[0] < ED_HV.well_edge_um + PSD_GATE_UM - 1e-9:
        raise ValueError(f"a {pmos_w} um PMOS reaches past pSD.i1 from the well edge")
    if nmos[1] - nmos[0] < CONT_SIZE + 2 * CONT_ACTIV_ENC - 1e-9:
        raise ValueError(f"a {nmos_w} um NMOS holds no contact")

    n_contact = round(nmos[0] + CONT_ACTIV_ENC, 3)
    n_pad_top = n_contact + CONT_SIZE + M1_ENDCAP
    p_contact = round(pmos[0] + CONT_ACTIV_ENC, 3)
    p_pad_bottom = p_contact - M1_ENDCAP

    # above the NMOS row: the output strap, tall enough for a via, and the
    # pins beside it, their contacts on poly keeping Cnt.e from the row
    low_y0 = round(max(n_pad_top + M1_SPACE, nmos[1] + CONT_POLY_ACTIV), 3)
    low_strap = (low_y0, round(low_y0 + 2 * VIA_HALF + 2 * VIA_SIDE, 3))
    low_pin = (round(low_y0 - M1_ENDCAP, 3), round(low_y0 + 2 * VIA_HALF + M1_ENDCAP, 3))

    # below the PMOS row: contacts on poly keep Cnt.e from it
    high_contact = round(pmos[0] - CONT_POLY_ACTIV - CONT_SIZE, 3)
    high_strap = (round(p_pad_bottom - M1_SPACE - CONT_SIZE, 3), round(p_pad_bottom - M1_SPACE, 3))
    high_pin = (round(high_contact + CONT_SIZE + M1_ENDCAP - 2 * VIA_HALF - 2 * M1_ENDCAP, 3),
                round(high_contact + CONT_SIZE + M1_ENDCAP, 3))
    vdd_contact = round(high_pin[1] + M1_SPACE + M1_ENDCAP, 3)

    # signal tracks spread evenly between the two pin levels
    first = round(max(low_pin[1], low_strap[1]) + M1_SPACE, 3)
    last = round(min(high_pin[0], high_strap[0]) - M1_SPACE - CONT_SIZE, 3)
    if track_count > 1:
        step = int((last - first) / (track_count - 1) / 0.005 + 1e-9) * 0.005
        if step < CONT_SIZE + M1_SPACE - 1e-9:
            raise ValueError(f"{track_count} signal tracks do not fit between the rows")
    else:
        step = 0.0
    tracks = tuple(round(first + k * step, 3) for k in range(track_count))
    return Levels(nmos, pmos, n_contact, p_contact, vdd_contact, low_strap, high_strap,
                  low_pin, high_pin, tracks)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def gate_matrix(name: str, columns: tuple, tracks: tuple, pins: dict,
                nmos_w: float = NMOS_W, pmos_w: float = PMOS_W) -> Canvas:
    """A framed cell from its columns, signal tracks and input pins."""
    canvas = Canvas(name, CELLS[name].sites)
    canvas.frame()
    levels = _levels(nmos_w, pmos_w, len(tracks))
    edges = _place(canvas, columns)
    height = {net: levels.tracks[k] for k, nets in enumerate(tracks) for net in nets}
    missing = sorted({c.net for c in columns if c.net} - set(height))
    if missing:
        raise ValueError(f"{name}: no track for {', '.join(missing)}")

    # actives, one stretch a side of each break
    stretch = []
    for column, x in zip(columns + (BREAK,), edges + [None]):
        if column.kind == "break":
            x0 = stretch[0] - CONT_ACTIV_ENC
            x1 = stretch[-1] + CONT_SIZE + CONT_ACTIV_ENC
            canvas.box(ACTIV, x0, levels.nmos[0], x1, levels.nmos[1])
            canvas.box(ACTIV, x0, levels.pmos[0], x1, levels.pmos[1])
            stretch = []
        else:
            stretch.append(x)

    spans = {}              # net -> [left, right] of its track
    outputs = []            # left edges of the output columns

    def reach(net: str, x0: float, x1: float) -> None:
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0), max(high, x1))

    def poly_contact(net: str, centre: float, y0: float) -> None:
        x0 = round(centre - CONT_SIZE / 2, 3)
        canvas.contacts(x0, y0, y0 + CONT_SIZE, count=1)
        reach(net, x0 - M1_ENDCAP, x0 + CONT_SIZE + M1_ENDCAP)

    for column, x in zip(columns, edges):
        if column.kind == "break":
            continue

        # gates
        if column.kind == "gate":
            canvas.box(GATPOLY, x, levels.nmos[0] - POLY_ENDCAP, x + HV_GATE_LENGTH,
                       levels.pmos[1] + POLY_ENDCAP)
            poly_contact(column.net, x + HV_GATE_LENGTH / 2, height[column.net])
            continue

        n_top = levels.n_contact + CONT_SIZE
        canvas.contacts(x, levels.n_contact, n_top, count=1)
        n_pad = (levels.n_contact - M1_ENDCAP, n_top + M1_ENDCAP)

        # supply columns
        if column.kind == "rail":
            canvas.box(METAL1, x, 0, x + CONT_SIZE, n_pad[1])
            low, _ = canvas.contacts(x, levels.vdd_contact, levels.pmos[1] - CONT_ACTIV_ENC)
            canvas.box(METAL1, x, low - M1_ENDCAP, x + CONT_SIZE, canvas.height)
            if column.jumper:
                _jumper(canvas, x, levels.low_strap[0], levels.high_strap[1], levels)
            continue

        p_top = levels.p_contact + CONT_SIZE
        canvas.contacts(x, levels.p_contact, p_top, count=1)
        p_pad = (levels.p_contact - M1_ENDCAP, p_top + M1_ENDCAP)

        # output columns rise to the low strap and drop to the high one
        if column.kind == "output":
            canvas.box(METAL1, x, n_pad[0], x + CONT_SIZE, levels.low_strap[1])
            canvas.box(METAL1, x, levels.high_strap[0], x + CONT_SIZE, p_pad[1])
            outputs.append(x)
            continue

        # inverter outputs
        if column.jumper:
            low_contact = levels.low_pin[0] + M1_ENDCAP
            high_contact = levels.high_pin[1] - M1_ENDCAP - CONT_SIZE
            _jumper(canvas, x, low_contact, high_contact + CONT_SIZE, levels)
            canvas.box(METAL1, x, n_pad[0], x + CONT_SIZE, low_contact + CONT_SIZE + M1_ENDCAP)
            canvas.box(METAL1, x, high_contact - M1_ENDCAP, x + CONT_SIZE, p_pad[1])
            poly_contact(column.net, x + CONT_SIZE / 2, height[column.net])
        else:
            canvas.box(METAL1, x, n_pad[0], x + CONT_SIZE, p_pad[1])
            reach(column.net, x, x + CONT_SIZE)

    # output straps, the low one the pin
    if len(outputs) < 2:
        raise ValueError(f"{name}: the output needs two columns to strap")
    strap_x0, strap_x1 = outputs[0], outputs[-1] + CONT_SIZE
    canvas.box(METAL1, strap_x0, levels.high_strap[0], strap_x1, levels.high_strap[1])
    canvas.pin("X", strap_x0, levels.low_strap[0], strap_x1, levels.low_strap[1])

    # signal tracks
    for net, (x0, x1) in spans.items():
        y0 = height[net]
        canvas.box(METAL1, round(x0, 3), y0, round(x1, 3), y0 + CONT_SIZE)

    # input pins on their gates, over a Metal2 track
    tracks_m2 = canvas.template.m2_tracks(canvas.width)
    for pin, (level, track_index, side) in pins.items():
        track = tracks_m2[track_index]
        gates = [x for column, x in zip(columns, edges) if column.kind == "gate" and
                 column.net == pin]
        nearest = min(gates, key=lambda x: abs(x + HV_GATE_LENGTH / 2 - track))
        _input_pin(canvas, pin, nearest, level, track, side, levels)
    return canvas


def _jumper(canvas: Canvas, x: float, y_low: float, y_high: float, levels: Levels) -> None:
    """Poly from a contact at y_low to one ending at y_high, above column x."""
    poly_x0 = round(x - CONT_POLY_ENC, 3)
    poly_y0 = round(y_low - CONT_POLY_ENC, 3)
    poly_y1 = round(y_high + CONT_POLY_ENC, 3)
    if poly_y0 - levels.nmos[1] < POLY_ACTIV - 1e-9 or \
            levels.pmos[0] - poly_y1 < POLY_ACTIV - 1e-9:
        raise ValueError(f"{canvas.name}: a poly jumper comes within Gat.d of Activ")
    canvas.box(GATPOLY, poly_x0, poly_y0, poly_x0 + JUMPER_WIDTH, poly_y1)
    canvas.contacts(x, y_low, y_low + CONT_SIZE, count=1)
    canvas.contacts(x, y_high - CONT_SIZE, y_high, count=1)


def _input_pin(canvas: Canvas, pin: str, gate_x: float, level: str, track: float,
               side: str, levels: Levels) -> None:
    """A contact on the gate and a pad reaching a Metal2 track."""
    y0, y1 = levels.low_pin if level == "low" else levels.high_pin
    contact_y = y0 + M1_ENDCAP if level == "low" else y1 - M1_ENDCAP - CONT_SIZE
    centre = gate_x + HV_GATE_LENGTH / 2
    contact_x = round(centre - CONT_SIZE / 2, 3)
    canvas.contacts(contact_x, contact_y, contact_y + CONT_SIZE, count=1)

    via_x0, via_x1 = track - VIA_HALF - M1_ENDCAP, track + VIA_HALF + M1_ENDCAP
    x0 = round(min(contact_x - M1_ENDCAP, via_x0), 3)
    x1 = round(max(contact_x + CONT_SIZE + M1_ENDCAP, via_x1), 3)

    # grow until the pad has M1.d's area
    short = M1_AREA / (y1 - y0) - (x1 - x0)
    if short > 0:
        grow = round(int(short / 0.005 + 1 - 1e-9) * 0.005, 3)
        if side == "right":
            x1 = round(x1 + grow, 3)
        else:
            x0 = round(x0 - grow, 3)
    canvas.pin(pin, x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

GENERATORS = {
    "ed_hv_xor3_1": lambda: gate_matrix("ed_hv_xor3_1", XOR3_COLUMNS, XOR3_TRACKS, XOR3_PINS),
}
