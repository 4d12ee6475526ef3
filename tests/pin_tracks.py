# ---------------------------------------------------------------------------
# pin_tracks.py -- Metal2 tracks under a drawn cell's labelled pins
# ---------------------------------------------------------------------------

import klayout.db as db

from edris.layout import METAL1_PIN, METAL1_TEXT
from edris.template import ED_HV


def covered(canvas, pins: list[str]) -> dict:
    """Tracks that the pin shape under each label covers; a pin with no shape fails."""
    labels = {shape.text.string: shape.text
              for shape in canvas.cell.shapes(canvas.layer(METAL1_TEXT)).each()}
    shapes = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(METAL1_PIN))).merged()
    found = {}
    for pin in pins:
        point = db.Point(labels[pin].x, labels[pin].y)
        under = [polygon for polygon in shapes.each() if polygon.inside(point)]
        assert under, f"{pin} has no pin shape under its label"
        box = under[0].bbox()
        found[pin] = ED_HV.tracks_covered(box.left * 0.001, box.right * 0.001, canvas.width)
    return found
