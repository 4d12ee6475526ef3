# ---------------------------------------------------------------------------
# flexcell.py -- c4m-flexcell inverter trial on the ed_hv template
# ---------------------------------------------------------------------------
"""Trial of the c4m-flexcell generator on the ed_hv template.

Builds c4m's inv_x1 on a canvas made from the template, writes it as GDS
with the kit's boundary layers and reports its size and pin tracks. With
--drc it runs the kit's DRC deck on that GDS.

Exit status: 0 when the trial ran (DRC clean, or no DRC asked), 1 on an
error, 2 when the DRC deck reports violations.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
from c4m.flexcell.canvas import StdCellCanvas
from c4m.flexcell.factory import StdCellFactory
from c4m.pdk.ihpsg13g2 import stdcell
from c4m.pdk.ihpsg13g2.pdkmaster import cktfab, gds_layers, layoutfab, tech, textgds_layers
from pdkmaster.design.library import RoutingGaugeLibrary
from pdkmaster.io.klayout import export2db, merge

from edris.layout import DIGIBND, METAL1_PIN, METAL1_TEXT, PRBOUNDARY
from edris.template import ED_HV, Template, TemplateError


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

# c4m-flexcell needs 1.00 um placement on thick-oxide devices
PLACEMENT_GRID_UM = 1.00
DEVICE_MIN_W_UM   = 0.76    # as c4m's stock 3.3 V canvas

CELL_NAME         = "ed_hv_inv_1_c4m"
STOCK_NAME        = "c4m_stdcell3v3_inv_x1"
GENERATED_CELL    = "inv_x1"
POWER_NETS        = ("vdd", "vss")

DRC_SCRIPT        = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
# One process: in parallel runs the kit logs a failed deck and merges the rest.
DRC_OPTIONS       = ("--no_density", "--mp=1")
DRC_PASSED        = "KLayout DRC Check Passed"
DRC_VIOLATIONS    = "Violations were detected"
DRC_CRASHES       = ("Traceback", "generated an exception")

EXIT_ERROR        = 1
EXIT_VIOLATIONS   = 2


class TrialError(RuntimeError):
    """A step of the trial that could not be carried out."""


class DrcError(TrialError):
    """A DRC run that failed, or a report that can't be read."""


@dataclass(frozen=True)
class Pin:
    name:   str
    x0:     float
    x1:     float
    tracks: tuple


@dataclass(frozen=True)
class Drawing:
    name:      str
    layout:    kdb.Layout
    width_um:  float
    height_um: float
    pins:      tuple


# ---------------------------------------------------------------------------
# Canvas and cell
# ---------------------------------------------------------------------------

def make_canvas(template: Template = ED_HV, rail_inside_um: float | None = None) -> StdCellCanvas:
    """A c4m-flexcell canvas with the template's height, rails and well edge.

    c4m-flexcell draws each rail wholly inside the cell; rail_inside_um sets
    its width there (default: the template's whole rail width).
    """
    rail = template.rail_width_um if rail_inside_um is None else rail_inside_um
    sites = PLACEMENT_GRID_UM / template.site_width_um
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise TemplateError(
            f"placement grid {PLACEMENT_GRID_UM} um is not a whole number of "
            f"{template.site_width_um} um sites")

    primitives = tech.primitives
    return StdCellCanvas(
        tech=tech,
        nmos=primitives["sg13g2_hv_nmos"], nmos_min_w=DEVICE_MIN_W_UM,
        pmos=primitives["sg13g2_hv_pmos"], pmos_min_w=DEVICE_MIN_W_UM,
        cell_height=template.height_um,
        cell_horplacement_grid=PLACEMENT_GRID_UM,
        m1_vssrail_width=rail,
        m1_vddrail_width=rail,
        well_edge_height=template.well_edge_um,
    )


