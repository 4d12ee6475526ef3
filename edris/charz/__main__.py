# ---------------------------------------------------------------------------
# __main__.py -- characterise ed_hv cells into Liberty
# ---------------------------------------------------------------------------
"""python -m edris.charz --limits FILE --netlists DIR --out DIR [CELL ...]"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from edris.cells import CELLS, Cell
from edris.files import write_atomic
from edris.charz import constraints, decks, measure, run, sequential, setup, timing, writer
from edris.charz.decks import DeckError
from edris.charz.function import Function, FunctionError, states_of, when
from edris.charz.measure import MeasureError
from edris.charz.run import RunError
from edris.charz.search import SearchError
from edris.charz.sequential import SequentialError
from edris.charz.setup import SetupError
from edris.template import ED_HV

LIBRARY   = "ed_hv"
GENERATOR = "edris/charz"

# Cells with no logic, and why they have no tables
PHYSICAL = {
    "ed_hv_tap":  "well tap: NWell and substrate ties only, no signal pin, so no arc, "
                  "capacitance or state to characterise",
    "ed_hv_fill": "filler: rails and wells only, no device, so no arc, capacitance, "
                  "state or leakage to characterise",
}


class CharzError(RuntimeError):
    """A cell or an input that the characteriser can't serve."""


def area_um2(cell: Cell) -> float:
    return round(ED_HV.width_um(cell.sites) * ED_HV.height_um, 6)


def side_states(inputs: list[str], pin: str) -> list[dict]:
    """Every state of the inputs other than pin."""
    return states_of([other for other in inputs if other != pin])


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

class CellPlan:
    """The decks of one logic cell at every corner."""

    def __init__(self, cell: Cell, netlist: Path, corners: list):
        self.cell     = cell
        self.netlist  = netlist
        self.inputs   = cell.signal_pins("INPUT")
        self.outputs  = cell.signal_pins("OUTPUT")
        self.function = Function(tuple(self.inputs), cell.functions)
        self.arcs     = self.function.arcs()
        self.states   = self.function.states()
        self.points   = decks.grid()
        self.corners  = corners
        self.decks    = {}

        pairs = {}
        for arc in self.arcs:
            pairs.setdefault((arc.related, arc.output), []).append(arc)
        for corner in corners:
            entries = []
            form = timing.Combinational(cell.name, self.inputs, self.outputs, cell.rails,
                                        corner, netlist)
            for (related, output), arcs in pairs.items():
                key = f"{cell.name}.{corner.name}.timing.{related}.{output}"
                entries.append(("timing", (related, output), timing.TimingTable(
                    key, cell.name, corner, form, arcs, self.points)))
            middle = decks.Point(0, setup.CAPACITANCE_SLEW_NS * 1e-9,
                                 setup.CAPACITANCE_LOAD_PF * 1e-12)
            for pin in self.inputs:
                entries.append(("capacitance", pin, decks.capacitance_deck(
                    cell.name, pin, side_states(self.inputs, pin), self.inputs,
                    self.outputs, cell.rails, corner, netlist, middle)))
            entries.append(("leakage", None, decks.leakage_deck(
                cell.name, self.states, self.inputs, self.outputs, cell.rails, corner,
                netlist)))
            self.decks[corner.name] = entries

    def all_decks(self) -> list:
        return [deck for entries in self.decks.values() for _, _, deck in entries]

    def cell_data(self, corner, results: dict) -> writer.CellData:
        data = writer.CellData(self.cell.name, area_um2(self.cell))
        by_output = {output: {} for output in self.outputs}
        capacitances = {}

        for kind, subject, deck in self.decks[corner.name]:
            where  = deck.key
            if kind == "timing":
                related, output = subject
                table = results[deck.key].table
                by_output[output][related] = (table.tables(), table.subjects)
                continue
            values = measure.parse(results[deck.key].output, deck.expected, where)
            if kind == "capacitance":
                capacitances[subject] = measure.capacitance(values, deck.transients, corner.vdd,
                                                            where)
            else:
                measure.balance(values, len(self.states), corner.vdd, where)
                measure.output_levels(values, self.states, self.function, corner.vdd, where)
                floor = corner.vdd * decks.ABSTOL * 1e12
                powers = measure.leakage(values, len(self.states), where, floor)
                data.leakage = [(when(state), power)
                                for state, power in zip(self.states, powers)]
                if measure.unresolved(powers, floor):
                    data.comment = (f"leakage below the resolution of the operating point "
                                    f"({decks.ABSTOL:g} A at VDD) is written as that bound")

        for pin in self.inputs:
            data.pins.append(writer.PinData(pin, "input", capacitance=capacitances[pin]))
        for output in self.outputs:
            pin = writer.PinData(output, "output", function=self.cell.functions[output])
            for related in self.inputs:
                if related in by_output[output]:
                    sense, tables = measure.merge(*by_output[output][related])
                    pin.timings.append((related, sense, tables))
            data.pins.append(pin)
        return data


