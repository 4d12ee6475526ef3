# ---------------------------------------------------------------------------
# switch_cells.py -- ed_hv supply switches drawn with klayout.db
# ---------------------------------------------------------------------------
"""The thick-oxide NMOS header that gates a swept low-voltage supply."""

from __future__ import annotations

from edris.cells import CELLS
from edris.hv_cells import GATE_TO_WELL_EDGE
from edris.layout import (
    ACTIV, CONT_ACTIV_ENC, CONT_GATE_SPACE, CONT_POLY_ACTIV, CONT_POLY_ENC, CONT_SIZE,
    GATPOLY, HV_GATE_LENGTH, M1_ENDCAP, M1_WIDE_SPACE, METAL1, POLY_ENDCAP, Canvas,
)

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------

HDRSW_8_FINGERS  = 8
HDRSW_8_FINGER_W = 1.00

# Combs on Metal1
COMB_WIDTH       = 0.20
VIN_BAR_Y        = 3.60
EN_PIN_TOP       = 4.40


def header(name: str, sites: int, fingers: int, finger_w: float) -> Canvas:
    """NMOS fingers in the PWell half: VVDD and VIN columns alternate.

    The VVDD columns join a bar below the devices and the VIN columns a bar
    in the empty NWell half. The gates join in a poly bar above the devices,
    contacted at the right end beyond the last VIN column.
    """
    canvas = Canvas(name, sites)
    t = canvas.template
    canvas.frame()

    rail_in = t.rail_width_um / 2
    pitch = CONT_SIZE + 2 * CONT_GATE_SPACE + HV_GATE_LENGTH
    used = fingers * pitch + CONT_SIZE + 2 * (CONT_ACTIV_ENC + t.active_margin_um)
    if used > canvas.width + 1e-9:
        raise ValueError(f"{name}: {fingers} fingers need {used:.2f} um, the cell is "
                         f"{canvas.width} um")
    offset = round((canvas.width - used) / 2 / 0.005) * 0.005

    # columns and gates
    activ_x0 = offset + t.active_margin_um
    columns = [round(activ_x0 + CONT_ACTIV_ENC + k * pitch, 3) for k in range(fingers + 1)]
    gates = [round(x + CONT_SIZE + CONT_GATE_SPACE, 3) for x in columns[:-1]]
    activ_x1 = columns[-1] + CONT_SIZE + CONT_ACTIV_ENC

    # device row below the well edge
    activ_y1 = t.well_edge_um - GATE_TO_WELL_EDGE
    activ_y0 = activ_y1 - finger_w
    canvas.box(ACTIV, activ_x0, activ_y0, activ_x1, activ_y1)

    # gates joined above the devices
    bar_y0 = activ_y1 + POLY_ENDCAP
    contact_y0 = bar_y0 + CONT_POLY_ENC
    if contact_y0 - activ_y1 < CONT_POLY_ACTIV:
        raise ValueError(f"{name}: the gate contact is too close to Activ")
    bar_y1 = contact_y0 + CONT_SIZE + CONT_POLY_ENC
    for x in gates:
        canvas.box(GATPOLY, x, activ_y0 - POLY_ENDCAP, x + HV_GATE_LENGTH, bar_y0)

    # gate contact on the first track right of the last VIN column
    last_vin = columns[-2] if fingers % 2 == 0 else columns[-1]
    tracks = [x for x in t.m2_tracks(canvas.width)
              if x - CONT_SIZE / 2 - M1_WIDE_SPACE >= last_vin + CONT_SIZE - 1e-9]
    if not tracks:
        raise ValueError(f"{name}: no Metal2 track right of the last VIN column for EN")
    en_track = tracks[0]
    contact_x0 = en_track - CONT_SIZE / 2
    poly_x1 = max(gates[-1] + HV_GATE_LENGTH, contact_x0 + CONT_SIZE + CONT_POLY_ENC)
    canvas.box(GATPOLY, gates[0], bar_y0, poly_x1, bar_y1)
    canvas.contacts(contact_x0, contact_y0, contact_y0 + CONT_SIZE, count=1)
    canvas.pin("EN", contact_x0 - CONT_POLY_ENC, contact_y0 - M1_ENDCAP,
               contact_x0 + CONT_SIZE + CONT_POLY_ENC, EN_PIN_TOP)

    # diffusion contacts and combs
    vvdd_y0 = rail_in + M1_WIDE_SPACE
    vvdd_y1 = vvdd_y0 + COMB_WIDTH
    vin_y0, vin_y1 = VIN_BAR_Y, VIN_BAR_Y + COMB_WIDTH
    for k, x in enumerate(columns):
        low, high = canvas.contacts(x, activ_y0 + CONT_ACTIV_ENC, activ_y1 - CONT_ACTIV_ENC)
        if k % 2 == 0:
            canvas.box(METAL1, x, vvdd_y1 - 0.01, x + CONT_SIZE, high + M1_ENDCAP)
        else:
            canvas.box(METAL1, x, low - M1_ENDCAP, x + CONT_SIZE, vin_y0 + 0.01)
    if low - M1_ENDCAP - vvdd_y1 < M1_WIDE_SPACE - 1e-9:
        raise ValueError(f"{name}: the VIN columns come too close to the VVDD bar")
    canvas.pin("VVDD", columns[0], vvdd_y0, columns[-1] + CONT_SIZE, vvdd_y1)
    canvas.pin("VIN", columns[1], vin_y0, last_vin + CONT_SIZE, vin_y1)
    return canvas


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

GENERATORS = {
    "ed_hv_hdrsw_8": lambda: header("ed_hv_hdrsw_8", CELLS["ed_hv_hdrsw_8"].sites,
                                    HDRSW_8_FINGERS, HDRSW_8_FINGER_W),
}
