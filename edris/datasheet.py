# ---------------------------------------------------------------------------
# datasheet.py -- ed_hv cells against their sg13g2_stdcell counterparts
# ---------------------------------------------------------------------------
"""Area and delay of every ed_hv cell beside its sg13g2_stdcell cell.

    python -m edris.datasheet --liberty FILE --kit-liberty FILE --slew NS --load PF [CELL ...]
    python -m edris.datasheet --leakage CELL --liberty FILE [--liberty FILE ...]

The first form prints a reStructuredText list-table, then one sentence per
cell with a width target. Each delay is the greatest cell_rise or cell_fall
over the named inputs to the output, interpolated bilinearly at the slew
and load. A slew or load outside any table used, a cell missing from either
Liberty or from edris/cells.py, or an area off the cell's width and height,
is an error and nothing is printed.

The second form prints a list-table of the cell's leakage_power states, one
column for each Liberty (a corner), and a last row with each corner's
greatest leakage and every state within 1 % of it.
Every input state must have exactly one leakage_power group at every corner.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edris import expression, liberty
from edris.cells import CELLS
from edris.charz.function import Function, when
from edris.expression import ExpressionError
from edris.liberty import Group, LibertyError
from edris.template import ED_HV

PROGRAM = "edris.datasheet"


class DatasheetError(ValueError):
    """A figure that can't be taken as asked."""


# ---------------------------------------------------------------------------
# Cells and their counterparts
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    cell:   str
    kit:    tuple                   # kit cells; empty where the kit has none
    output: str   = ""              # empty for a cell without a delay
    inputs: tuple = ()
    absent: str   = ""              # why the kit has no counterpart


ROWS = (
    Row("ed_hv_inv_1",   ("sg13g2_inv_1",),   "Y", ("A",)),
    Row("ed_hv_inv_4",   ("sg13g2_inv_4",),   "Y", ("A",)),
    Row("ed_hv_buf_2",   ("sg13g2_buf_2",),   "X", ("A",)),
    Row("ed_hv_nand2_1", ("sg13g2_nand2_1",), "Y", ("A", "B")),
    Row("ed_hv_nor2_1",  ("sg13g2_nor2_1",),  "Y", ("A", "B")),
    Row("ed_hv_mux2_1",  ("sg13g2_mux2_1",),  "X", ("A0", "A1", "S")),
    Row("ed_hv_xor3_1",  ("sg13g2_xor2_1",),  "X", ("A", "B")),
    Row("ed_hv_dfrbp_1", ("sg13g2_dfrbp_1",), "Q", ("CLK",)),
    Row("ed_hv_tie",     ("sg13g2_tiehi", "sg13g2_tielo")),
    Row("ed_hv_tap",     (), absent="the kit has no tap cell"),
    Row("ed_hv_fill",    ("sg13g2_fill_1",)),
    Row("ed_hv_hdrsw_8", (), absent="the kit has no header switch"),
)

# width targets in um
TARGETS = {
    "ed_hv_inv_4":   4.0,
    "ed_hv_buf_2":   3.0,
    "ed_hv_nand2_1": 2.5,
    "ed_hv_nor2_1":  2.5,
    "ed_hv_tie":     1.5,
}

# one sentence for each cell wider than its target
REASONS: dict[str, str] = {
    "ed_hv_buf_2":   "Its four contact columns and three gates need 3.15 um at Cnt.a, Cnt.f, "
                     "Gat.a3 and the 0.18 um Activ margin, which rounds up to seven sites.",
    "ed_hv_nand2_1": "A drive-1 NMOS stack needs 2.0 um devices, while pSD.j1 from the tie band "
                     "holds the NMOS row to 1.38 um, so each stack is two fingers and the cell "
                     "has five columns and four gates like ed_hv_inv_4.",
    "ed_hv_nor2_1":  "A drive-1 PMOS stack needs 3.8 um devices, while pSD.i1 from the pSD's "
                     "edge at the cell top holds the PMOS row to 1.93 um, so each stack is two "
                     "fingers and the cell has five columns and four gates like ed_hv_inv_4.",
}


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}      # to ns
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0}                              # to pF

SLEW_AXES = ("input_net_transition",)
LOAD_AXES = ("total_output_net_capacitance",)


def time_scale(library: Group) -> float:
    """ns per time unit of the library."""
    text = library.get("time_unit")
    found = re.fullmatch(r"\s*(1|10|100)\s*([a-z]+)\s*", (text or "").lower())
    if not found or found.group(2) not in TIME_UNITS:
        raise library.error(f"time_unit '{text}' is not read (1, 10 or 100 of fs, ps, ns, us)")
    return int(found.group(1)) * TIME_UNITS[found.group(2)]


