# ---------------------------------------------------------------------------
# test_lef.py -- LEF writer on small drawn layouts
# ---------------------------------------------------------------------------

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from edris import lef

ROOT = Path(__file__).resolve().parent.parent

BOUNDARY = (189, 4)
METAL1   = (8, 0)
M1_PIN   = (8, 2)
M1_TEXT  = (8, 25)
METAL2   = (10, 0)
M2_PIN   = (10, 2)
M2_TEXT  = (10, 25)
VIA1     = (19, 0)

PIN_A = (0.59, 1.40, 0.91, 4.63)
PIN_Y = (1.14, 1.35, 1.33, 4.43)


# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

def draw(path, name="ed_hv_inv_1", width=1.5, height=5.46, pins=None,
         boundary=True, extra=(), dbu=0.001):
    """A cell with rails, pins labelled at their centres, and extra shapes."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)

    def shape(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    if boundary:
        shape(BOUNDARY, (0, 0, width, height))
    pins = {**rails(width, height), "A": PIN_A, "Y": PIN_Y} if pins is None else pins
    for label, box in pins.items():
        shape(METAL1, box)
        shape(M1_PIN, box)
        if label:
            centre = db.DText(label, db.DTrans((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
            cell.shapes(layout.layer(*M1_TEXT)).insert(centre)
    for layer, box in extra:
        shape(layer, box)

    layout.write(str(path))
    return path


def add_label(path, layer, text, x, y):
    """Put one more label into a drawn GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))


def run(gds_dir, out_dir, *cells):
    return lef.main(["--gds-dir", str(gds_dir), "--out", str(out_dir), *cells])


def rails(width, height=5.46):
    return {"VSS": (0, -0.61, width, 0.61), "VDD": (0, height - 0.61, width, height + 0.61)}


def pin_block(text, pin):
    start = text.index(f"  PIN {pin}\n")
    return text[start:text.index(f"  END {pin}\n", start)]


def rects(block):
    return [line.split()[1:5] for line in block.splitlines() if line.strip().startswith("RECT")]


@pytest.fixture
def dirs(tmp_path):
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    return gds_dir, tmp_path / "lef"


# ---------------------------------------------------------------------------
# Written abstracts
# ---------------------------------------------------------------------------

def test_inverter_abstract(dirs, capsys):
    gds_dir, out_dir = dirs
    draw(gds_dir / "ed_hv_inv_1.gds")

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    text = (out_dir / "ed_hv_inv_1.lef").read_text()
    lines = [line.strip() for line in text.splitlines()]

    assert lines[0] == "VERSION 5.8 ;"
    assert "SIZE 1.5 BY 5.46 ;" in lines
    assert "SITE ed_hv_site ;" in lines
    assert "FOREIGN ed_hv_inv_1 0 0 ;" in lines
    pins = [line.split()[1] for line in lines if line.startswith("PIN ")]
    assert pins == ["A", "Y", "VDD", "VSS"]
    assert rects(pin_block(text, "A")) == [["0.59", "1.4", "0.91", "4.63"]]
    assert rects(pin_block(text, "VSS")) == [["0", "-0.61", "1.5", "0.61"]]
    assert rects(pin_block(text, "VDD")) == [["0", "4.85", "1.5", "6.07"]]
    assert "SHAPE ABUTMENT ;" in pin_block(text, "VDD")
    assert "USE GROUND ;" in pin_block(text, "VSS")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "Y")
    assert "OBS" not in lines
    assert lines[-1] == "END LIBRARY"

    out = capsys.readouterr().out
    assert out == "ed_hv_inv_1  1.5 x 5.46 um  A: 1 track (0.75)  Y: 1 track (1.25)\n"


def test_site_file(dirs):
    gds_dir, out_dir = dirs
    draw(gds_dir / "ed_hv_inv_1.gds")

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    lines = (out_dir / "ed_hv_site.lef").read_text().splitlines()
    assert "SITE ed_hv_site" in lines
    assert "  SIZE 0.5 BY 5.46 ;" in lines
    assert "  SYMMETRY Y ;" in lines
    assert "MACRO" not in " ".join(lines)
    assert lines[-1] == "END LIBRARY"