class FlopPlan:
    """The decks and searches of one flip-flop at every corner."""

    CHECKS = (("setup_rising", "data", ("setup_rise", "setup_fall")),
              ("hold_rising", "data", ("hold_rise", "hold_fall")),
              ("recovery_rising", "reset", ("recovery",)),
              ("removal_rising", "reset", ("removal",)))
    WIDTHS = (("clock", ("width_clock_high", "width_clock_low")),
              ("reset", ("width_reset_low",)))

    def __init__(self, cell: Cell, netlist: Path, corners: list):
        self.cell    = cell
        self.netlist = netlist
        self.pins    = sequential.FlopPins.of(cell)
        self.plans   = sequential.edge_plans(self.pins)
        self.states  = sequential.leakage_states(self.pins)
        self.points  = decks.grid()
        self.inputs  = cell.signal_pins("INPUT")
        self.outputs = cell.signal_pins("OUTPUT")
        self.decks   = {}

        pins   = self.pins
        middle = decks.Point(0, setup.CAPACITANCE_SLEW_NS * 1e-9, setup.CAPACITANCE_LOAD_PF * 1e-12)
        kinds = [kind for _, _, group in self.CHECKS for kind in group]
        kinds += [kind for _, group in self.WIDTHS for kind in group]
        pairs = {}
        for plan in self.plans:
            pairs.setdefault((plan.related, plan.output), []).append(plan)
        for corner in corners:
            entries = []
            form = timing.Flop(cell.name, pins, cell.rails, corner, netlist)
            for (related, output), plans in pairs.items():
                key = f"{cell.name}.{corner.name}.timing.{related}.{output}"
                entries.append(("timing", (related, output), timing.TimingTable(
                    key, cell.name, corner, form, plans, self.points)))
            for pin in self.inputs:
                entries.append(("capacitance", pin, decks.capacitance_deck(
                    cell.name, pin, side_states(self.inputs, pin), self.inputs,
                    self.outputs, cell.rails, corner, netlist, middle)))
            entries.append(("leakage", None, sequential.leakage_deck(
                cell.name, pins, cell.rails, corner, netlist, self.states)))
            for kind in kinds:
                entries.append(("search", kind, constraints.search_table(
                    cell.name, corner, netlist, pins, cell.rails, kind)))
            self.decks[corner.name] = entries

    def all_decks(self) -> list:
        return [deck for entries in self.decks.values() for _, _, deck in entries]

    def cell_data(self, corner, results: dict) -> writer.CellData:
        pins = self.pins
        flop = self.cell.flop
        data = writer.CellData(self.cell.name, area_um2(self.cell),
                               ff=(flop.states, flop.clocked_on, flop.next_state, flop.clear))
        arcs, capacitances, searches = {}, {}, {}
        for kind, subject, deck in self.decks[corner.name]:
            if kind == "search":
                searches[subject] = results[deck.key].table.table()
                continue
            if kind == "timing":
                arcs[subject] = results[deck.key].table.tables()
                continue
            values = measure.parse(results[deck.key].output, deck.expected, deck.key)
            if kind == "capacitance":
                capacitances[subject] = measure.capacitance(values, deck.transients,
                                                            corner.vdd, deck.key)
            else:
                data.leakage = sequential.leakage(values, pins, self.states, corner.vdd, deck.key)

        role = {"data": pins.data, "reset": pins.reset, "clock": pins.clock}
        checks = {pin: [] for pin in self.inputs}
        for timing_type, pin_role, kinds in self.CHECKS:
            tables = {}
            for kind in kinds:
                name = "fall_constraint" if kind.endswith("fall") else "rise_constraint"
                tables[name] = searches[kind]
            checks[role[pin_role]].append(writer.Check(pins.clock, timing_type, tables,
                                                       "constraint_4x4"))
        for pin_role, kinds in self.WIDTHS:
            tables = {}
            for kind in kinds:
                name = "rise_constraint" if kind.endswith("high") else "fall_constraint"
                tables[name] = searches[kind]
            checks[role[pin_role]].append(writer.Check(role[pin_role], "min_pulse_width",
                                                       tables, "width_4"))
        for pin in self.inputs:
            data.pins.append(writer.PinData(pin, "input", capacitance=capacitances[pin],
                                            clock=pin == pins.clock, checks=checks[pin]))

        types = {(pins.clock, pins.q): ("rising_edge", "non_unate"),
                 (pins.clock, pins.q_n): ("rising_edge", "non_unate"),
                 (pins.reset, pins.q): ("clear", "positive_unate"),
                 (pins.reset, pins.q_n): ("preset", "negative_unate")}
        for output in self.outputs:
            pin = writer.PinData(output, "output", function=self.cell.functions[output])
            for related in (pins.clock, pins.reset):
                timing_type, sense = types[(related, output)]
                tables = sequential.slowest_side(arcs[(related, output)])
                pin.groups.append(writer.Group(related, timing_type, sense, tables))
            data.pins.append(pin)
        return data


