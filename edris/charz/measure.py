# ---------------------------------------------------------------------------
# measure.py -- read ngspice measures, build and merge tables
# ---------------------------------------------------------------------------
"""Figures from the 'EDRIS name value' lines that the decks print.

A measure that is missing, garbled or outside its window stops the run,
because a table built from it would hold a wrong number, not a gap.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from edris.charz import setup
from edris.charz.decks import (
    ABSTOL, PREFIX, Point, Window, balance_name, capacitance_name, edge_names, ladder,
    ladder_names, level_name, power_name, tail_start,
)
from edris.charz.function import Arc


class MeasureError(ValueError):
    """A measure that ngspice did not give, or gave out of its bounds."""


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def parse(output: str, expected: list[str], where: str,
          optional: list[str] = ()) -> dict[str, float]:
    """Every expected name's value, each exactly once and a finite number.

    An optional name must be printed too, but a measure that found nothing
    (a crossing that never came) may leave it without a value, and it is
    then absent from the result.
    """
    values, printed = {}, set()
    optional = set(optional)
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith(PREFIX + " ") and line.strip() != PREFIX:
            continue
        words = line.split()
        if len(words) == 2 and words[1] in optional:
            if words[1] in printed:
                raise MeasureError(f"{where}: measure {words[1]} printed twice")
            printed.add(words[1])
            continue
        if len(words) == 2:
            raise MeasureError(f"{where}: measure {words[1]} has no value "
                               f"(ngspice's measure failed), output line {number}")
        if len(words) != 3:
            raise MeasureError(f"{where}: garbled line {number}: '{line.strip()}'")
        name, text = words[1], words[2]
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{where}: measure {name} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{where}: measure {name} is {text}")
        if name in values or name in printed:
            raise MeasureError(f"{where}: measure {name} printed twice")
        values[name] = value
        printed.add(name)

    missing = [name for name in list(expected) + sorted(optional) if name not in printed]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise MeasureError(f"{where}: no value for {shown}")
    return values


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    direction: str          # of the output: rise or fall
    delay:     float        # ns
    slew:      float        # ns
    energy:    float        # pJ, internal


def crossing(time: float, window: Window, what: str) -> float:
    """A threshold crossing, held to the window of its own edge."""
    if not window.start <= time <= window.end:
        raise MeasureError(f"{what}: crossing at {time:.4e} s lies outside its window "
                           f"{window.start:.4e} to {window.end:.4e} s")
    return time


def energy(charge: float, current: float, start: float, end: float, direction: str,
           point: Point, vdd: float) -> float:
    """Internal energy of an edge window in pJ: the supply's energy less the
    end current's over the window and less the load's on a rising output."""
    supplied = -vdd * charge
    leakage  = -vdd * current * (end - start)
    load     = point.load * vdd * vdd if direction == "rise" else 0.0
    return (supplied - leakage - load) * 1e12


def edge(values: dict, names: dict, window: Window, direction: str, point: Point,
         vdd: float, where: str, leakage: float | None = None) -> Edge:
    """Delay, slew and internal energy of one output edge.

    leakage is the supply current of the state that the edge ends in, A
    (negative, as i() reads a source that delivers). Without it the current
    at the window's end stands for it, which holds only once the edge has
    settled to its leakage: a current still falling there would be taken
    off the whole window.
    """
    t_in  = crossing(values[names["in"]], window, f"{where}: input {names['in']}")
    t_out = crossing(values[names["out"]], window, f"{where}: output {names['out']}")
    t_low = crossing(values[names["lo"]], window, f"{where}: output {names['lo']}")
    t_high = crossing(values[names["hi"]], window, f"{where}: output {names['hi']}")

    slew = t_high - t_low if direction == "rise" else t_low - t_high
    if slew <= 0:
        raise MeasureError(f"{where}: output {direction} slew {slew:.4e} s is not positive")

    problem = unsettled(values, names, window, direction, point, vdd, leakage)
    if problem:
        raise MeasureError(f"{where}: {problem}")
    whole = settled_energy(values, names, window, direction, point, vdd, leakage)[0]
    return Edge(direction, (t_out - t_in) * 1e9, slew * 1e9, whole)


def settled_energy(values: dict, names: dict, window: Window, direction: str, point: Point,
                   vdd: float, leakage: float | None) -> tuple[float, float]:
    """The edge's energy over its whole window and up to its last part, pJ."""
    standing = (values[names["iend"]], values[names["itail"]]) if leakage is None \
        else (leakage, leakage)
    whole = energy(values[names["q"]], standing[0], window.start, window.end, direction,
                   point, vdd)
    tail = energy(values[names["qtail"]], standing[1], window.start,
                  tail_start(window, point.ramp), direction, point, vdd)
    return whole, tail