def load_scale(library: Group) -> float:
    """pF per capacitive load unit of the library."""
    attribute = library.values_of("capacitive_load_unit")
    values = [value.strip().lower() for value in attribute.values] if attribute else []
    if len(values) != 2 or values[0] not in ("1", "10", "100") or values[1] not in LOAD_UNITS:
        raise library.error(f"capacitive_load_unit {values or 'missing'} is not read (1, 10 or 100 of ff, pf)")
    return int(values[0]) * LOAD_UNITS[values[1]]


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def _bracket(index: list[float], value: float, what: str, group: Group) -> tuple[int, int, float]:
    """Entries either side of value in index, and its fraction of the way up."""
    low, high = index[0], index[-1]
    slack = 1e-9 * max(abs(low), abs(high))
    if value < low - slack or value > high + slack:
        raise group.error(f"{group.kind}: {what} {value:g} lies outside the table's {low:g} to {high:g}")
    if len(index) == 1:
        return 0, 0, 0.0
    value = min(max(value, low), high)
    lower = 0
    while lower < len(index) - 2 and value > index[lower + 1]:
        lower += 1
    return lower, lower + 1, (value - index[lower]) / (index[lower + 1] - index[lower])


def _between(start: float, end: float, fraction: float) -> float:
    return start + fraction * (end - start)


def delay_at(group: Group, library: Group, slew: float, load: float) -> float:
    """A delay table at slew (ns) and load (pF), in ns."""
    axes  = liberty.table_axes(group, library)
    shape = liberty.table(group, library)
    if len(axes) == 2 and axes[0] in SLEW_AXES and axes[1] in LOAD_AXES:
        slews, loads, values = shape.index_1, shape.index_2, shape.values
    elif len(axes) == 2 and axes[0] in LOAD_AXES and axes[1] in SLEW_AXES:
        slews, loads = shape.index_2, shape.index_1
        values = [list(column) for column in zip(*shape.values)]
    else:
        raise group.error(f"{group.kind}: axes {axes or 'scalar'} are not input slew and output load")

    time, capacitance = time_scale(library), load_scale(library)
    first, second, across = _bracket([entry * time for entry in slews], slew, "slew (ns)", group)
    left, right, up = _bracket([entry * capacitance for entry in loads], load, "load (pF)", group)
    below = _between(values[first][left], values[first][right], up)
    above = _between(values[second][left], values[second][right], up)
    return _between(below, above, across) * time


# ---------------------------------------------------------------------------
# Figures of one cell
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Delay:
    value: float                    # ns
    pin:   str                      # worst input
    edge:  str                      # rise or fall, of the output


def worst_delay(library: Group, name: str, output: str, inputs: tuple, slew: float,
                load: float) -> Delay:
    """Greatest cell_rise or cell_fall from any of inputs to output."""
    pin = liberty.find_pin(liberty.find_cell(library, name), output)
    worst = None
    for source in inputs:
        edges = set()
        for timing in liberty.timings(pin):
            if source not in (timing.get("related_pin") or "").split():
                continue
            for edge in ("rise", "fall"):
                group = timing.group(f"cell_{edge}")
                if group is None:
                    continue
                edges.add(edge)
                value = delay_at(group, library, slew, load)
                if worst is None or value > worst.value:
                    worst = Delay(value, source, edge)
        if edges != {"rise", "fall"}:
            missing = " and ".join(sorted({"rise", "fall"} - edges))
            raise pin.error(f"cell {name}: no cell_{missing} from {source} to {output}")
    return worst


def width_um(name: str) -> float:
    if name not in CELLS:
        raise DatasheetError(f"cell {name} is not in edris/cells.py")
    return ED_HV.width_um(CELLS[name].sites)


def area_um2(library: Group, name: str) -> float:
    cell = liberty.find_cell(library, name)
    text = cell.get("area")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise cell.error(f"cell {name}: area '{text}' is not a number")


@dataclass(frozen=True)
class Figures:
    row:        Row
    width:      float
    area:       float
    kit_areas:  tuple
    delay:      Delay | None
    kit_delay:  Delay | None