def generate(stock: bool):
    if stock:
        return stdcell.stdcell3v3lib.cells[GENERATED_CELL]

    canvas  = make_canvas()
    library = RoutingGaugeLibrary(name="EdrisTrial", tech=tech,
                                  routinggauge=canvas.routinggauge)
    factory = StdCellFactory(lib=library, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
    return factory.inv(drive=1)


# ---------------------------------------------------------------------------
# Export
# ---------------------------------------------------------------------------

def export(cell, name: str, template: Template = ED_HV) -> Drawing:
    """The cell as a KLayout layout, renamed, with prBoundary and DigiBnd."""
    boundary = cell.layout.boundary
    if abs(boundary.left) > 1e-9 or abs(boundary.bottom) > 1e-9:
        raise TrialError(f"cell boundary {boundary} does not start at the origin")
    width  = round(boundary.right, 6)
    height = round(boundary.top, 6)

    # Pin texts go to 8/25 through textgds_layers; without it export2db puts them on 8/2.
    merge(cell)
    layout = export2db(cell, gds_layers=gds_layers, textgds_layers=textgds_layers,
                       merge=False, add_pin_label=True)
    top = layout.cell(cell.name)
    if top is None:
        raise TrialError(f"export holds no cell {cell.name}")
    top.name = name

    top.shapes(layout.layer(*PRBOUNDARY)).insert(kdb.DBox(0, 0, width, height))
    drawing = top.dbbox()
    top.shapes(layout.layer(*DIGIBND)).insert(drawing)

    pins = read_pins(layout, top, width, template)
    return Drawing(name, layout, width, height, pins)


def read_pins(layout: kdb.Layout, top: kdb.Cell, width_um: float,
              template: Template = ED_HV) -> tuple:
    """Signal pins: Metal1 pin shapes under their 8/25 labels."""
    pin_layer  = layout.find_layer(kdb.LayerInfo(*METAL1_PIN))
    text_layer = layout.find_layer(kdb.LayerInfo(*METAL1_TEXT))
    if pin_layer is None or text_layer is None:
        raise TrialError("export holds no Metal1 pin shapes or no Metal1 pin labels")

    for shape in top.shapes(pin_layer).each():
        if shape.is_text():
            raise TrialError(f"pin label '{shape.text_string}' sits on 8/2, not 8/25")

    shapes = kdb.Region(top.begin_shapes_rec(pin_layer))
    shapes.merge()

    extents = {}
    for shape in top.shapes(text_layer).each():
        if not shape.is_text():
            continue
        label = shape.text
        point = kdb.Point(label.x, label.y)
        under = [polygon.bbox() for polygon in shapes.each() if polygon.inside(point)]
        if not under:
            raise TrialError(f"pin label '{label.string}' lies on no Metal1 pin shape")
        box = extents.get(label.string, kdb.Box())
        for part in under:
            box += part
        extents[label.string] = box

    pins = []
    for name, box in sorted(extents.items()):
        if name in POWER_NETS:
            continue
        x0 = round(box.left * layout.dbu, 6)
        x1 = round(box.right * layout.dbu, 6)
        pins.append(Pin(name, x0, x1, tuple(template.tracks_covered(x0, x1, width_um))))
    if not pins:
        raise TrialError("export holds no labelled signal pin")
    return tuple(pins)


# ---------------------------------------------------------------------------
# DRC report
# ---------------------------------------------------------------------------

_TOKEN = r"(?:'(?:[^'\\]|\\.)*'|\"(?:[^\"\\]|\\.)*\"|[^.'\"\s]+)"
_PATH  = re.compile(rf"{_TOKEN}(?:\.{_TOKEN})*")


def _category_path(text: str) -> str:
    """A report item's category path, unquoted, parts joined by dots."""
    text = text.strip()
    if not _PATH.fullmatch(text):
        raise DrcError(f"unparsed category path {text!r}")
    parts = re.findall(_TOKEN, text)
    return ".".join(re.sub(r"\\(.)", r"\1", part[1:-1]) if part[0] in "'\"" else part
                    for part in parts)


def _declared(categories: ET.Element, prefix: str = "") -> set:
    names = set()
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise DrcError("report declares a category without a name")
        names.add(prefix + name)
        children = category.find("categories")
        if children is not None:
            names |= _declared(children, prefix + name + ".")
    return names


def count_items(report: Path) -> dict:
    """Items per rule category of a KLayout report database (.lyrdb)."""
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as error:
        raise DrcError(f"DRC report {report} can't be read: {error}") from error

    if root.tag != "report-database":
        raise DrcError(f"{report} is not a KLayout report database (root <{root.tag}>)")
    categories = root.find("categories")
    items      = root.find("items")
    if categories is None or items is None:
        raise DrcError(f"{report} lacks its <categories> or <items> section")
    declared = _declared(categories)

    counts = {}
    for item in items:
        if item.tag != "item":
            raise DrcError(f"{report}: unexpected <{item.tag}> among the items")
        text = item.findtext("category")
        if not text or not text.strip():
            raise DrcError(f"{report}: an item names no category")
        rule = _category_path(text)
        if rule not in declared:
            raise DrcError(f"{report}: an item names undeclared category {rule}")
        counts[rule] = counts.get(rule, 0) + 1
    return dict(sorted(counts.items()))


# ---------------------------------------------------------------------------
# DRC run
# ---------------------------------------------------------------------------

def run_drc(gds: Path, topcell: str, run_dir: Path) -> tuple:
    """Run the kit's deck; return the items per violated rule and the wall time."""
    pdk_root = os.environ.get("PDK_ROOT")
    python   = os.environ.get("PYTHON_EXE")
    if not pdk_root:
        raise DrcError("PDK_ROOT is not set: the kit's DRC deck can't be found")
    if not python or not shutil.which(python):
        raise DrcError("PYTHON_EXE is not set to a Python with KLayout")
    script = Path(pdk_root) / DRC_SCRIPT
    if not script.is_file():
        raise DrcError(f"kit DRC script {script} is missing")

    # Clear old reports first: a stale .lyrdb must never be read as this run's.
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [python, str(script), f"--path={gds.resolve()}", f"--topcell={topcell}",
               f"--run_dir={run_dir.resolve()}", *DRC_OPTIONS]
    start   = time.monotonic()
    result  = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start

    output = result.stdout + result.stderr
    (run_dir / "run_drc.txt").write_text(output)

    if result.returncode not in (0, 1) or any(mark in output for mark in DRC_CRASHES):
        raise DrcError(f"DRC deck failed (exit {result.returncode}); see {run_dir / 'run_drc.txt'}")
    passed     = DRC_PASSED in output
    violations = DRC_VIOLATIONS in output
    if passed == violations or passed != (result.returncode == 0):
        raise DrcError(f"DRC deck gave no clear verdict (exit {result.returncode}); "
                       f"see {run_dir / 'run_drc.txt'}")

    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"expected one merged .lyrdb in {run_dir}, found {len(reports)}")
    counts = count_items(reports[0])
    if passed == bool(counts):
        raise DrcError(f"DRC verdict and report {reports[0].name} disagree")
    return counts, seconds


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def describe(drawing: Drawing, gds: Path, template: Template = ED_HV) -> list:
    sites = drawing.width_um / template.site_width_um
    try:
        template.check_cell(drawing.width_um, drawing.height_um)
        fit = f"fits {template.name}"
    except TemplateError as error:
        fit = f"does not fit {template.name}: {error}"

    lines = [
        f"cell      {drawing.name}",
        f"gds       {gds.name}",
        f"width     {drawing.width_um:.3f} um ({sites:g} sites of {template.site_width_um} um)",
        f"height    {drawing.height_um:.3f} um",
        f"area      {drawing.width_um * drawing.height_um:.4f} um2",
        f"template  {fit}",
    ]
    for pin in drawing.pins:
        extent = f"x {pin.x0:.3f} to {pin.x1:.3f} um"
        if pin.tracks:
            tracks = ", ".join(f"{x:.2f}" for x in pin.tracks)
            lines.append(f"pin {pin.name:<5} {extent}, Metal2 tracks at {tracks} um")
        else:
            lines.append(f"pin {pin.name:<5} {extent}, covers no Metal2 track")
    return lines


