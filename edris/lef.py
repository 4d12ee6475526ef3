# ---------------------------------------------------------------------------
# lef.py -- LEF abstracts written from the layout
# ---------------------------------------------------------------------------
"""LEF abstracts of the ed_hv cells, read from their GDS layouts.

    python -m edris.lef --gds-dir build/gds --out build/lef [CELL ...]

Writes ed_hv_site.lef with the row site and one CELL.lef per cell. A pin
is the metal connected to its labelled pin shapes, through Via1 too; the
cuts themselves are not written. Every cell is read and checked before any
file is written: one error leaves the output folder as it was.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from edris.cells import CELLS, Cell
from edris.files import write_atomic
from edris.layout import (
    METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, PRBOUNDARY, VIA1,
)
from edris.template import ED_HV, Template, TemplateError


class LefError(ValueError):
    """A layout that can't be read, or one that breaks the template."""


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class MetalLayer:
    name:    str
    drawing: tuple
    pin:     tuple
    text:    tuple


METALS = (
    MetalLayer("Metal1", METAL1, METAL1_PIN, METAL1_TEXT),
    MetalLayer("Metal2", METAL2, METAL2_PIN, METAL2_TEXT),
)

LEF_VERSION = "5.8"
LEF_GRID_UM = 0.001
RAIL_USES   = ("POWER", "GROUND")


# ---------------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------------

@dataclass
class Abstract:
    """What the LEF of one cell holds, in database units."""
    name:   str
    dbu:    float
    width:  int
    height: int
    pins:   dict = field(default_factory=dict)      # pin -> [port: {layer: [polygon]}]
    obs:    dict = field(default_factory=dict)      # layer -> [polygon]
    tracks: dict = field(default_factory=dict)      # signal pin -> [track x in um]


def read_cell(gds: Path, cell: Cell, template: Template = ED_HV) -> Abstract:
    """Read one cell's layout and split its metal into pins and obstructions."""
    layout = _read_layout(gds, cell.name)
    top = layout.cell(cell.name)
    if top is None:
        raise LefError(f"{cell.name}: {gds} holds no cell named {cell.name}")

    boundary = _boundary(layout, top, cell.name)
    width, height = boundary.width(), boundary.height()
    width_um, height_um = round(width * layout.dbu, 6), round(height * layout.dbu, 6)
    try:
        template.check_cell(width_um, height_um, cell.rows)
    except TemplateError as error:
        raise LefError(f"{cell.name}: {error}") from None
    if abs(width_um - template.width_um(cell.sites)) > 1e-9:
        raise LefError(
            f"{cell.name}: prBoundary is {_number(width_um)} um wide, "
            f"cells.py gives {cell.sites} sites ({template.width_um(cell.sites)} um)")

    abstract = Abstract(cell.name, layout.dbu, width, height)
    nets = _Nets(layout, top, cell.name)

    expected = {pin.name for pin in cell.pins}
    found = set(nets.names())
    unknown = sorted(found - expected)
    missing = sorted(expected - found)
    if unknown:
        raise LefError(
            f"{cell.name}: label(s) {', '.join(unknown)} name no pin of the cell in cells.py")
    if missing:
        raise LefError(f"{cell.name}: pin(s) {', '.join(missing)} have no labelled pin shape")

    for name in sorted(expected):
        abstract.pins[name] = nets.ports(name)
    abstract.obs = nets.obstructions()

    for pin in cell.pins:
        if pin.use == "SIGNAL":
            abstract.tracks[pin.name] = _tracks(abstract, pin.name, template)
    return abstract


def _read_layout(gds: Path, cell_name: str) -> db.Layout:
    if not gds.is_file():
        raise LefError(f"{cell_name}: no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{cell_name}: cannot read GDS file {gds}: {error}") from None
    return layout


def _boundary(layout: db.Layout, top: db.Cell, cell_name: str) -> db.Box:
    region = _region(layout, top, PRBOUNDARY).merged()
    if region.is_empty():
        raise LefError(f"{cell_name}: no prBoundary shape on layer {_layer_name(PRBOUNDARY)}")
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"{cell_name}: prBoundary on {_layer_name(PRBOUNDARY)} is not one box")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"{cell_name}: prBoundary starts at {_at(box.left, box.bottom, layout.dbu)}, "
            f"not at the origin")
    return box


def _tracks(abstract: Abstract, pin: str, template: Template) -> list[float]:
    """Metal2 tracks that any rectangle of the pin spans in x."""
    dbu = abstract.dbu
    width_um = round(abstract.width * dbu, 6)
    spans = [(round(piece.bbox().left * dbu, 6), round(piece.bbox().right * dbu, 6))
             for port in abstract.pins[pin] for polygons in port.values()
             for polygon in polygons for piece in polygon.decompose_convex()]

    tracks = set()
    for left, right in spans:
        tracks.update(template.tracks_covered(left, right, width_um))
    if tracks:
        return sorted(tracks)

    left, right = min(span[0] for span in spans), max(span[1] for span in spans)
    try:
        template.check_pin(pin, left, right, width_um)
    except TemplateError as error:
        raise LefError(f"{abstract.name}: {error}") from None
    raise LefError(
        f"{abstract.name}: pin {pin} spans a Metal2 track only between its pieces, "
        f"none of which covers one")


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