def test_rebuild_is_identical(dirs):
    gds_dir, out_dir = dirs
    draw(gds_dir / "ed_hv_inv_1.gds")

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    first = (out_dir / "ed_hv_inv_1.lef").read_bytes()
    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    assert (out_dir / "ed_hv_inv_1.lef").read_bytes() == first
    assert sorted(os.listdir(out_dir)) == ["ed_hv_inv_1.lef", "ed_hv_site.lef"]


def test_connected_metal_joins_pin_and_rest_is_obstruction(dirs):
    gds_dir, out_dir = dirs
    extra = (
        (METAL1, (0.20, 0.61, 0.36, 2.29)),         # strap on the VSS rail
        (VIA1,   (1.155, 4.00, 1.315, 4.16)),       # Y up to Metal2
        (METAL2, (1.10, 3.90, 1.40, 4.30)),
        (METAL1, (0.05, 2.60, 0.45, 2.90)),         # floating
    )
    draw(gds_dir / "ed_hv_inv_1.gds", extra=extra)

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    text = (out_dir / "ed_hv_inv_1.lef").read_text()

    assert ["0.2", "0.61", "0.36", "2.29"] in rects(pin_block(text, "VSS"))
    assert "LAYER Metal2 ;" in pin_block(text, "Y")
    assert ["1.1", "3.9", "1.4", "4.3"] in rects(pin_block(text, "Y"))
    obs = text[text.index("  OBS\n"):]
    assert rects(obs) == [["0.05", "2.6", "0.45", "2.9"]]


def test_l_shaped_pin_is_split_into_rectangles(dirs):
    gds_dir, out_dir = dirs
    extra = ((METAL1, (0.59, 1.40, 1.00, 1.80)),)
    draw(gds_dir / "ed_hv_inv_1.gds", extra=extra)

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    boxes = rects(pin_block((out_dir / "ed_hv_inv_1.lef").read_text(), "A"))
    assert len(boxes) == 2
    assert "POLYGON" not in (out_dir / "ed_hv_inv_1.lef").read_text()


def test_tap_has_rails_only(dirs):
    gds_dir, out_dir = dirs
    draw(gds_dir / "ed_hv_tap.gds", name="ed_hv_tap", width=1.0, pins=rails(1.0))

    assert run(gds_dir, out_dir, "ed_hv_tap") == 0
    text = (out_dir / "ed_hv_tap.lef").read_text()
    assert "  CLASS CORE WELLTAP ;" in text.splitlines()
    assert "  SIZE 1 BY 5.46 ;" in text.splitlines()


def test_block_has_no_site(dirs):
    gds_dir, out_dir = dirs
    pins = {"VSS": (0, -0.61, 5.0, 0.61), "VDD": (0, 4.85, 5.0, 6.07)}
    draw(gds_dir / "ed_hv_tap_array.gds", name="ed_hv_tap_array", width=5.0, height=16.38,
         pins=pins)

    assert run(gds_dir, out_dir, "ed_hv_tap_array") == 0
    lines = (out_dir / "ed_hv_tap_array.lef").read_text().splitlines()
    assert "  CLASS BLOCK ;" in lines
    assert "  SIZE 5 BY 16.38 ;" in lines
    assert not any(line.strip().startswith(("SITE", "SYMMETRY")) for line in lines)


def test_block_of_one_row_height_refused(dirs, capsys):
    pins = {"VSS": (0, -0.61, 5.0, 0.61), "VDD": (0, 4.85, 5.0, 6.07)}
    draw(dirs[0] / "ed_hv_tap_array.gds", name="ed_hv_tap_array", width=5.0, pins=pins)
    assert "3 rows" in refused(dirs, capsys, "ed_hv_tap_array")