def describe_drc(counts: dict, seconds: float) -> list:
    lines = [f"drc       options {' '.join(DRC_OPTIONS)}"]
    if counts:
        width = max(len(rule) for rule in counts)
        lines += [f"drc       {rule:<{width}}  {count}" for rule, count in counts.items()]
    else:
        lines.append("drc       clean")
    lines.append(f"drc time  {seconds:.1f} s")
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edris.flexcell", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", type=Path, required=True, help="output folder")
    parser.add_argument("--drc", action="store_true", help="run the kit's DRC deck")
    parser.add_argument("--stock", action="store_true",
                        help="use c4m's stock stdcell3v3 canvas instead of ed_hv")
    args = parser.parse_args(argv)

    name   = STOCK_NAME if args.stock else CELL_NAME
    gds    = args.out / f"{name}.gds"
    report = args.out / "report.txt"
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        if report.exists():
            report.unlink()

        drawing = export(generate(args.stock), name)
        drawing.layout.write(str(gds))
        lines = describe(drawing, gds)

        counts = {}
        if args.drc:
            counts, seconds = run_drc(gds, name, args.out / "drc")
            lines += describe_drc(counts, seconds)
    except (TrialError, TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_ERROR

    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return EXIT_VIOLATIONS if counts else 0


if __name__ == "__main__":
    sys.exit(main())