class _Nets:
    """Connected metal of one cell, named by the labels inside its pin shapes."""

    def __init__(self, layout: db.Layout, top: db.Cell, cell_name: str):
        self.cell_name = cell_name
        self.dbu = layout.dbu
        self.pieces = []            # (layer name, merged polygon)
        self.parent = []
        self.labels = {}            # root piece -> pin name

        by_layer = {}
        for metal in METALS:
            drawn = _region(layout, top, metal.drawing) + _region(layout, top, metal.pin)
            by_layer[metal.name] = []
            for polygon in _sorted_polygons(drawn.merged()):
                by_layer[metal.name].append(len(self.pieces))
                self.pieces.append((metal.name, polygon))
                self.parent.append(len(self.parent))

        self._join_vias(_region(layout, top, VIA1), by_layer)
        for metal in METALS:
            self._attach_labels(layout, top, metal, by_layer[metal.name])

    # union of pieces joined by metal or Via1
    def _root(self, piece: int) -> int:
        while self.parent[piece] != piece:
            self.parent[piece] = self.parent[self.parent[piece]]
            piece = self.parent[piece]
        return piece

    def _join(self, first: int, second: int) -> None:
        first, second = self._root(first), self._root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def _join_vias(self, vias: db.Region, by_layer: dict) -> None:
        for via in _sorted_polygons(vias.merged()):
            cut = db.Region(via)
            touched = [piece for name in ("Metal1", "Metal2") for piece in by_layer[name]
                       if not db.Region(self.pieces[piece][1]).interacting(cut).is_empty()]
            for piece in touched[1:]:
                self._join(touched[0], piece)

    def _attach_labels(self, layout: db.Layout, top: db.Cell, metal: MetalLayer,
                       pieces: list) -> None:
        pin_shapes = _sorted_polygons(_region(layout, top, metal.pin).merged())
        labelled = set()
        for text in _texts(layout, top, metal.text):
            point = db.Point(text.x, text.y)
            where = f"label {text.string} at {_at(text.x, text.y, self.dbu)}"
            holders = [index for index, shape in enumerate(pin_shapes) if shape.inside(point)]
            if not holders:
                raise LefError(
                    f"{self.cell_name}: {where} lies outside every {metal.name} pin shape "
                    f"({_layer_name(metal.pin)})")
            labelled.update(holders)
            piece = next(piece for piece in pieces if self.pieces[piece][1].inside(point))
            self._name(self._root(piece), text.string, where)

        for index, shape in enumerate(pin_shapes):
            if index not in labelled:
                box = shape.bbox()
                raise LefError(
                    f"{self.cell_name}: {metal.name} pin shape at "
                    f"{_at(box.left, box.bottom, self.dbu)} carries no label "
                    f"({_layer_name(metal.text)})")

    def _name(self, root: int, name: str, where: str) -> None:
        known = self.labels.get(root)
        if known is not None and known != name:
            raise LefError(f"{self.cell_name}: {where} shorts pins {known} and {name}")
        self.labels[root] = name

    # pins and obstructions
    def names(self) -> list[str]:
        return sorted(set(self.labels.values()))

    def ports(self, name: str) -> list[dict]:
        roots = [root for root, label in self.labels.items() if label == name]
        ports = [self._layers(lambda piece, root=root: self._root(piece) == root)
                 for root in roots]
        return sorted(ports, key=_port_key)

    def obstructions(self) -> dict:
        return self._layers(lambda piece: self._root(piece) not in self.labels)

    def _layers(self, keep) -> dict:
        layers = {}
        for piece, (layer, polygon) in enumerate(self.pieces):
            if keep(piece):
                layers.setdefault(layer, []).append(polygon)
        return layers


def _region(layout: db.Layout, top: db.Cell, layer: tuple) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _texts(layout: db.Layout, top: db.Cell, layer: tuple) -> list:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = list(db.Texts(top.begin_shapes_rec(index)).each())
    return sorted(texts, key=lambda text: (text.string, text.x, text.y))


def _sorted_polygons(region: db.Region) -> list:
    return sorted(region.each(), key=_polygon_key)


def _polygon_key(polygon) -> tuple:
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top, polygon.to_s())


def _port_key(port: dict) -> tuple:
    return tuple((layer, [_polygon_key(polygon) for polygon in port[layer]])
                 for layer in sorted(port))