def unsettled(values: dict, names: dict, window: Window, direction: str, point: Point,
              vdd: float, leakage: float | None = None) -> str:
    """Why an edge has not settled by its window's end, or '' where it has:
    the output off its rail, or the energy still moving over the last part."""
    rail = vdd if direction == "rise" else 0.0
    if abs(values[names["vend"]] - rail) > setup.SETTLED * vdd:
        return (f"output at {values[names['vend']]:.4g} V at the end of its window, not "
                f"settled at {rail:g} V")
    whole, tail = settled_energy(values, names, window, direction, point, vdd, leakage)
    if abs(whole - tail) > setup.ENERGY_SETTLED * abs(whole) + setup.ENERGY_FLOOR_PJ:
        return (f"the edge's energy moves from {tail:.6g} to {whole:.6g} pJ over the last "
                f"{setup.TAIL_SHARE:.0%} of its settling, so its window is too short")
    return ""


def settling_need(values: dict, mark: str, tag, window: Window, direction: str, point: Point,
                  vdd: float, where: str, leakage: float) -> float:
    """Settling after the ramp that a pilot's edge needs, ns: the shortest
    ladder cut from which every later cut holds the energy within
    PILOT_SHARE of the whole window's and the output within SETTLED of its
    rail. An edge that needs its whole window gets that."""
    names = edge_names(mark, tag)
    whole = energy(values[names["q"]], leakage, window.start, window.end, direction, point, vdd)
    rail = vdd if direction == "rise" else 0.0
    need = (window.end - window.start - point.ramp) * 1e9
    for step, time in sorted(ladder(window, point.ramp), key=lambda cut: -cut[1]):
        cut = ladder_names(mark, tag, step)
        moved = abs(energy(values[cut["qcut"]], leakage, window.start, time, direction,
                           point, vdd) - whole)
        if moved > setup.PILOT_SHARE * abs(whole) + setup.ENERGY_FLOOR_PJ:
            break
        if abs(values[cut["vcut"]] - rail) > setup.SETTLED * vdd:
            break
        need = (time - window.start - point.ramp) * 1e9
    if not need > 0:
        raise MeasureError(f"{where}: settling need {need:.4g} ns is not positive")
    return need


# ---------------------------------------------------------------------------
# Tables of one arc
# ---------------------------------------------------------------------------

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_power", "fall_power")


@dataclass
class ArcTables:
    arc:    Arc
    tables: dict            # name -> rows over slew, columns over load


def arc_tables(arc: Arc, values: dict, points: list[Point], vdd: float, where: str,
               rows: int = len(setup.SLEWS_NS), columns: int = len(setup.LOADS_PF),
               leakage: dict | None = None) -> ArcTables:
    """The six tables of an arc; leakage maps each edge's mark to the supply
    current of the state it ends in (see edge)."""
    if len(points) != rows * columns:
        raise MeasureError(f"{where}: {len(points)} points for a {rows} by {columns} table")
    tables = {name: [[None] * columns for _ in range(rows)] for name in TABLES}
    out_on_rise = "rise" if arc.sense == "positive_unate" else "fall"

    for point in points:
        row, column = divmod(point.index, columns)
        for mark, window in (("r", point.rise), ("f", point.fall)):
            direction = out_on_rise if mark == "r" else ("fall" if out_on_rise == "rise" else "rise")
            names = edge_names(mark, point.index)
            figures = edge(values, names, window, direction, point, vdd,
                           f"{where} point {point.index}", (leakage or {}).get(mark))
            tables[f"cell_{direction}"][row][column]       = figures.delay
            tables[f"{direction}_transition"][row][column] = figures.slew
            tables[f"{direction}_power"][row][column]      = figures.energy
    return ArcTables(arc, tables)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def slowest(delays: list[float]) -> int:
    """Index of the greatest delay; the first one on a tie."""
    if not delays:
        raise MeasureError("no side state to pick from")
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


SENSES = ("positive_unate", "negative_unate")


def sense_of(subjects: list[Arc]) -> str:
    """timing_sense of a pin pair over every side state that sensitises it."""
    if not subjects:
        raise MeasureError("no side state to take a timing sense from")
    odd = [arc for arc in subjects if arc.sense not in SENSES]
    if odd:
        raise MeasureError(f"{odd[0].related} to {odd[0].output} at {odd[0].side_text}: "
                           f"sense '{odd[0].sense}' is not one of {', '.join(SENSES)}")
    senses = {arc.sense for arc in subjects}
    return senses.pop() if len(senses) == 1 else "non_unate"


def merge(arcs: list[ArcTables], subjects: list[Arc]) -> tuple[str, dict]:
    """One input-to-output timing from every side state.

    Each point takes the delay of the slowest side state, with that state's
    slew and energy, because a delay must hold for any state its arc allows.

    The sense comes from subjects, every side state of the pin pair, and not
    from the tables alone. Where one state stands for the others only its
    tables are simulated, and an XOR input would then read as unate.
    """
    if not arcs:
        raise MeasureError("no arc to merge")
    strays = [entry.arc for entry in arcs if entry.arc not in subjects]
    if strays:
        raise MeasureError(f"{strays[0].related} to {strays[0].output}: tables of side state "
                           f"{strays[0].side_text}, which is not among the pin pair's states")
    sense = sense_of(subjects)

    first = arcs[0].tables["cell_rise"]
    merged = {name: [[None] * len(first[0]) for _ in first] for name in TABLES}
    for direction in ("rise", "fall"):
        for row in range(len(first)):
            for column in range(len(first[0])):
                pick = slowest([entry.tables[f"cell_{direction}"][row][column]
                                for entry in arcs])
                for name in (f"cell_{direction}", f"{direction}_transition",
                             f"{direction}_power"):
                    merged[name][row][column] = arcs[pick].tables[name][row][column]
    return sense, merged


