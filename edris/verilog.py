# ---------------------------------------------------------------------------
# verilog.py -- Verilog cell models written from the Liberty
# ---------------------------------------------------------------------------
"""Verilog models of combinational cells and flip-flops, taken from a Liberty file.

    python -m edris.verilog --liberty FILE --out DIR [CELL ...]

Writes DIR/CELL.v for every cell of the Liberty, or for the cells named.
Each output gets an assign from its Liberty function and each timing group
one specify path, with the cell_rise and cell_fall delays at the middle
entry of their tables. A cell with one ff group (rising clock, optional
clear on one pin) also gets a state register and the setup, hold,
recovery, removal and pulse width checks of its inputs. A cell with no
input (a tie cell) gets an assign of a constant to each output and no
specify block. A cell with one input, two inout pins and no output is a
pass switch between the inout pins, closed while the input is high. Every
cell is read and checked before any file is written: one error leaves the
output folder as it was.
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
# Delays and limits
# ---------------------------------------------------------------------------

TRANSITION  = "input_net_transition"
LOAD        = "total_output_net_capacitance"
RELATED     = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"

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
    rise:      float | None     # ns
    fall:      float | None     # ns
    point:     Point
    edge:      str | None = None            # posedge or negedge of related
    source:    str | None = None            # data source of an edge path


@dataclass(frozen=True)
class Check:
    task:   str                             # $setuphold, $recrem or $width
    events: tuple[str, ...]
    limits: tuple[tuple[str, float], ...]   # name and limit in ns, as the Liberty gives it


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


def _limit(group: Group, library: Group, units: tuple[float, float]) -> float:
    """Limit at the middle entry of a rise_constraint or fall_constraint table."""
    table = liberty.table(group, library)
    axes  = liberty.table_axes(group, library)
    if len(set(axes)) != len(axes) or not set(axes) <= {RELATED, CONSTRAINED}:
        raise VerilogError(f"{group.kind} ({group.name}) at line {group.line}: axes {', '.join(axes)},"
                           f" not {RELATED} and {CONSTRAINED}")

    # a scalar or one-axis table is read as one row
    row    = len(table.values) // 2
    column = len(table.values[row]) // 2
    return table.values[row][column] * units[0]


# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------

FF_ATTRIBUTES = ("next_state", "clocked_on", "clear")
NOTIFIER      = "notifier"


@dataclass(frozen=True)
class Flop:
    state:   str                # IQ
    inverse: str                # IQN
    clock:   str
    data:    str                # next_state as Verilog
    clear:   str | None         # pin of the asynchronous clear
    active:  bool               # level of that pin that clears

    @property
    def clearing(self) -> str:
        """Verilog condition under which the state is held at 0."""
        return self.clear if self.active else f"~{self.clear}"

    def edge(self, asserted: bool) -> str:
        """Edge of the clear pin that asserts or releases the clear."""
        return "posedge" if self.active == asserted else "negedge"


def _one_pin(text: str, inputs: list[str], what: str) -> tuple[str, bool]:
    """The input of an expression that is one pin or its inverse, and the pin level that makes it true."""
    try:
        tree = logic.parse(text, what)
    except ExpressionError as error:
        raise VerilogError(str(error)) from None
    level = True
    while tree[0] in (logic.NOT, logic.PARENS):
        level = level != (tree[0] == logic.NOT)
        tree  = tree[1]
    if tree[0] != logic.NAME:
        raise VerilogError(f"{what} '{text}' is not one input pin or its inverse")
    if tree[1] not in inputs:
        raise VerilogError(f"{what} '{text}': {tree[1]} is not an input of the cell")
    return tree[1], level


def read_flop(cell: Group, group: Group, inputs: list[str], pins: list[str]) -> Flop:
    """State names, clock, next state and clear of an ff group."""
    where = f"{cell.name}: ff ({', '.join(group.names)}) at line {group.line}"
    names = group.names
    if len(names) != 2 or names[0] == names[1] or not all(IDENTIFIER.fullmatch(name) for name in names):
        raise VerilogError(f"{where}: needs two different plain names, the state and its inverse")
    taken = [name for name in names + [NOTIFIER] if name in pins]
    if taken:
        raise VerilogError(f"{where}: pin {taken[0]} has the name of a register of the model")
    extra = ([name for name in group.simple if name not in FF_ATTRIBUTES]
             + [attribute.name for attribute in group.complex] + [child.kind for child in group.groups])
    if extra:
        raise VerilogError(f"{where}: {extra[0]} is not modelled")
    for attribute in ("next_state", "clocked_on"):
        if group.get(attribute) is None:
            raise VerilogError(f"{where}: no {attribute}")

    # clock and data
    clock, rising = _one_pin(group.get("clocked_on"), inputs, f"{where}: clocked_on")
    if not rising:
        raise VerilogError(f"{where}: clocked_on '{group.get('clocked_on')}' is a falling edge;"
                           " only rising-edge flip-flops are modelled")
    data = expression(group.get("next_state"), inputs + names, f"{where}: next_state", "an input or state")

    # clear
    clear, active = None, True
    if group.get("clear") is not None:
        clear, active = _one_pin(group.get("clear"), inputs, f"{where}: clear")
        if clear == clock:
            raise VerilogError(f"{where}: clear and clocked_on use the same pin {clock}")
    return Flop(names[0], names[1], clock, data, clear, active)


def _cleared(tree: tuple, flop: Flop) -> set[bool]:
    """Levels an output function can take while the state is cleared."""
    others = sorted(logic.names(tree) - {flop.state, flop.inverse})
    levels = set()
    for number in range(2 ** len(others)):
        values = {name: bool(number >> bit & 1) for bit, name in enumerate(others)}
        levels.add(logic.evaluate(tree, {**values, flop.state: False, flop.inverse: True}))
    return levels


CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINTS = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
PAIRS       = (("setup_rising", "hold_rising", "$setuphold"), ("recovery_rising", "removal_rising", "$recrem"))


def read_checks(cell: Group, inputs: list[Group], flop: Flop, library: Group,
                units: tuple[float, float] | None) -> list[Check]:
    """Setup, hold, recovery, removal and pulse width checks of the inputs."""
    found = {}                                  # (pin, timing_type): (where, {edge: limit})
    for pin in inputs:
        for timing in liberty.timings(pin):
            where   = f"{cell.name}: timing of {pin.name} at line {timing.line}"
            kind    = timing.get("timing_type")
            related = timing.get("related_pin")
            if kind not in CHECK_TYPES:
                raise VerilogError(f"{where}: timing_type {kind or 'combinational'} is not modelled")
            if related is None or related.split() != [related]:
                raise VerilogError(f"{where}: related_pin {related!r} is not one pin")
            wanted = pin.name if kind == "min_pulse_width" else flop.clock
            if related != wanted:
                raise VerilogError(f"{where}: {kind} check against {related}, not {wanted}")
            if timing.get("when") is not None:
                raise VerilogError(f"{where}: {kind} check with a when condition is not modelled")
            if (pin.name, kind) in found:
                raise VerilogError(f"{where}: second {kind} check of {pin.name}")

            limits = {}
            for table_kind, edge in CONSTRAINTS.items():
                table = timing.group(table_kind)
                if table is not None:
                    limits[edge] = _limit(table, library, units)
            if not limits:
                raise VerilogError(f"{where}: no rise_constraint or fall_constraint table")
            if kind in ("recovery_rising", "removal_rising"):
                if pin.name != flop.clear:
                    raise VerilogError(f"{where}: {kind} check of {pin.name}, which is not the clear of the ff group")
                release = flop.edge(asserted=False)
                if set(limits) != {release}:
                    needed = next(table_kind for table_kind, edge in CONSTRAINTS.items() if edge == release)
                    raise VerilogError(f"{where}: {kind} check must give only a {needed} table,"
                                       f" for the edge of {pin.name} that releases the clear")
            found[pin.name, kind] = (where, limits)

    # setup with hold, recovery with removal
    checks = []
    for first, second, task in PAIRS:
        for pin in inputs:
            one, other = found.get((pin.name, first)), found.get((pin.name, second))
            if one is None and other is None:
                continue
            if one is None or other is None:
                given, missing = (first, second) if one else (second, first)
                raise VerilogError(f"{(one or other)[0]}: {given} check of {pin.name} without a {missing} check")
            if set(one[1]) != set(other[1]):
                raise VerilogError(f"{other[0]}: {second} check of {pin.name} gives other constraint tables"
                                   f" than its {first} check")
            for edge in ("posedge", "negedge"):
                if edge in one[1]:
                    clock, data = f"posedge {flop.clock}", f"{edge} {pin.name}"
                    events      = (clock, data) if task == "$setuphold" else (data, clock)
                    limits      = ((first.split("_")[0], one[1][edge]), (second.split("_")[0], other[1][edge]))
                    checks.append(Check(task, events, limits))

    # pulse widths
    for pin in inputs:
        width = found.get((pin.name, "min_pulse_width"))
        for edge in ("posedge", "negedge"):
            if width and edge in width[1]:
                checks.append(Check("$width", (f"{edge} {pin.name}",), (("width", width[1][edge]),)))
    return checks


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
    flop:    Flop | None        = None
    checks:  tuple[Check, ...]  = ()
    inouts:  tuple[str, ...]    = ()


SEQUENTIAL = ("latch", "statetable", "ff_bank", "latch_bank")
ARC_TYPES  = (None, "combinational")
EDGE_TYPES = ("rising_edge", "clear", "preset")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def read_cell(cell: Group, library: Group) -> Model:
    """Ports, functions, state, delays and checks of one cell."""
    if not IDENTIFIER.fullmatch(cell.name):
        raise VerilogError(f"{cell.name}: not a plain Verilog name")
    held = [kind for kind in SEQUENTIAL if cell.children(kind)]
    if held:
        raise VerilogError(f"{cell.name}: {held[0]} group in the cell; of the sequential groups only ff is modelled")
    flops = cell.children("ff")
    if len(flops) > 1:
        raise VerilogError(f"{cell.name}: {len(flops)} ff groups; only cells with one are modelled")

    # ports
    outputs, inputs, inouts = [], [], []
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
        elif direction == "inout":
            inouts.append(pin)
        else:
            raise VerilogError(f"{cell.name}: pin {pin.name} has direction {direction!r},"
                               " not input, output or inout")
    if inouts:
        return read_switch(cell, inputs, inouts, outputs, flops)
    input_names = [pin.name for pin in inputs]
    all_names   = [pin.name for pin in outputs] + input_names

    # state
    flop  = read_flop(cell, flops[0], input_names, all_names) if flops else None
    known = input_names + [flop.state, flop.inverse] if flop else input_names
    noun  = "an input or state" if flop else "an input"

    # functions
    assigns, functions = [], {}
    for pin in outputs:
        function = pin.get("function")
        if function is None:
            raise VerilogError(f"{cell.name}: output {pin.name} has no function")
        if pin.get("three_state") is not None:
            raise VerilogError(f"{cell.name}: output {pin.name} is three-state; not modelled")
        assigns.append((pin.name, expression(function, known, f"{cell.name}: function of {pin.name}", noun)))
        functions[pin.name] = logic.parse(function)

    # paths
    units = _units(library) if any(liberty.timings(pin) for pin in outputs + inputs) else None
    if flop is None:
        for pin in inputs:
            if liberty.timings(pin):
                raise VerilogError(f"{cell.name}: input {pin.name} has timing groups; constraints are not modelled")
    arcs = []
    for pin in outputs:
        for timing in liberty.timings(pin):
            where   = f"{cell.name}: timing of {pin.name} at line {timing.line}"
            kind    = timing.get("timing_type")
            related = timing.get("related_pin")
            if kind not in (EDGE_TYPES if flop else ARC_TYPES):
                raise VerilogError(f"{where}: timing_type {kind or 'combinational'} is not modelled")
            if related is None or related.split() != [related]:
                raise VerilogError(f"{where}: related_pin {related!r} is not one pin")
            if related not in input_names:
                raise VerilogError(f"{where}: related_pin {related} is not an input of the cell")
            condition = timing.get("when")
            if condition is not None:
                condition = expression(condition, all_names, f"{where}: when", "a pin")

            # edge and tables
            edge, source, edges = None, None, ("cell_rise", "cell_fall")
            if kind == "rising_edge":
                if related != flop.clock:
                    raise VerilogError(f"{where}: rising_edge arc from {related}, which is not the clock {flop.clock}")
                edge, source = "posedge", flop.data
            elif kind in ("clear", "preset"):
                level = kind == "preset"
                if flop.clear is None:
                    raise VerilogError(f"{where}: {kind} arc, but the ff group has no clear")
                if related != flop.clear:
                    raise VerilogError(f"{where}: {kind} arc from {related}, which is not the clear {flop.clear}")
                if _cleared(functions[pin.name], flop) != {level}:
                    raise VerilogError(f"{where}: {kind} arc, but {pin.name} is not {int(level)}"
                                       " while the cell is cleared")
                other  = "cell_fall" if level else "cell_rise"
                edges  = ("cell_rise",) if level else ("cell_fall",)
                edge   = flop.edge(asserted=True)
                source = f"1'b{int(level)}"
                if timing.group(other) is not None:
                    raise VerilogError(f"{where}: {kind} arc with a {other} table, an edge a {kind} can't cause")

            delays = {}
            for table_kind in edges:
                table = timing.group(table_kind)
                if table is None:
                    raise VerilogError(f"{where}: no {table_kind} table")
                delays[table_kind] = _middle(table, library, units)
            rise  = delays["cell_rise"][0] if "cell_rise" in delays else None
            fall  = delays["cell_fall"][0] if "cell_fall" in delays else None
            point = delays[edges[0]][1]
            arcs.append(Arc(related, pin.name, condition, rise, fall, point, edge, source))

    checks = read_checks(cell, inputs, flop, library, units) if flop else []
    return Model(cell.name, [pin.name for pin in outputs], input_names, assigns, arcs, flop, tuple(checks))


CHANNEL = "channel"


def read_switch(cell: Group, inputs: list[Group], inouts: list[Group], outputs: list[Group],
                flops: list[Group]) -> Model:
    """A pass switch: two inout pins joined while its one input is high."""
    if outputs or flops:
        raise VerilogError(f"{cell.name}: inout pins with an output or an ff group are not modelled")
    if len(inputs) != 1 or len(inouts) != 2:
        raise VerilogError(f"{cell.name}: a switch is modelled with one input and two inout pins,"
                           f" not {len(inputs)} and {len(inouts)}")
    for pin in inputs + inouts:
        if pin.name == CHANNEL:
            raise VerilogError(f"{cell.name}: pin {pin.name} has the name of the switch primitive of the model")
        if liberty.timings(pin):
            raise VerilogError(f"{cell.name}: pin {pin.name} of a switch has timing groups; not modelled")
        if pin.get("function") is not None:
            raise VerilogError(f"{cell.name}: pin {pin.name} of a switch has a function; not modelled")
    return Model(cell.name, [], [inputs[0].name], [], [], inouts=tuple(pin.name for pin in inouts))


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

RULE = "// " + "-" * 75


def _number(value: float) -> str:
    return f"{value:.6g}"


def _state_lines(flop: Flop, checks: bool) -> list[str]:
    """The register of a flip-flop, and what a failed check does to it."""
    lines = [""]
    guard = f"if ({flop.clearing})" if flop.clear is not None else None
    if guard is None:
        lines += [f"  always @(posedge {flop.clock})",
                  f"    {flop.state} <= {flop.data};"]
    else:
        lines += [f"  always @(posedge {flop.clock} or {flop.edge(asserted=True)} {flop.clear})",
                  f"    {guard} {flop.state} <= 1'b0;",
                  f"    {'else':<{len(guard)}} {flop.state} <= {flop.data};"]
    if not checks:
        return lines

    lines += ["", "  // a failed timing check leaves the state unknown", f"  always @({NOTIFIER})"]
    if guard is None:
        lines.append(f"    {flop.state} <= 1'bx;")
    else:
        lines += [f"    {guard} {flop.state} <= 1'b0;",
                  f"    {'else':<{len(guard)}} {flop.state} <= 1'bx;"]
    return lines


def _path(arc: Arc) -> str:
    guard = f"if ({arc.condition}) " if arc.condition is not None else ""
    if arc.edge is None:
        path = f"({arc.related} => {arc.output})"
    else:
        path = f"({arc.edge} {arc.related} => ({arc.output} : {arc.source}))"
    delays = ", ".join(f"{delay:.4f}" for delay in (arc.rise, arc.fall) if delay is not None)
    return f"    {guard}{path} = ({delays});"


def _check(check: Check) -> str:
    limits    = ", ".join(f"{limit if limit > 0 else 0.0:.4f}" for _, limit in check.limits)
    threshold = ", 0" if check.task == "$width" else ""
    text      = f"    {check.task}({', '.join(check.events)}, {limits}{threshold}, {NOTIFIER});"
    clamped   = [f"{name} {_number(limit)} ns" for name, limit in check.limits if limit < 0]
    return f"{text}  // {', '.join(clamped)} in the Liberty" if clamped else text


def model_text(model: Model, liberty_name: str) -> str:
    lines = [
        RULE,
        f"// {model.name}.v -- model generated by edris/verilog.py from {liberty_name}",
        RULE,
        "// Do not edit by hand; change the Liberty and run edris.verilog again.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {model.name} ({', '.join(model.outputs + model.inputs + list(model.inouts))});",
    ]
    if model.inouts:
        lines += [f"  input {name};" for name in model.inputs]
        lines += [f"  inout {name};" for name in model.inouts]
        lines += ["", f"  tranif1 {CHANNEL} ({', '.join(model.inouts + tuple(model.inputs))});",
                  "endmodule", "`endcelldefine", ""]
        return "\n".join(lines)
    if model.outputs:
        lines.append(f"  output {', '.join(model.outputs)};")
    if model.inputs:
        lines.append(f"  input  {', '.join(model.inputs)};")

    # flip-flop state
    assigns = model.assigns
    flop    = model.flop
    if flop is not None:
        registers = [flop.state] + ([NOTIFIER] if model.checks else [])
        lines    += [f"  reg    {', '.join(registers)};", f"  wire   {flop.inverse};"]
        lines    += _state_lines(flop, bool(model.checks))
        assigns   = [(flop.inverse, f"~{flop.state}")] + assigns

    if assigns:
        lines.append("")
        width = max(len(output) for output, _ in assigns)
        for output, text in assigns:
            lines.append(f"  assign {output:<{width}} = {text};")

    if model.arcs or model.checks:
        lines += ["", "  specify"]
        point = None
        for arc in model.arcs:
            if arc.point != point:
                point = arc.point
                lines.append(f"    // delays at input transition {_number(point.transition)} ns,"
                             f" load {_number(point.load)} pF, the middle entry of each table")
            lines.append(_path(arc))
        if model.checks:
            lines += ["    // limits at the middle entry of each table; a negative limit is clamped to 0,",
                      "    // which widens the check window and needs no delayed signals"]
            lines += [_check(check) for check in model.checks]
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