class SwitchPlan:
    """The decks of one pass switch at every corner.

    The switch has one input, its gate, and two inout pins, of which the
    first is the supply side (VIN) and the second the switched side (VVDD).
    """

    def __init__(self, cell: Cell, netlist: Path, corners: list):
        self.cell    = cell
        self.netlist = netlist
        self.inputs  = cell.signal_pins("INPUT")
        self.inouts  = cell.signal_pins("INOUT")
        if len(self.inputs) != 1 or len(self.inouts) != 2:
            raise CharzError(f"{cell.name}: a switch needs one input and two inout pins, "
                             f"not {self.inputs} and {self.inouts}")
        self.pins  = self.inputs + self.inouts
        self.ports = decks.subckt_ports(netlist.read_text(), cell.name)
        self.decks = {}

        # Every other pin is held low, so the gate keeps the switch open while
        # VIN or VVDD swings. A closed switch would add the far side to the pin.
        sides  = {pin: {other: False for other in self.pins if other != pin}
                  for pin in self.pins}
        middle = decks.Point(0, setup.CAPACITANCE_SLEW_NS * 1e-9,
                             setup.CAPACITANCE_LOAD_PF * 1e-12)
        for corner in corners:
            entries = []
            for pin in self.pins:
                entries.append(("capacitance", pin, decks.capacitance_deck(
                    cell.name, pin, [sides[pin]], self.pins, [], cell.rails, corner,
                    netlist, middle)))
            levels = [level for _, level in self.states(corner)]
            entries.append(("leakage", None, decks.switch_leakage_deck(
                cell.name, levels, self.pins, cell.rails, corner, netlist)))
            self.decks[corner.name] = entries

    def states(self, corner) -> list[tuple[str, dict]]:
        """Liberty condition and pin levels of the open and the closed switch."""
        gate, supply, switched = self.pins
        top = setup.SWITCH_VIN
        return [(f"!{gate}", {gate: 0.0, supply: top, switched: 0.0}),
                (gate, {gate: corner.vdd, supply: top, switched: top})]

    def comment(self) -> str:
        gate, supply, switched = self.pins
        top = f"{setup.SWITCH_VIN:g} V"
        return (f"{supply} and {switched} capacitance with the switch open ({gate} low), "
                f"leakage with {supply} at {top} and {switched} at 0 V (!{gate}) "
                f"or {top} ({gate})")

    def all_decks(self) -> list:
        return [deck for entries in self.decks.values() for _, _, deck in entries]

    def cell_data(self, corner, results: dict) -> writer.CellData:
        data = writer.CellData(self.cell.name, area_um2(self.cell), comment=self.comment())
        capacitances = {}
        for kind, subject, deck in self.decks[corner.name]:
            values = measure.parse(results[deck.key].output, deck.expected, deck.key)
            if kind == "capacitance":
                capacitances[subject] = measure.capacitance(values, deck.transients,
                                                            corner.vdd, deck.key)
            else:
                states = self.states(corner)
                powers = measure.source_leakage(values, len(states), self.ports, deck.key)
                data.leakage = [(condition, power)
                                for (condition, _), power in zip(states, powers)]

        for pin in self.pins:
            direction = "input" if pin in self.inputs else "inout"
            data.pins.append(writer.PinData(pin, direction, capacitance=capacitances[pin]))
        return data


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# CPU seconds of ngspice for every ed_hv cell at both corners
BUDGET_CPU_S = 1200.0