# ---------------------------------------------------------------------------
# Capacitance and leakage
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitance:
    """One pin's charge over swing in each side state, pF.

    Liberty takes the greatest state of each edge as its figure, so that
    STA loads a driver with the most a pin draws, and the least to the
    greatest as the edge's range.
    """
    rises: tuple
    falls: tuple

    def __post_init__(self):
        if not self.rises or len(self.rises) != len(self.falls):
            raise MeasureError(f"{len(self.rises)} rising and {len(self.falls)} falling "
                               "capacitance states")

    @property
    def rise(self) -> float:
        return max(self.rises)

    @property
    def fall(self) -> float:
        return max(self.falls)

    @property
    def rise_range(self) -> tuple[float, float]:
        return min(self.rises), max(self.rises)

    @property
    def fall_range(self) -> tuple[float, float]:
        return min(self.falls), max(self.falls)


def capacitance(values: dict, count: int, vdd: float, where: str) -> Capacitance:
    """Rise and fall charge over swing of each of count side states, pF."""
    rises, falls = [], []
    for k in range(count):
        names = (capacitance_name("r", k), capacitance_name("f", k))
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"{where}: side state {k} has no value for {', '.join(missing)}")
        rise = -values[names[0]] / vdd * 1e12
        fall = values[names[1]] / vdd * 1e12
        for label, value in (("rise", rise), ("fall", fall)):
            if value <= 0:
                raise MeasureError(f"{where}: side state {k} {label} capacitance "
                                   f"{value:.4g} pF is not positive")
        rises.append(rise)
        falls.append(fall)
    return Capacitance(tuple(rises), tuple(falls))


def leakage(values: dict, count: int, where: str, floor: float = 0.0) -> list[float]:
    """Leakage power of each state in pW.

    floor is the resolution of the operating point, pW: a power within it
    of zero (either sign) is below what the solver resolves, and the state
    takes the floor, an upper bound. Below it a negative power is an error.
    """
    powers = []
    for k in range(count):
        value = values[f"p_{k}"] * 1e12
        if abs(value) <= floor:
            value = floor
        if value < 0:
            raise MeasureError(f"{where}: state {k} leakage {value:.4g} pW is negative")
        powers.append(value)
    return powers


# The sources' currents may miss zero by the operating point's resolution,
# or by this share of the supply current where that is larger.
BALANCE_SHARE = 0.01


def balance(values: dict, count: int, vdd: float, where: str) -> None:
    """Every state's source currents sum to zero, so KCL closes.

    A DC operating point can stop with a floating node far from its own
    level and a supply current that flows nowhere; its power is then no
    leakage of the cell.
    """
    for k in range(count):
        names = (f"p_{k}", balance_name(k))
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"{where}: state {k} has no value for {', '.join(missing)}")
        supply = abs(values[f"p_{k}"]) / vdd
        limit  = max(ABSTOL, BALANCE_SHARE * supply)
        if abs(values[balance_name(k)]) > limit:
            raise MeasureError(f"{where}: state {k}'s source currents sum to "
                               f"{values[balance_name(k)]:.4g} A against a supply current of "
                               f"{supply:.4g} A, so its operating point has not converged")


def unresolved(powers: list[float], floor: float) -> bool:
    """Whether any state's leakage is the operating point's resolution."""
    return floor > 0 and any(power == floor for power in powers)


def output_levels(values: dict, states: list[dict], function, vdd: float, where: str) -> None:
    """Every output at the rail that its function gives, in every leakage state.

    A DC operating point can settle in a wrong state (a latch, a tie cell's
    pair of devices), and its power then belongs to no state of the cell.
    """
    for k, state in enumerate(states):
        for output in function.outputs:
            level = values[level_name(k, output)]
            rail = vdd if function.value(output, state) else 0.0
            if abs(level - rail) > setup.SETTLED * vdd:
                condition = " ".join(f"{pin}={int(value)}" for pin, value in state.items())
                raise MeasureError(f"{where}: {output} at {level:.4g} V in state "
                                   f"{condition or 'with no input'}, not at {rail:g} V")


def source_leakage(values: dict, count: int, ports: list[str], where: str) -> list[float]:
    """Leakage power of each state in pW, the sum of what every source delivers."""
    powers = []
    for k in range(count):
        names   = [power_name(k, port) for port in ports]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"{where}: state {k} has no value for {', '.join(missing)}")
        value = sum(values[name] for name in names) * 1e12
        if value < 0:
            raise MeasureError(f"{where}: state {k} leakage {value:.4g} pW is negative")
        powers.append(value)
    return powers
