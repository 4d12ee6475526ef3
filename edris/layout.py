# ---------------------------------------------------------------------------
# layout.py -- klayout.db drawing helpers for ed_hv cells
# ---------------------------------------------------------------------------
"""Layers, rules and the row frame that every klayout.db cell shares."""

from __future__ import annotations

import klayout.db as db

from edris.template import ED_HV, Template

# ---------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
VIA1        = (19, 0)
PSD         = (14, 0)
DIGIBND     = (16, 0)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)
PRBOUNDARY  = (189, 4)

# ---------------------------------------------------------------------------
# Layout rules used by the generators (SG13G2 Layout Rules, section 5)
# ---------------------------------------------------------------------------

CONT_SIZE        = 0.16   # Cnt.a
CONT_SPACE       = 0.18   # Cnt.b
CONT_ACTIV_ENC   = 0.07   # Cnt.c outside DigiBnd, kept inside it too
CONT_POLY_ENC    = 0.07   # Cnt.d
CONT_GATE_SPACE  = 0.11   # Cnt.f
CONT_POLY_ACTIV  = 0.14   # Cnt.e
POLY_ENDCAP      = 0.18   # Gat.c
HV_GATE_LENGTH   = 0.45   # Gat.a3, also used for the PMOS
M1_ENDCAP        = 0.05   # M1.c1
M1_WIDE_SPACE    = 0.22   # M1.e

DBU = 0.001


def um(value: float) -> int:
    return int(round(value / DBU))


# ---------------------------------------------------------------------------
# Cell canvas
# ---------------------------------------------------------------------------

class Canvas:
    """One top cell in its own layout, drawn in um."""

    def __init__(self, name: str, sites: int, template: Template = ED_HV, rows: int = 1):
        self.template = template
        self.name = name
        self.width = template.width_um(sites)
        self.height = round(rows * template.height_um, 6)
        template.check_cell(self.width, self.height, rows)

        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def layer(self, spec: tuple[int, int]) -> int:
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, x0: float, y0: float, x1: float, y1: float) -> None:
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty box on {spec}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(spec)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def label(self, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.layer(METAL1_TEXT)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A Metal1 pin: drawn metal, pin shape and label."""
        self.box(METAL1, x0, y0, x1, y1)
        self.box(METAL1_PIN, x0, y0, x1, y1)
        self.label(name, (x0 + x1) / 2, (y0 + y1) / 2)

    def contacts(self, x0: float, y_low: float, y_high: float, count: int | None = None) -> tuple[float, float]:
        """A column of contacts from y_low upwards, below y_high; returns its extent."""
        pitch = CONT_SIZE + CONT_SPACE
        fits = int((y_high - y_low - CONT_SIZE) / pitch + 1e-9) + 1
        count = fits if count is None else min(count, fits)
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact at x={x0}")
        for k in range(count):
            y = y_low + k * pitch
            self.box(CONT, x0, y, x0 + CONT_SIZE, y + CONT_SIZE)
        return y_low, y_low + (count - 1) * pitch + CONT_SIZE

    def contact_row(self, x_low: float, x_high: float, y0: float) -> None:
        """A row of contacts from x_low rightwards, left of x_high."""
        pitch = CONT_SIZE + CONT_SPACE
        count = int((x_high - x_low - CONT_SIZE) / pitch + 1e-9) + 1
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact row at y={y0}")
        for k in range(count):
            x = x_low + k * pitch
            self.box(CONT, x, y0, x + CONT_SIZE, y0 + CONT_SIZE)

    # -----------------------------------------------------------------------
    # Row frame
    # -----------------------------------------------------------------------

    def frame(self, psd_hole: tuple[float, float, float, float] | None = None,
              implant: bool = True) -> None:
        """Boundary, rails, wells, implant and markers shared by every cell.

        implant=False leaves pSD to a cell that draws its own, with the
        same extent at the cell sides.
        """
        t = self.template
        width, height = self.width, self.height
        rail = t.rail_width_um / 2

        self.box(PRBOUNDARY, 0, 0, width, height)

        # rails centred on the cell edges
        self.pin("VSS", 0, -rail, width, rail)
        self.pin("VDD", 0, height - rail, width, height + rail)

        # NWell over the upper half, past the sides and the top edge
        nw = t.nwell_overhang_um
        self.box(NWELL, -nw, t.well_edge_um, width + nw, height + nw)

        # pSD over the PMOS half and a tie band under VSS, both cut at the
        # cell sides so that abutted cells tile them without narrow necks
        if not implant:
            pass
        elif psd_hole is None:
            self.box(PSD, 0, t.well_edge_um, width, height)
        else:
            hole_x0, hole_y0, hole_x1, hole_y1 = psd_hole
            self.box(PSD, 0, t.well_edge_um, width, hole_y0)
            self.box(PSD, 0, hole_y1, width, height)
            self.box(PSD, 0, hole_y0, hole_x0, hole_y1)
            self.box(PSD, hole_x1, hole_y0, width, hole_y1)
        if implant:
            self.box(PSD, 0, 0, width, t.tie_band_um)

        # thick oxide over the whole cell, merging with its neighbours
        tg = t.tgo_overhang_um
        self.box(THICKGATEOX, -tg, -tg, width + tg, height + tg)

        # DigiBnd over everything drawn
        side = max(nw, tg)
        self.box(DIGIBND, -side, -rail, width + side, height + rail)

    def write(self, path: str) -> None:
        self.layout.write(path)