def figures(row: Row, library: Group, kit: Group, slew: float, load: float) -> Figures:
    width = width_um(row.cell)
    area  = area_um2(library, row.cell)
    drawn = width * ED_HV.height_um * CELLS[row.cell].rows
    if abs(area - drawn) > 1e-4:
        raise DatasheetError(f"cell {row.cell}: Liberty area {area} um2 is not its {width} um"
                             f" width times its height ({drawn:.4f} um2)")
    kit_areas = tuple(area_um2(kit, name) for name in row.kit)
    delay = kit_delay = None
    if row.output:
        delay = worst_delay(library, row.cell, row.output, row.inputs, slew, load)
        kit_delay = worst_delay(kit, row.kit[0], row.output, row.inputs, slew, load)
    return Figures(row, width, area, kit_areas, delay, kit_delay)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

HEADER = ("Cell", "Width (um)", "Area (um2)", "Kit cell", "Kit area (um2)", "Ratio",
          "Arc", "ed_hv 3.3 V (ns)", "Kit 1.2 V (ns)")
WIDTHS = "15 7 7 17 10 6 12 13 13"


def _delay_text(delay: Delay | None, several: bool) -> str:
    if delay is None:
        return "none"
    where = f"{delay.pin}, {delay.edge}" if several else delay.edge
    return f"{delay.value:.4f} ({where})"


def cells_of(figure: Figures) -> list[str]:
    row = figure.row
    if row.kit:
        kit_cell  = " and ".join(row.kit)
        kit_area  = " + ".join(f"{area:.2f}" for area in figure.kit_areas)
        ratio     = f"{figure.area / sum(figure.kit_areas):.2f}"
    else:
        kit_cell, kit_area, ratio = f"none ({row.absent})", "none", "none"
    arc = f"{', '.join(row.inputs)} to {row.output}" if row.output else "none"
    several = len(row.inputs) > 1
    return [row.cell, f"{figure.width:.2f}", f"{figure.area:.2f}", kit_cell, kit_area, ratio, arc,
            _delay_text(figure.delay, several), _delay_text(figure.kit_delay, several)]


def table_text(rows: list[Figures]) -> str:
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for entries in [list(HEADER)] + [cells_of(figure) for figure in rows]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines)


def target_notes(rows: list[Figures]) -> list[str]:
    notes = []
    for figure in rows:
        name, target = figure.row.cell, TARGETS.get(figure.row.cell)
        if target is None:
            continue
        if figure.width <= target + 1e-9:
            notes.append(f"{name} is {figure.width:.2f} um wide, within its {target:.1f} um target.")
            continue
        reason = REASONS.get(name, f"REASON MISSING: why {name} misses its width target is not yet stated.")
        notes.append(f"{name} is {figure.width:.2f} um wide against its {target:.1f} um target. {reason}")
    return notes


def build(liberty_path: Path, kit_path: Path, slew: float, load: float,
          names: list[str] | None = None) -> str:
    if not (slew > 0 and load > 0):
        raise DatasheetError(f"slew {slew} ns and load {load} pF must both be positive")
    chosen = [row for row in ROWS if not names or row.cell in names]
    unknown = sorted(set(names or []) - {row.cell for row in ROWS})
    if unknown:
        raise DatasheetError(f"no datasheet row for {', '.join(unknown)}")

    library, kit = liberty.read(liberty_path), liberty.read(kit_path)
    rows = [figures(row, library, kit, slew, load) for row in chosen]
    return "\n\n".join([table_text(rows)] + target_notes(rows)) + "\n"


# ---------------------------------------------------------------------------
# Leakage states
# ---------------------------------------------------------------------------

POWER_UNITS = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9}      # to pW


def power_scale(library: Group) -> float:
    """pW per leakage power unit of the library."""
    text = library.get("leakage_power_unit")
    found = re.fullmatch(r"\s*(1|10|100)\s*([a-z]+)\s*", (text or "").lower())
    if not found or found.group(2) not in POWER_UNITS:
        raise library.error(f"leakage_power_unit '{text}' is not read (1, 10 or 100 of fW, pW, "
                            f"nW, uW, mW)")
    return int(found.group(1)) * POWER_UNITS[found.group(2)]


@dataclass(frozen=True)
class Leakage:
    corner: str
    states: tuple                   # (when, pW), first input the most significant


def input_states(name: str) -> list[dict]:
    if name not in CELLS:
        raise DatasheetError(f"cell {name} is not in edris/cells.py")
    inputs = CELLS[name].signal_pins("INPUT")
    if not inputs:
        raise DatasheetError(f"cell {name} has no input, so no leakage state to tell apart")
    return Function(inputs, CELLS[name].functions).states()