def report_text(plans: list, corners: list, results: dict, workers: int,
                complete: bool = False) -> str:
    """complete: the run covered every cell of the library, so the total is
    held to the budget."""
    lines = [f"edris.charz run report ({workers} workers; CPU time of the ngspice runs)",
             "",
             f"{'cell':<16} {'corner':<18} {'decks':>5} {'transients':>10} "
             f"{'dc points':>9} {'cpu s':>8}"]
    totals = [0, 0, 0, 0.0]
    for plan in plans:
        for corner in corners:
            entries = [deck for _, _, deck in plan.decks[corner.name]]
            entries = [deck if isinstance(deck, decks.Deck) else results[deck.key].table
                       for deck in entries]
            count = sum(getattr(entry, "rounds", 1) for entry in entries)
            transients = sum(deck.transients for deck in entries)
            dc_points = sum(deck.dc_points for deck in entries)
            cpu = sum(results[deck.key].cpu_s for deck in entries)
            lines.append(f"{plan.cell.name:<16} {corner.name:<18} {count:>5} "
                         f"{transients:>10} {dc_points:>9} {cpu:>8.1f}")
            for k, value in enumerate((count, transients, dc_points, cpu)):
                totals[k] += value
    lines.append(f"{'total':<16} {'':<18} {totals[0]:>5} {totals[1]:>10} "
                 f"{totals[2]:>9} {totals[3]:>8.1f}")
    lines += ["", budget_line(totals[3], complete), ""] + kind_lines(plans, corners, results)
    timed = [results[deck.key].table for plan in plans for corner in corners
             for _, _, deck in plan.decks[corner.name]
             if isinstance(deck, timing.TimingTable)]
    if timed:
        lines += [""] + timing_lines(timed, results)
    tables = [results[deck.key].table for plan in plans for corner in corners
              for _, _, deck in plan.decks[corner.name]
              if isinstance(deck, constraints.SearchTable)]
    if tables:
        lines += [""] + constraint_lines(tables)
    return "\n".join(lines) + "\n"


def budget_line(total: float, complete: bool) -> str:
    if not complete:
        verdict = "this run left cells out, so it is not held to the budget"
    elif total <= BUDGET_CPU_S:
        verdict = "within the budget"
    else:
        verdict = "OVER the budget"
    return (f"budget: {BUDGET_CPU_S:.0f} CPU s for every ed_hv cell at both corners; "
            f"this run {total:.1f} s, {verdict}")


KINDS = ("timing", "search", "capacitance", "leakage")


def kind_lines(plans: list, corners: list, results: dict) -> list[str]:
    """CPU seconds of each cell and corner by kind of deck."""
    lines = ["cpu s by kind of deck (timing: the delay tables' pilots, probes and grid)", "",
             f"{'cell':<16} {'corner':<18} " + " ".join(f"{kind:>11}" for kind in KINDS)]
    totals = dict.fromkeys(KINDS, 0.0)
    for plan in plans:
        for corner in corners:
            spent = dict.fromkeys(KINDS, 0.0)
            for kind, _, deck in plan.decks[corner.name]:
                spent[kind] += results[deck.key].cpu_s
                totals[kind] += results[deck.key].cpu_s
            lines.append(f"{plan.cell.name:<16} {corner.name:<18} "
                         + " ".join(f"{spent[kind]:>11.1f}" for kind in KINDS))
    lines.append(f"{'total':<16} {'':<18} " + " ".join(f"{totals[kind]:>11.1f}" for kind in KINDS))
    return lines


def timing_lines(tables: list, results: dict) -> list[str]:
    """Transients of each delay table, the side states simulated over its
    grid, its pilots' settling, and the settling they need after each ramp."""
    lines = ["timing tables: transients, side states simulated over the grid, the pilots' "
             "settling, and the settling that the pilots need after each edge's ramp at the "
             "lightest and the heaviest load (of the first such state), in ns", "",
             f"{'cell':<16} {'corner':<18} {'arc':<14} {'transients':>10} {'states':>7} "
             f"{'cpu s':>7} {'pilots':>6}  settling"]
    for table in tables:
        arc = f"{table.related} to {table.output}"
        states = f"{len(table.chosen)} of {len(table.subjects)}"
        needs = " ".join(f"{low:.2f}/{high:.2f}" for low, high in table.needs[table.chosen[0]])
        lines.append(f"{table.cell:<16} {table.corner.name:<18} {arc:<14} "
                     f"{table.transients:>10} {states:>7} {results[table.key].cpu_s:>7.1f} "
                     f"{table.pilot_settle:>6g}  {needs}")
    return lines


