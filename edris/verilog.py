# ---------------------------------------------------------------------------
# verilog.py -- Verilog cell models written from the Liberty
# ---------------------------------------------------------------------------
"""Verilog models of combinational cells, taken from a Liberty file.

    python -m edris.verilog --liberty FILE --out DIR [CELL ...]

Writes DIR/CELL.v for every cell of the Liberty, or for the cells named.
Each output gets an assign from its Liberty function and each timing group
one specify path, with the cell_rise and cell_fall delays at the middle
entry of their tables. Every cell is read and checked before any file is
written: one error leaves the output folder as it was.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edris import expression as logic
from edris import liberty
from edris.expression import ExpressionError
from edris.files import write_atomic
from edris.liberty import Group, LibertyError

PROGRAM = "edris.verilog"


class VerilogError(ValueError):
    """A cell that this generator can't model."""


# ---------------------------------------------------------------------------
# Boolean expressions
# ---------------------------------------------------------------------------

def expression(text: str, known: list[str], what: str, noun: str = "an input") -> str:
    """A Liberty boolean expression written as Verilog, over known pins only."""
    try:
        tree = logic.parse(text, what)
    except ExpressionError as error:
        raise VerilogError(str(error)) from None
    unknown = sorted(logic.names(tree) - set(known))
    if unknown:
        raise VerilogError(f"{what} '{text}': {', '.join(unknown)} is not {noun} of the cell")
    return logic.verilog(tree)


# ---------------------------------------------------------------------------
# Delays
# ---------------------------------------------------------------------------

TRANSITION = "input_net_transition"
LOAD       = "total_output_net_capacitance"

TIME_UNITS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0, "10ns": 10.0, "100ns": 100.0,
              "1us": 1000.0}
LOAD_UNITS = {"ff": 0.001, "pf": 1.0}


@dataclass(frozen=True)
class Point:
    """The table entry the specify delays are read at, in ns and pF."""
    transition: float
    load:       float


@dataclass(frozen=True)
class Arc:
    related:   str
    output:    str
    condition: str | None
    rise:      float            # ns
    fall:      float            # ns
    point:     Point


def _units(library: Group) -> tuple[float, float]:
    """ns per Liberty time unit and pF per Liberty load unit."""
    time = library.get("time_unit")
    if time is None or time.replace(" ", "").lower() not in TIME_UNITS:
        raise VerilogError(f"library {library.name}: time_unit {time!r} is not one of {', '.join(TIME_UNITS)}")
    load = library.values_of("capacitive_load_unit")
    if load is None or len(load.values) != 2 or load.values[1].lower() not in LOAD_UNITS:
        raise VerilogError(f"library {library.name}: capacitive_load_unit is missing or not in ff or pf")
    try:
        scale = float(load.values[0])
    except ValueError:
        raise VerilogError(f"library {library.name}: capacitive_load_unit ({', '.join(load.values)})"
                           " does not start with a number")
    return TIME_UNITS[time.replace(" ", "").lower()], scale * LOAD_UNITS[load.values[1].lower()]


def _middle(group: Group, library: Group, units: tuple[float, float]) -> tuple[float, Point]:
    """Delay at the middle entry of a cell_rise or cell_fall table."""
    table = liberty.table(group, library)
    axes  = liberty.table_axes(group, library)
    if sorted(axes) != sorted([TRANSITION, LOAD]):
        raise VerilogError(f"{group.kind} ({group.name}) at line {group.line}: axes {', '.join(axes) or 'none'},"
                           f" not {TRANSITION} and {LOAD}")
    row    = len(table.index_1) // 2
    column = len(table.index_2) // 2
    at     = {axes[0]: table.index_1[row], axes[1]: table.index_2[column]}
    ns, pf = units
    return table.values[row][column] * ns, Point(at[TRANSITION] * ns, at[LOAD] * pf)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    name:    str
    outputs: list[str]
    inputs:  list[str]
    assigns: list[tuple[str, str]]
    arcs:    list[Arc]