def leakage_states(library: Group, name: str) -> Leakage:
    """Every input state's leakage_power of the cell, in pW."""
    corner = library.get("default_operating_conditions")
    if not corner:
        raise library.error("no default_operating_conditions to name the corner by")
    cell   = liberty.find_cell(library, name)
    states = input_states(name)
    scale  = power_scale(library)
    found  = [None] * len(states)
    for group in cell.children("leakage_power"):
        where = f"cell {name}: leakage_power"
        condition, text = group.get("when"), group.get("value")
        if condition is None:
            raise group.error(f"{where} without a when condition")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise group.error(f"{where} of {condition}: value '{text}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise group.error(f"{where} of {condition}: value {text} is not a power")
        try:
            tree = expression.parse(condition, f"{where} when")
        except ExpressionError as error:
            raise group.error(str(error)) from None
        unknown = sorted(expression.names(tree) - set(states[0]))
        if unknown:
            raise group.error(f"{where} when '{condition}': {', '.join(unknown)} is not an input")
        covered = [k for k, state in enumerate(states) if expression.evaluate(tree, state)]
        if len(covered) != 1:
            raise group.error(f"{where} when '{condition}' holds in {len(covered)} input "
                              f"states, not one")
        if found[covered[0]] is not None:
            raise group.error(f"{where} when '{condition}': its state is given twice")
        found[covered[0]] = (condition, value * scale)

    missing = [when(state) for state, entry in zip(states, found) if entry is None]
    if missing:
        raise cell.error(f"cell {name} at {corner}: no leakage_power for {', '.join(missing)}")
    return Leakage(corner, tuple(found))


def power_text(value: float) -> str:
    """Three significant figures, never in exponent form."""
    if value == 0:
        return "0"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


# States within the rebuilt tolerance of the greatest can't be told apart
LEAKAGE_TIE = 0.01


def worst_states(leakage: Leakage) -> tuple[str, list[str]]:
    """The greatest leakage as printed, and every state within LEAKAGE_TIE of it."""
    if not leakage.states:
        raise DatasheetError(f"{leakage.corner}: no leakage state to pick from")
    top = max(value for _, value in leakage.states)
    return power_text(top), [condition for condition, value in leakage.states
                             if value >= top * (1 - LEAKAGE_TIE)]


def leakage_table(name: str, corners: list[Leakage]) -> str:
    if not corners:
        raise DatasheetError(f"cell {name}: no Liberty to take leakage from")
    names = [leakage.corner for leakage in corners]
    if len(set(names)) != len(names):
        raise DatasheetError(f"cell {name}: corner given twice among {', '.join(names)}")

    rows = [["State (when)"] + [f"{corner} (pW)" for corner in names]]
    for k, (condition, _) in enumerate(corners[0].states):
        rows.append([condition] + [power_text(leakage.states[k][1]) for leakage in corners])
    worst = []
    for leakage in corners:
        top, states = worst_states(leakage)
        worst.append(f"{top} ({', '.join(states)})")
    rows.append(["greatest"] + worst)

    widths = " ".join(["28"] + [str(72 // len(corners))] * len(corners))
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for entries in rows:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def build_leakage(name: str, paths: list[Path]) -> str:
    return leakage_table(name, [leakage_states(liberty.read(path), name) for path in paths])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {PROGRAM}", description=__doc__.splitlines()[0])
    parser.add_argument("--liberty",     type=Path,  required=True, action="append", metavar="FILE",
                        help="the ed_hv Liberty; one per corner with --leakage")
    parser.add_argument("--kit-liberty", type=Path,  metavar="FILE")
    parser.add_argument("--slew",        type=float, metavar="NS")
    parser.add_argument("--load",        type=float, metavar="PF")
    parser.add_argument("--leakage",     metavar="CELL",
                        help="print the leakage states of CELL at every corner instead")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    options = parser.parse_args(argv)

    kit_options = (options.kit_liberty, options.slew, options.load)
    if options.leakage and (options.cells or any(value is not None for value in kit_options)):
        parser.error("--leakage takes only --liberty files")
    if not options.leakage and (len(options.liberty) != 1 or None in kit_options):
        parser.error("the kit table needs one --liberty, --kit-liberty, --slew and --load")

    try:
        if options.leakage:
            text = build_leakage(options.leakage, options.liberty)
        else:
            text = build(options.liberty[0], options.kit_liberty, options.slew, options.load,
                         options.cells)
    except (DatasheetError, LibertyError) as error:
        for line in str(error).splitlines():
            print(f"{PROGRAM}: {line}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
