# ---------------------------------------------------------------------------
# physical_cells.py -- ed_hv taps, fillers and the tap array
# ---------------------------------------------------------------------------
"""Cells with no logic: the well tap, the filler and a tap-over-tap array."""

from __future__ import annotations

import klayout.db as db

from edris.cells import CELLS
from edris.layout import (
    ACTIV, CONT_ACTIV_ENC, CONT_SIZE, CONT_SPACE, M1_ENDCAP, METAL1, PRBOUNDARY, Canvas, um,
)

# ---------------------------------------------------------------------------
# Tap geometry
# ---------------------------------------------------------------------------

# The NWell tie is a column of contacts, one contact wide
NWELL_TIE_CONTACTS  = 2
SUBSTRATE_TIE_INSET = 0.13
PSD_TIE_SPACE       = 0.03   # pSD.d1
PSD_MIN_WIDTH       = 0.31   # pSD.a
PSD_HOLE_AREA       = 0.25   # pSD.l

# ---------------------------------------------------------------------------
# Tap array: (first site, mirrored in x) of each tap, row by row
# ---------------------------------------------------------------------------

# Row 1 is flipped, so rows 0 and 1 share VDD and rows 1 and 2 share VSS.
# Each tap of row 1 stands one site right of a tap below and above it, or
# one site left, which is where the open pSD notch left its neck.
TAP_ARRAY_TAPS = (
    ((1, False), (6, True)),
    ((2, True),  (5, False)),
    ((1, False), (6, True)),
)


def tap(name: str, sites: int) -> Canvas:
    """NWell tie under VDD and substrate tie under VSS."""
    canvas = Canvas(name, sites)
    t = canvas.template
    tie_height = CONT_SIZE + 2 * CONT_ACTIV_ENC
    centre = canvas.width / 2

    # NWell tie in a pSD hole closed inside the cell
    # The hole keeps a full pSD.a width of pSD above it, so that no tap in
    # the next row, at any offset or flip, can leave a neck at the shared
    # edge; an open notch did when two taps sat one site apart.
    column = NWELL_TIE_CONTACTS * CONT_SIZE + (NWELL_TIE_CONTACTS - 1) * CONT_SPACE
    well_x0, well_x1 = centre - tie_height / 2, centre + tie_height / 2
    hole_y1 = canvas.height - PSD_MIN_WIDTH
    well_y1 = round(hole_y1 - PSD_TIE_SPACE, 6)
    well_y0 = round(well_y1 - column - 2 * CONT_ACTIV_ENC, 6)
    hole_x0, hole_x1 = well_x0 - PSD_TIE_SPACE, well_x1 + PSD_TIE_SPACE
    hole_y0 = round(min(well_y0 - PSD_TIE_SPACE,
                        hole_y1 - PSD_HOLE_AREA / (hole_x1 - hole_x0)), 2)
    if hole_x0 < PSD_MIN_WIDTH - 1e-9:
        raise ValueError(f"{name}: the pSD beside the tie's hole is narrower than pSD.a")
    canvas.frame(psd_hole=(hole_x0, hole_y0, hole_x1, hole_y1))
    canvas.box(ACTIV, well_x0, well_y0, well_x1, well_y1)
    tie_x = well_x0 + CONT_ACTIV_ENC
    low, _ = canvas.contacts(tie_x, well_y0 + CONT_ACTIV_ENC, well_y1 - CONT_ACTIV_ENC,
                             count=NWELL_TIE_CONTACTS)

    # The lower contact lies below the VDD rail, so a strap carries it up.
    canvas.box(METAL1, tie_x, low - M1_ENDCAP, tie_x + CONT_SIZE, canvas.height)

    # substrate tie in the pSD band
    x0, x1 = t.active_margin_um, canvas.width - t.active_margin_um
    sub_y0 = SUBSTRATE_TIE_INSET
    canvas.box(ACTIV, x0, sub_y0, x1, sub_y0 + tie_height)
    canvas.contact_row(x0 + CONT_ACTIV_ENC, x1 - CONT_ACTIV_ENC, sub_y0 + CONT_ACTIV_ENC)
    return canvas


def fill(name: str, sites: int) -> Canvas:
    """The row frame alone: rails, NWell, pSD, tie band and ThickGateOx."""
    canvas = Canvas(name, sites)
    canvas.frame()
    return canvas


def tap_array(name: str, sites: int, rows: int, taps: tuple) -> Canvas:
    """Rows of ed_hv_tap and ed_hv_fill, packed, every other row flipped.

    The array is flat, so that its rails and the labels of its cells lie in
    its own top cell.
    """
    if len(taps) != rows:
        raise ValueError(f"{name}: {len(taps)} rows of taps for {rows} rows")
    canvas = Canvas(name, sites, rows=rows)
    layout = canvas.layout
    tap_sites, fill_sites = CELLS["ed_hv_tap"].sites, CELLS["ed_hv_fill"].sites
    parts = {"tap": _copy(layout, tap("ed_hv_tap", tap_sites)),
             "fill": _copy(layout, fill("ed_hv_fill", fill_sites))}
    site = canvas.template.site_width_um
    row_height = canvas.template.height_um

    for row, row_taps in enumerate(taps):
        flipped = row % 2 == 1
        used = [False] * sites
        for first, mirrored in row_taps:
            span = range(first, first + tap_sites)
            if first < 0 or span.stop > sites or any(used[k] for k in span):
                raise ValueError(f"{name}: the tap at site {first} of row {row} does not fit")
            for k in span:
                used[k] = True
            _place(canvas, parts["tap"], first * site, row, row_height, tap_sites * site,
                   flipped, mirrored)
        for k in range(sites):
            if not used[k]:
                _place(canvas, parts["fill"], k * site, row, row_height, fill_sites * site,
                       flipped, False)

    canvas.cell.flatten(-1, True)
    canvas.box(PRBOUNDARY, 0, 0, canvas.width, canvas.height)
    return canvas


def _copy(layout: db.Layout, part: Canvas) -> db.Cell:
    cell = layout.create_cell(part.name)
    cell.copy_tree(part.cell)
    return cell


def _place(canvas: Canvas, part: db.Cell, x: float, row: int, row_height: float,
           width: float, flipped: bool, mirrored: bool) -> None:
    """One cell in the array, in its row's flip and its own x mirror."""
    y = (row + 1) * row_height if flipped else row * row_height
    if mirrored:
        x += width
    rotation = 2 if mirrored else 0
    mirror = flipped != mirrored
    trans = db.Trans(rotation, mirror, um(x), um(y))
    canvas.cell.insert(db.CellInstArray(part.cell_index(), trans))


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

GENERATORS = {
    "ed_hv_tap":       lambda: tap("ed_hv_tap", CELLS["ed_hv_tap"].sites),
    "ed_hv_fill":      lambda: fill("ed_hv_fill", CELLS["ed_hv_fill"].sites),
    "ed_hv_tap_array": lambda: tap_array("ed_hv_tap_array", CELLS["ed_hv_tap_array"].sites,
                                         CELLS["ed_hv_tap_array"].rows, TAP_ARRAY_TAPS),
}