def constraint_lines(tables: list) -> list[str]:
    """Transients of each search table, and the level boundary beside the
    push-out constraint and the clear-edge delay at one point a table."""
    row, column = constraints.LEVEL_POINT
    lines = [f"constraint searches: transients of each table (clear-edge, searches, level "
             f"boundary), the searches' mean a point, and at row {row}, column {column} "
             f"(row {row} of a pulse-width table) the level boundary, the constraint and "
             f"the clear-edge delay, in ns",
             "",
             f"{'cell':<16} {'corner':<18} {'table':<18} {'transients':>10} {'mean':>5} "
             f"{'level':>9} {'constraint':>10} {'clear edge':>10}"]
    searched = points = 0
    for table in tables:
        point = table.level_point()
        reference = table.references.get(table.reference_key(point))
        clear = f"{reference:>10.4f}" if reference is not None else f"{'-':>10}"
        mean = table.search_transients() / len(table.points)
        searched += table.search_transients()
        points += len(table.points)
        lines.append(f"{table.cell:<16} {table.corner.name:<18} {table.kind:<18} "
                     f"{table.transients:>10} {mean:>5.2f} {point.level.value:>9.4f} "
                     f"{point.search.value:>10.4f} {clear}")
    lines.append(f"{'mean':<16} {'':<18} {'':<18} {'':>10} {searched / points:>5.2f}")
    limited = [(table, entry) for table in tables for entry in table.limited()]
    lines.append("")
    if limited:
        lines.append("pulse widths limited by the ramp (a pulse as wide as its ramp passes):")
        for table, (row, _, value) in limited:
            lines.append(f"  {table.cell} {table.corner.name} {table.kind} row {row}: "
                         f"{value:.4f} ns")
    else:
        lines.append("pulse widths limited by the ramp: none")
    return lines


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def characterise(limits: Path, netlists: Path, out: Path, work: Path, report: Path,
                 names: list[str], workers: int | None) -> str:
    corners = setup.read_corners(limits)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise CharzError(f"unknown cell(s): {', '.join(unknown)}")
    blocks = [name for name in names if not CELLS[name].row]
    if blocks:
        raise CharzError(f"{', '.join(blocks)}: a block of rows, not a library cell")

    # Blocks are drawn for the drawn checks alone, so no Liberty carries them.
    cells = [CELLS[name] for name in (names or sorted(CELLS)) if CELLS[name].row]

    plans, physical = [], []
    for cell in cells:
        outputs = cell.signal_pins("OUTPUT")
        if not outputs and not cell.signal_pins("INOUT"):
            if cell.name not in PHYSICAL:
                raise CharzError(f"{cell.name} has no output, no inout signal pin "
                                 "and no stated reason for it")
            physical.append(cell)
            continue
        netlist = netlists / f"{cell.name}.spice"
        if not netlist.is_file():
            raise CharzError(f"no extracted netlist {netlist}; run signoff extract first")
        if cell.flop is not None:
            plan = FlopPlan
        elif not outputs:
            plan = SwitchPlan
        else:
            plan = CellPlan
        plans.append(plan(cell, netlist, corners))

    all_decks = [deck for plan in plans for deck in plan.all_decks()]
    count = min(workers or run.worker_count(), max(1, len(all_decks)))
    results = run.run_all(all_decks, work, count)

    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        data = [plan.cell_data(corner, results) for plan in plans]
        for cell in physical:
            data.append(writer.CellData(cell.name, area_um2(cell), physical=PHYSICAL[cell.name]))
        library = f"{LIBRARY}_{corner.name}"
        path = out / f"{library}.lib"
        write_atomic(path, writer.library_text(library, corner, data, GENERATOR))
        print(f"edris.charz: wrote {path}")

    complete = {cell.name for cell in cells} == {name for name in CELLS if CELLS[name].row}
    text = report_text(plans, corners, results, count, complete)
    report.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(report, text)
    return text


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="edris.charz", description=__doc__)
    parser.add_argument("--limits", type=Path, default=Path("signoff/ed_hv.limits.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/liberty"))
    parser.add_argument("--work", type=Path, default=Path("build/charz/work"))
    parser.add_argument("--report", type=Path, default=Path("build/charz/report.txt"))
    parser.add_argument("--workers", type=int, default=None,
                        help="worker count (default: nproc)")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        text = characterise(args.limits, args.netlists, args.out, args.work, args.report,
                            args.cells, args.workers)
    except (CharzError, SetupError, DeckError, FunctionError, MeasureError, RunError,
            SearchError, SequentialError) as error:
        print(f"edris.charz: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