def test_pin_on_track_edge_passes(dirs, capsys):
    gds_dir, out_dir = dirs
    pins = {**rails(1.5), "A": (0.30, 1.40, 0.75, 4.63), "Y": PIN_Y}
    draw(gds_dir / "ed_hv_inv_1.gds", pins=pins)

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    assert "A: 1 track (0.75)" in capsys.readouterr().out


def test_module_runs_from_command_line(dirs):
    gds_dir, out_dir = dirs
    draw(gds_dir / "ed_hv_inv_1.gds")

    result = subprocess.run(
        [sys.executable, "-m", "edris.lef", "--gds-dir", str(gds_dir), "--out", str(out_dir),
         "ed_hv_inv_1"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("ed_hv_inv_1  1.5 x 5.46 um")


# ---------------------------------------------------------------------------
# Refused layouts
# ---------------------------------------------------------------------------

def refused(dirs, capsys, *cells):
    gds_dir, out_dir = dirs
    assert run(gds_dir, out_dir, *cells) == 1
    assert not out_dir.exists()
    return capsys.readouterr().err


def test_width_off_site_grid(dirs, capsys):
    draw(dirs[0] / "ed_hv_inv_1.gds", width=1.505)
    assert "width 1.505 um" in refused(dirs, capsys, "ed_hv_inv_1")


def test_width_of_other_site_count(dirs, capsys):
    draw(dirs[0] / "ed_hv_inv_1.gds", width=2.0, pins={**rails(2.0), "A": PIN_A, "Y": PIN_Y})
    assert "3 sites" in refused(dirs, capsys, "ed_hv_inv_1")


def test_height_off_template(dirs, capsys):
    draw(dirs[0] / "ed_hv_inv_1.gds", height=5.465)
    assert "height 5.465 um" in refused(dirs, capsys, "ed_hv_inv_1")


def test_pin_covering_no_track(dirs, capsys):
    pins = {**rails(1.5), "A": (0.30, 1.40, 0.70, 4.63), "Y": PIN_Y}
    draw(dirs[0] / "ed_hv_inv_1.gds", pins=pins)
    error = refused(dirs, capsys, "ed_hv_inv_1")
    assert "ed_hv_inv_1" in error and "pin A" in error and "no Metal2 track" in error


def test_pin_just_short_of_track(dirs, capsys):
    pins = {**rails(1.5), "A": (0.30, 1.40, 0.745, 4.63), "Y": PIN_Y}
    draw(dirs[0] / "ed_hv_inv_1.gds", pins=pins)
    assert "no Metal2 track" in refused(dirs, capsys, "ed_hv_inv_1")


def test_missing_pin_label(dirs, capsys):
    pins = {**rails(1.5), "Y": PIN_Y}
    draw(dirs[0] / "ed_hv_inv_1.gds", pins=pins)
    error = refused(dirs, capsys, "ed_hv_inv_1")
    assert "ed_hv_inv_1" in error and "pin(s) A" in error


def test_pin_shape_without_label(dirs, capsys):
    pins = {**rails(1.5), "A": PIN_A, "Y": PIN_Y, "": (0.05, 2.60, 0.45, 2.90)}
    draw(dirs[0] / "ed_hv_inv_1.gds", pins=pins)
    assert "carries no label" in refused(dirs, capsys, "ed_hv_inv_1")


def test_label_of_unknown_pin(dirs, capsys):
    pins = {**rails(1.5), "A": PIN_A, "Y": PIN_Y, "B": (0.05, 2.60, 0.45, 2.90)}
    draw(dirs[0] / "ed_hv_inv_1.gds", pins=pins)
    assert "label(s) B" in refused(dirs, capsys, "ed_hv_inv_1")


def test_label_outside_pin_shape(dirs, capsys):
    add_label(draw(dirs[0] / "ed_hv_inv_1.gds"), M2_TEXT, "A", 0.75, 3.0)
    assert "outside every Metal2 pin shape" in refused(dirs, capsys, "ed_hv_inv_1")


def test_shorted_pins(dirs, capsys):
    extra = ((METAL1, (0.91, 2.00, 1.14, 2.20)),)
    draw(dirs[0] / "ed_hv_inv_1.gds", extra=extra)
    assert "shorts pins A and Y" in refused(dirs, capsys, "ed_hv_inv_1")


def test_missing_boundary(dirs, capsys):
    draw(dirs[0] / "ed_hv_inv_1.gds", boundary=False)
    assert "ed_hv_inv_1: no prBoundary" in refused(dirs, capsys, "ed_hv_inv_1")


def test_missing_gds_file(dirs, capsys):
    assert "ed_hv_inv_1: no GDS file" in refused(dirs, capsys, "ed_hv_inv_1")


def test_garbled_gds_file(dirs, capsys):
    (dirs[0] / "ed_hv_inv_1.gds").write_bytes(random.Random(7).randbytes(512))
    assert "ed_hv_inv_1: cannot read GDS file" in refused(dirs, capsys, "ed_hv_inv_1")


def test_wrong_top_cell(dirs, capsys):
    draw(dirs[0] / "ed_hv_inv_1.gds", name="other")
    assert "holds no cell named ed_hv_inv_1" in refused(dirs, capsys, "ed_hv_inv_1")


def test_unknown_cell(dirs, capsys):
    assert "ed_hv_nand_9: no such cell" in refused(dirs, capsys, "ed_hv_nand_9")


def test_one_bad_cell_writes_nothing(dirs, capsys):
    gds_dir, _ = dirs
    draw(gds_dir / "ed_hv_inv_1.gds")
    draw(gds_dir / "ed_hv_tap.gds", name="ed_hv_tap", width=1.005, pins=rails(1.005))
    assert "ed_hv_tap" in refused(dirs, capsys, "ed_hv_inv_1", "ed_hv_tap")


def test_pin_whose_pieces_straddle_a_track(dirs, capsys):
    pins = {**rails(1.5), "A": (0.55, 1.40, 0.70, 4.63), "Y": PIN_Y}
    extra = ((M1_PIN, (0.80, 1.40, 0.95, 2.00)), (METAL1, (0.80, 1.40, 0.95, 2.00)))
    add_label(draw(dirs[0] / "ed_hv_inv_1.gds", pins=pins, extra=extra), M1_TEXT, "A", 0.875, 1.7)
    assert "only between its pieces" in refused(dirs, capsys, "ed_hv_inv_1")


def test_truncated_gds_file(dirs, capsys):
    gds_path = draw(dirs[0] / "ed_hv_inv_1.gds")
    gds_path.write_bytes(gds_path.read_bytes()[:300])
    assert "ed_hv_inv_1: cannot read GDS file" in refused(dirs, capsys, "ed_hv_inv_1")


def test_coordinate_off_lef_grid(dirs, capsys):
    extra = ((METAL1, (0.05, 2.6, 0.4505, 2.9)),)
    draw(dirs[0] / "ed_hv_inv_1.gds", extra=extra, dbu=0.0005)
    assert "ed_hv_inv_1: coordinate 0.4505 um" in refused(dirs, capsys, "ed_hv_inv_1")


def test_slanted_obstruction_is_a_polygon(dirs):
    gds_dir, out_dir = dirs
    gds_path = draw(gds_dir / "ed_hv_inv_1.gds")
    layout = db.Layout()
    layout.read(str(gds_path))
    corners = [db.DPoint(0.05, 2.6), db.DPoint(0.45, 2.6), db.DPoint(0.05, 3.0)]
    layout.top_cell().shapes(layout.layer(*METAL1)).insert(db.DPolygon(corners))
    layout.write(str(gds_path))

    assert run(gds_dir, out_dir, "ed_hv_inv_1") == 0
    obs = (out_dir / "ed_hv_inv_1.lef").read_text().split("  OBS\n")[1]
    assert "POLYGON 0.05 2.6 0.05 3 0.45 2.6 ;" in obs