SEQUENTIAL = ("ff", "latch", "statetable", "ff_bank", "latch_bank")
ARC_TYPES  = (None, "combinational")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def read_cell(cell: Group, library: Group) -> Model:
    """Ports, functions and delays of one combinational cell."""
    if not IDENTIFIER.fullmatch(cell.name):
        raise VerilogError(f"{cell.name}: not a plain Verilog name")
    held = [kind for kind in SEQUENTIAL if cell.children(kind)]
    if held:
        raise VerilogError(f"{cell.name}: {held[0]} group in the cell; sequential cells are not modelled")

    # ports
    outputs, inputs = [], []
    for pin in liberty.pins(cell):
        if len(pin.names) != 1:
            raise VerilogError(f"{cell.name}: pin ({', '.join(pin.names)}) at line {pin.line} names more than one pin")
        if not IDENTIFIER.fullmatch(pin.name):
            raise VerilogError(f"{cell.name}: pin {pin.name} is not a plain Verilog name")
        direction = pin.get("direction")
        if direction == "output":
            outputs.append(pin)
        elif direction == "input":
            inputs.append(pin)
        else:
            raise VerilogError(f"{cell.name}: pin {pin.name} has direction {direction!r}, not input or output")
    input_names = [pin.name for pin in inputs]
    all_names   = [pin.name for pin in outputs] + input_names

    # functions
    assigns = []
    for pin in outputs:
        function = pin.get("function")
        if function is None:
            raise VerilogError(f"{cell.name}: output {pin.name} has no function")
        if pin.get("three_state") is not None:
            raise VerilogError(f"{cell.name}: output {pin.name} is three-state; not modelled")
        assigns.append((pin.name, expression(function, input_names, f"{cell.name}: function of {pin.name}")))

    # paths
    units = _units(library) if any(liberty.timings(pin) for pin in outputs) else None
    for pin in inputs:
        if liberty.timings(pin):
            raise VerilogError(f"{cell.name}: input {pin.name} has timing groups; constraints are not modelled")
    arcs = []
    for pin in outputs:
        for timing in liberty.timings(pin):
            where   = f"{cell.name}: timing of {pin.name} at line {timing.line}"
            kind    = timing.get("timing_type")
            related = timing.get("related_pin")
            if kind not in ARC_TYPES:
                raise VerilogError(f"{where}: timing_type {kind} is not modelled")
            if related is None or related.split() != [related]:
                raise VerilogError(f"{where}: related_pin {related!r} is not one pin")
            if related not in input_names:
                raise VerilogError(f"{where}: related_pin {related} is not an input of the cell")
            condition = timing.get("when")
            if condition is not None:
                condition = expression(condition, all_names, f"{where}: when", "a pin")
            delays = {}
            for edge in ("cell_rise", "cell_fall"):
                table = timing.group(edge)
                if table is None:
                    raise VerilogError(f"{where}: no {edge} table")
                delays[edge] = _middle(table, library, units)
            rise, point = delays["cell_rise"]
            fall, _     = delays["cell_fall"]
            arcs.append(Arc(related, pin.name, condition, rise, fall, point))

    return Model(cell.name, [pin.name for pin in outputs], input_names, assigns, arcs)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

RULE = "// " + "-" * 75


def _number(value: float) -> str:
    return f"{value:.6g}"


def model_text(model: Model, liberty_name: str) -> str:
    lines = [
        RULE,
        f"// {model.name}.v -- model generated by edris/verilog.py from {liberty_name}",
        RULE,
        "// Do not edit by hand; change the Liberty and run edris.verilog again.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {model.name} ({', '.join(model.outputs + model.inputs)});",
    ]
    if model.outputs:
        lines.append(f"  output {', '.join(model.outputs)};")
    if model.inputs:
        lines.append(f"  input  {', '.join(model.inputs)};")

    if model.assigns:
        lines.append("")
        width = max(len(output) for output, _ in model.assigns)
        for output, text in model.assigns:
            lines.append(f"  assign {output:<{width}} = {text};")

    if model.arcs:
        lines += ["", "  specify"]
        point = None
        for arc in model.arcs:
            if arc.point != point:
                point = arc.point
                lines.append(f"    // delays at input transition {_number(point.transition)} ns,"
                             f" load {_number(point.load)} pF, the middle entry of each table")
            guard = f"if ({arc.condition}) " if arc.condition is not None else ""
            lines.append(f"    {guard}({arc.related} => {arc.output}) = ({arc.rise:.4f}, {arc.fall:.4f});")
        lines.append("  endspecify")

    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def build(liberty_file: Path, out_dir: Path, names: list[str] | None = None) -> list[str]:
    """Check every cell, then write their models; return one line per file."""
    library = liberty.read(liberty_file)
    if names:
        chosen, unknown = [], []
        for name in dict.fromkeys(names):
            found = [cell for cell in liberty.cells(library) if cell.name == name]
            if found:
                chosen.append(found[0])
            else:
                unknown.append(f"{liberty_file}: no cell {name}")
        if unknown:
            raise VerilogError("\n".join(unknown))
    else:
        chosen = liberty.cells(library)
        if not chosen:
            raise VerilogError(f"{liberty_file}: holds no cells")

    errors, files = [], {}
    for cell in chosen:
        if f"{cell.name}.v" in files:
            errors.append(f"{cell.name}: given twice in {liberty_file.name}")
            continue
        try:
            files[f"{cell.name}.v"] = model_text(read_cell(cell, library), liberty_file.name)
        except (VerilogError, LibertyError) as error:
            message = str(error)
            errors.append(message if message.startswith(f"{cell.name}: ") else f"{cell.name}: {message}")
    if errors:
        raise VerilogError("\n".join(errors))

    out_dir.mkdir(parents=True, exist_ok=True)
    lines = []
    for file_name, text in files.items():
        write_atomic(out_dir / file_name, text)
        lines.append(f"wrote {out_dir / file_name}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {PROGRAM}", description=__doc__.splitlines()[0])
    parser.add_argument("--liberty", type=Path, required=True, metavar="FILE")
    parser.add_argument("--out", type=Path, required=True, metavar="DIR")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    options = parser.parse_args(argv)

    try:
        lines = build(options.liberty, options.out, options.cells)
    except (VerilogError, LibertyError, OSError) as error:
        for line in str(error).splitlines():
            print(f"{PROGRAM}: {line}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
