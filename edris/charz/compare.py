# ---------------------------------------------------------------------------
# compare.py -- a rebuilt Liberty against the committed one
# ---------------------------------------------------------------------------
"""python -m edris.charz.compare [--subset] COMMITTED BUILT [COMMITTED BUILT ...]

Every table and figure of each committed cell is compared with the rebuilt
file, entry by entry. Delays and slews may move by 1 % or 0.5 ps, energy,
leakage and pin capacitance by 1 %, and a constraint by the resolution of
its search (10 % of the value or 4 ps), which bounds its final bracket.
A capacitance range is compared at both ends. The largest move of each
kind is printed as a share of its tolerance. A table or figure that one
file has and the other lacks, a changed index or a file that can't be read
fails; a cell that only the rebuilt file holds is listed as new and not
compared.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from edris import liberty
from edris.charz import constraints, search
from edris.liberty import Group, LibertyError

DELAY_SHARE   = 0.01
DELAY_FLOOR   = 0.0005          # ns
FIGURE_SHARE  = 0.01

KINDS = {
    "cell_rise":        "delay",
    "cell_fall":        "delay",
    "rise_transition":  "slew",
    "fall_transition":  "slew",
    "rise_power":       "energy",
    "fall_power":       "energy",
    "rise_constraint":  "constraint",
    "fall_constraint":  "constraint",
}
FIGURES = {
    "cell_leakage_power": "leakage",
    "capacitance":        "capacitance",
    "rise_capacitance":   "capacitance",
    "fall_capacitance":   "capacitance",
}
RANGES = {
    "rise_capacitance_range": "capacitance",
    "fall_capacitance_range": "capacitance",
}
ORDER = ("delay", "slew", "energy", "constraint", "leakage", "capacitance")


class CompareError(ValueError):
    """A rebuilt Liberty that can't be set against the committed one."""


def tolerance(kind: str, committed: float) -> float:
    if kind in ("delay", "slew"):
        return max(DELAY_SHARE * abs(committed), DELAY_FLOOR)
    if kind == "constraint":
        return max(search.RESOLUTION_SHARE * abs(committed), constraints.FLOOR_NS)
    return FIGURE_SHARE * abs(committed)


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------

def _timing_name(group: Group) -> str:
    parts = [group.get("related_pin", "?"), group.get("timing_type", "combinational")]
    if group.get("when") is not None:
        parts.append(f"when {group.get('when')}")
    return f"{group.kind} ({', '.join(parts)})"


def entries(library: Group) -> dict:
    """(cell, place) -> (kind, index_1, index_2, values) of every compared entry."""
    found = {}

    def add(cell: str, place: str, item: tuple) -> None:
        if (cell, place) in found:
            raise CompareError(f"{library.file}: {cell} {place} is given twice")
        found[(cell, place)] = item

    def walk(cell: str, group: Group, place: str) -> None:
        for name, kind in FIGURES.items():
            if group.get(name) is not None:
                add(cell, f"{place}{name}", (kind, [], [], [[_number(group, name)]]))
        for name, kind in RANGES.items():
            if group.values_of(name) is not None:
                add(cell, f"{place}{name}", (kind, [], [], [list(liberty.span(group, name))]))
        if group.kind == "leakage_power":
            add(cell, f"{place}value", ("leakage", [], [], [[_number(group, "value")]]))
        for child in group.groups:
            if child.kind in KINDS:
                table = liberty.table(child, library)
                add(cell, f"{place}{child.kind}",
                    (KINDS[child.kind], table.index_1, table.index_2, table.values))
                continue
            if child.kind == "pin":
                label = f"pin {child.name}/"
            elif child.kind in ("timing", "internal_power"):
                label = f"{_timing_name(child)}/"
            elif child.kind == "leakage_power":
                label = f"leakage_power ({child.get('when', 'no when')})/"
            else:
                label = f"{child.kind}/"
            walk(cell, child, place + label)

    for cell in liberty.cells(library):
        walk(cell.name, cell, "")
    return found


def _number(group: Group, name: str) -> float:
    text = group.get(name)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise group.error(f"{name} '{text}' is not a number") from None


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass
class Worst:
    share:     float = 0.0          # of the tolerance
    where:     str   = ""
    committed: float = 0.0
    built:     float = 0.0


@dataclass
class Result:
    worst:    dict                  # kind -> Worst
    failures: list
    new:      list                  # cells of the rebuilt file alone

    @property
    def passed(self) -> bool:
        return not self.failures


def compare(committed: Group, built: Group, subset: bool = False) -> Result:
    """With subset, only the cells of the rebuilt file are compared (a run
    that named some cells); a committed cell it lacks is then no failure."""
    old, new = entries(committed), entries(built)
    old_cells = {cell.name for cell in liberty.cells(committed)}
    new_cells = {cell.name for cell in liberty.cells(built)}
    if subset:
        old_cells &= new_cells
    worst = {kind: Worst() for kind in ORDER}
    failures = [f"{name}: not in the rebuilt file" for name in sorted(old_cells - new_cells)]

    for key in sorted(set(old) | set(new)):
        cell, place = key
        if cell not in old_cells or cell not in new_cells:
            continue
        if key not in new:
            failures.append(f"{cell} {place}: not in the rebuilt file")
            continue
        if key not in old:
            failures.append(f"{cell} {place}: not in the committed file")
            continue
        kind, index_1, index_2, values = old[key]
        _, built_1, built_2, built_values = new[key]
        if (index_1, index_2) != (built_1, built_2):
            failures.append(f"{cell} {place}: the indices differ")
            continue
        for row, (was, now) in enumerate(zip(values, built_values)):
            for column, (a, b) in enumerate(zip(was, now)):
                share = abs(b - a) / tolerance(kind, a) if tolerance(kind, a) else (
                    0.0 if a == b else float("inf"))
                where = f"{cell} {place}" + (f" [{row}][{column}]" if index_1 else "")
                if share > worst[kind].share:
                    worst[kind] = Worst(share, where, a, b)
                if share > 1:
                    failures.append(f"{where}: {b:.6g} against {a:.6g}, "
                                    f"{share:.2f} times the tolerance")
    return Result(worst, failures, sorted(new_cells - old_cells))


def report(committed: Path, built: Path, result: Result) -> list[str]:
    lines = [f"{built} against {committed}:"]
    for kind in ORDER:
        entry = result.worst[kind]
        if entry.where:
            lines.append(f"  {kind:<12} {entry.share:6.3f} of its tolerance at {entry.where} "
                         f"({entry.built:.6g} against {entry.committed:.6g})")
        else:
            lines.append(f"  {kind:<12} {entry.share:6.3f}")
    if result.new:
        lines.append(f"  new cells, not compared: {', '.join(result.new)}")
    lines += [f"  FAIL {failure}" for failure in result.failures]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edris.charz.compare",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", type=Path, metavar="COMMITTED BUILT")
    parser.add_argument("--subset", action="store_true",
                        help="compare only the cells that the rebuilt file holds")
    options = parser.parse_args(argv)
    if len(options.files) % 2:
        parser.error("give the files in pairs, the committed one first")

    failed = False
    for committed, built in zip(options.files[::2], options.files[1::2]):
        try:
            result = compare(liberty.read(committed), liberty.read(built), options.subset)
        except (LibertyError, CompareError, OSError) as error:
            print(f"edris.charz.compare: {error}", file=sys.stderr)
            return 2
        print("\n".join(report(committed, built, result)))
        failed |= not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