# ---------------------------------------------------------------------------
# LEF text
# ---------------------------------------------------------------------------

def _header() -> list[str]:
    return [f"VERSION {LEF_VERSION} ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def site_lef(template: Template = ED_HV) -> str:
    lines = _header() + [
        f"SITE {template.site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_number(template.site_width_um)} BY {_number(template.height_um)} ;",
        f"END {template.site_name}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def macro_lef(abstract: Abstract, cell: Cell, template: Template = ED_HV) -> str:
    dbu = abstract.dbu
    lines = _header() + [
        f"MACRO {cell.name}",
        f"  CLASS {cell.lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(abstract.width, dbu)} BY {_um(abstract.height, dbu)} ;",
    ]
    if cell.row:
        lines += ["  SYMMETRY X Y ;", f"  SITE {template.site_name} ;"]

    for pin in cell.pins:
        lines += [
            f"  PIN {pin.name}",
            f"    DIRECTION {pin.direction} ;",
            f"    USE {pin.use} ;",
        ]
        if pin.use in RAIL_USES:
            lines.append("    SHAPE ABUTMENT ;")
        for port in abstract.pins[pin.name]:
            lines.append("    PORT")
            lines += _shapes(port, dbu, "      ")
            lines.append("    END")
        lines.append(f"  END {pin.name}")

    if abstract.obs:
        lines.append("  OBS")
        lines += _shapes(abstract.obs, dbu, "    ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def _shapes(layers: dict, dbu: float, indent: str) -> list[str]:
    lines = []
    for metal in METALS:
        if metal.name not in layers:
            continue
        lines.append(f"{indent}LAYER {metal.name} ;")
        lines += sorted(_shape_lines(layers[metal.name], dbu, indent + "  "), key=_shape_order)
    return lines


def _shape_lines(polygons: list, dbu: float, indent: str) -> list[str]:
    """Rectangles, or POLYGON for a piece that no box describes."""
    lines = []
    for polygon in polygons:
        for piece in polygon.decompose_convex():
            if piece.is_box():
                box = piece.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(_um(value, dbu) for value in corners)} ;")
            else:
                points = " ".join(f"{_um(point.x, dbu)} {_um(point.y, dbu)}"
                                  for point in piece.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def _shape_order(line: str) -> tuple:
    words = line.split()
    return (words[0] != "RECT", [float(word) for word in words[1:-1]])


def _um(value: int, dbu: float) -> str:
    """Database units as um, refused where 3 decimals can't hold them."""
    um = round(value * dbu, 6)
    if abs(um / LEF_GRID_UM - round(um / LEF_GRID_UM)) > 1e-6:
        raise LefError(f"coordinate {um} um is off the {LEF_GRID_UM} um LEF grid")
    return _number(um)


def _number(value: float) -> str:
    text = f"{value + 0.0:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _at(x: int, y: int, dbu: float) -> str:
    return f"({_number(round(x * dbu, 6))}, {_number(round(y * dbu, 6))})"


def _layer_name(layer: tuple) -> str:
    return f"{layer[0]}/{layer[1]}"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def summary(abstract: Abstract) -> str:
    dbu = abstract.dbu
    parts = [f"{abstract.name}  {_um(abstract.width, dbu)} x {_um(abstract.height, dbu)} um"]
    for pin, tracks in sorted(abstract.tracks.items()):
        noun = "track" if len(tracks) == 1 else "tracks"
        parts.append(f"{pin}: {len(tracks)} {noun} ({', '.join(_number(x) for x in tracks)})")
    return "  ".join(parts)


def build(names: list[str], gds_dir: Path, out_dir: Path,
          template: Template = ED_HV, cells: dict = CELLS) -> list[str]:
    """Check every cell, then write the site and the macros; return the summaries."""
    errors = []
    files = {f"{template.site_name}.lef": site_lef(template)}
    lines = []
    for name in names:
        cell = cells.get(name)
        if cell is None:
            errors.append(f"{name}: no such cell in cells.py")
            continue
        try:
            abstract = read_cell(gds_dir / f"{name}.gds", cell, template)
            files[f"{name}.lef"] = macro_lef(abstract, cell, template)
        except LefError as error:
            message = str(error)
            errors.append(message if message.startswith(f"{name}: ") else f"{name}: {message}")
            continue
        lines.append(summary(abstract))
    if errors:
        raise LefError("\n".join(errors))

    out_dir.mkdir(parents=True, exist_ok=True)
    for file_name, text in sorted(files.items()):
        write_atomic(out_dir / file_name, text)
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edris.lef",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    parser.add_argument("cells", nargs="*", metavar="CELL")
    options = parser.parse_args(argv)

    names = options.cells or sorted(CELLS)
    try:
        lines = build(names, options.gds_dir, options.out)
    except LefError as error:
        for line in str(error).splitlines():
            print(f"lef: error: {line}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
