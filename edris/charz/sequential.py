# ---------------------------------------------------------------------------
# sequential.py -- flip-flop schedules, edge tables and leakage
# ---------------------------------------------------------------------------
"""Decks of a rising-edge flip-flop with an active-low clear.

Every transient starts with the clear asserted, so that the state is known,
and then drives the pins through piecewise-linear edges. One deck holds
many transients: the waves of each are set on the sources with alter
before it runs.

The decks of the clock-to-output and clear-to-output tables are written
here and run in rounds by edris.charz.timing. The probes of setup, hold,
recovery, removal and pulse width are scheduled here and searched by
edris.charz.constraints.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from edris import expression
from edris.cells import Cell
from edris.charz import decks, measure, setup
from edris.charz.decks import (
    OPTIONS, PREFIX, Deck, DeckError, Point, Window, _echo, _number, _power_source, preamble,
)
from edris.charz.function import Arc
from edris.expression import ExpressionError

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

CONSTRAINT_SLEWS_NS = setup.CONSTRAINT_SLEWS_NS
SIDE_SLEW_NS        = setup.CAPACITANCE_SLEW_NS      # pins that no index drives
CONSTRAINT_LOAD_PF  = setup.LOADS_PF[0]

RESET_RELEASE_NS    = 0.5       # start of the clear's release
FIRST_EDGE_NS       = 2.0       # start of the clock edge that sets the prior state
HALF_PERIOD_NS      = 2.5       # clock high, then low, before the edge under test
SEARCH_SETTLE_NS    = 3.0       # after the last edge, before the state is read
CAPTURED            = 0.10      # state read as a rail within this share of vdd


class SequentialError(ValueError):
    """A flip-flop that these decks can't drive."""


# ---------------------------------------------------------------------------
# Pins of the flip-flop
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class FlopPins:
    clock:   str
    data:    str
    reset:   str                    # active low
    q:       str                    # output of IQ
    q_n:     str                    # output of IQN

    @classmethod
    def of(cls, cell: Cell) -> "FlopPins":
        flop = cell.flop
        if flop is None:
            raise SequentialError(f"{cell.name} has no flip-flop description")
        try:
            tree = expression.parse(flop.clear, f"{cell.name} clear")
        except ExpressionError as error:
            raise SequentialError(str(error)) from None
        if tree[0] != "not" or tree[1][0] != "name":
            raise SequentialError(f"{cell.name}: clear '{flop.clear}' is not one active-low pin")
        outputs = {pin.function: pin.name for pin in cell.pins if pin.direction == "OUTPUT"}
        state, state_n = flop.states
        if set(outputs) != {state, state_n}:
            raise SequentialError(f"{cell.name}: outputs must be {state} and {state_n}")
        inputs = set(cell.signal_pins("INPUT"))
        pins = cls(flop.clocked_on, flop.next_state, tree[1][1], outputs[state], outputs[state_n])
        if {pins.clock, pins.data, pins.reset} != inputs:
            raise SequentialError(f"{cell.name}: inputs {sorted(inputs)} are not clock, "
                                  f"data and clear")
        return pins


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def ramp_ns(slew_ns: float) -> float:
    return slew_ns / (setup.SLEW_UPPER - setup.SLEW_LOWER)


class Wave:
    """An input's level: a start level and straight edges, in ns."""

    def __init__(self, pin: str, level: float):
        self.pin = pin
        self.start = level
        self.points = []            # (time ns, level V)

    @property
    def level(self) -> float:
        return self.points[-1][1] if self.points else self.start

    def edge(self, start_ns: float, ramp: float, level: float) -> "Wave":
        if ramp <= 0:
            raise DeckError(f"{self.pin}: edge ramp {ramp} ns is not positive")
        if self.points and start_ns <= self.points[-1][0]:
            raise DeckError(f"{self.pin}: edge at {start_ns:.4f} ns overlaps the one before")
        self.points += [(start_ns, self.level), (start_ns + ramp, level)]
        return self

    def pulse(self, centre_ns: float, width_ns: float, ramp: float, level: float) -> "Wave":
        """A full-swing pulse whose crossings of the middle level lie width_ns apart.

        It reaches the level, holds it for width_ns - ramp and returns, so
        no pulse is narrower than its ramp.
        """
        if ramp <= 0:
            raise DeckError(f"{self.pin}: pulse ramp {ramp} ns is not positive")
        if width_ns < ramp * (1 - 1e-9):
            raise DeckError(f"{self.pin}: pulse width {width_ns:.6g} ns is narrower than "
                            f"its ramp {ramp:.6g} ns")
        base = self.level
        start = centre_ns - ramp / 2
        if self.points and start <= self.points[-1][0]:
            raise DeckError(f"{self.pin}: pulse at {centre_ns:.4f} ns overlaps the edge before")
        top = max(width_ns - ramp, 0.0) + 1e-6
        self.points += [(start, base), (start + ramp, level), (start + ramp + top, level),
                        (start + 2 * ramp + top, base)]
        return self


def source_lines(waves: list[Wave]) -> list[str]:
    """PWL sources of the waves, as the deck declares them."""
    return [f"v{wave.pin.lower()} {wave.pin.lower()} 0 pwl({decks.pwl(wave_points(wave))})"
            for wave in waves]


def alter_lines(waves: list[Wave]) -> list[str]:
    """The waves of the next transient, set on the declared sources.

    The transients of a deck may differ in levels, times and point counts.
    """
    return [decks.alter_pwl(wave.pin.lower(), wave_points(wave)) for wave in waves]


def wave_points(wave: Wave) -> list[tuple[float, float]]:
    """(time s, level V) of a wave, from time zero."""
    return [(0.0, wave.start)] + [(time * 1e-9, level) for time, level in wave.points]


# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------

@dataclass
class Schedule:
    """One transient: the inputs, the edge that Q answers, what Q must do."""
    waves:      list
    edge_ns:    float               # middle crossing of the edge that Q answers
    end_ns:     float
    expect:     int = 0             # state of Q at the end
    switch:     str | None = None   # Q's edge (rise, fall), or None where Q stands
    watch_ns:   float = 0.0         # from here on Q's crossing or peak is read


def _base(pins: FlopPins, vdd: float, clock_ramp: float, prior: int) -> tuple:
    """Clear, release, and a first clock edge that loads the prior state."""
    side = ramp_ns(SIDE_SLEW_NS)
    reset = Wave(pins.reset, 0.0).edge(RESET_RELEASE_NS, side, vdd)
    data = Wave(pins.data, vdd * prior)
    clock = Wave(pins.clock, 0.0).edge(FIRST_EDGE_NS, clock_ramp, vdd)
    fall = FIRST_EDGE_NS + clock_ramp + HALF_PERIOD_NS
    return reset, data, clock, fall


SEARCH_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall",
                "recovery", "removal", "width_clock_high", "width_clock_low", "width_reset_low")


def search_schedule(pins: FlopPins, vdd: float, kind: str, related_slew: float,
                    constrained_slew: float, offset: float) -> Schedule:
    """The transient of one probe; offset is the constraint under test, ns.

    A pulse width's related slew is its own, and its offset its width.
    """
    if kind not in SEARCH_KINDS:
        raise SequentialError(f"unknown search kind {kind}")
    clock_ramp = ramp_ns(related_slew)
    pin_ramp = ramp_ns(constrained_slew)
    side = ramp_ns(SIDE_SLEW_NS)

    if kind.startswith(("setup", "hold")):
        rising = kind.endswith("rise")
        captured = int(rising) if kind.startswith("setup") else int(not rising)
        before = int(not rising)            # data level before its edge under test
        reset, data, clock, fall = _base(pins, vdd, clock_ramp, 1 - captured)
        if data.level != vdd * before:
            data.edge(FIRST_EDGE_NS + clock_ramp + HALF_PERIOD_NS / 2, side, vdd * before)
        clock.edge(fall, clock_ramp, 0.0)
        start = fall + clock_ramp + HALF_PERIOD_NS
        clock.edge(start, clock_ramp, vdd)
        edge = start + clock_ramp / 2
        middle = edge - offset if kind.startswith("setup") else edge + offset
        data.edge(middle - pin_ramp / 2, pin_ramp, vdd * (1 - before))
        end = max(edge, middle) + pin_ramp + SEARCH_SETTLE_NS
        switch = "rise" if captured else "fall"
        return Schedule([clock, data, reset], edge, end, captured, switch, start)

    if kind in ("recovery", "removal"):
        reset = Wave(pins.reset, 0.0)
        data = Wave(pins.data, vdd)
        clock = Wave(pins.clock, 0.0)
        start = FIRST_EDGE_NS + 2 * (clock_ramp + HALF_PERIOD_NS)
        clock.edge(start, clock_ramp, vdd)
        edge = start + clock_ramp / 2
        middle = edge - offset if kind == "recovery" else edge + offset
        reset.edge(middle - pin_ramp / 2, pin_ramp, vdd)
        end = max(edge, middle) + pin_ramp + SEARCH_SETTLE_NS
        if kind == "recovery":
            return Schedule([clock, data, reset], edge, end, 1, "rise", start)
        watch = min(start, middle - pin_ramp / 2)
        return Schedule([clock, data, reset], edge, end, 0, None, watch)

    if kind == "width_clock_high":
        reset = Wave(pins.reset, 0.0).edge(RESET_RELEASE_NS, side, vdd)
        clock = Wave(pins.clock, 0.0)
        data = Wave(pins.data, vdd)
        centre = FIRST_EDGE_NS + 2 * HALF_PERIOD_NS
        clock.pulse(centre, offset, pin_ramp, vdd)
        end = centre + offset + pin_ramp + SEARCH_SETTLE_NS
        return Schedule([clock, data, reset], centre, end, 1, "rise", centre - pin_ramp / 2)

    if kind == "width_clock_low":
        reset, data, clock, _ = _base(pins, vdd, side, 0)
        data.edge(FIRST_EDGE_NS + side + HALF_PERIOD_NS / 2, side, vdd)
        centre = FIRST_EDGE_NS + side + HALF_PERIOD_NS
        clock.pulse(centre, offset, pin_ramp, 0.0)
        end = centre + offset + pin_ramp + SEARCH_SETTLE_NS
        edge = centre + offset
        return Schedule([clock, data, reset], edge, end, 1, "rise", edge - pin_ramp / 2)

    if kind == "width_reset_low":
        reset, data, clock, fall = _base(pins, vdd, side, 1)
        clock.edge(fall, side, 0.0)
        centre = fall + side + HALF_PERIOD_NS
        reset.pulse(centre, offset, pin_ramp, 0.0)
        end = centre + offset + pin_ramp + SEARCH_SETTLE_NS
        return Schedule([clock, data, reset], centre, end, 0, "fall", centre - pin_ramp / 2)

    raise SequentialError(f"search kind {kind} has no schedule")


# ---------------------------------------------------------------------------
# Edge tables: clock to output and clear to output
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class EdgePlan:
    """One table deck: the related pin, the output, the side levels."""
    related: str
    output:  str
    side:    tuple                  # ((pin, level), ...)
    sense:   str                    # of the output's first edge


CLOCK_LOW_NS = HALF_PERIOD_NS      # between the two measured clock edges


def clock_schedule(pins: FlopPins, vdd: float, point: Point) -> tuple[list, Window, Window, float]:
    """Two clock edges: the first loads a 1, the second a 0.

    The clock falls where the first edge's window ends, D falls 1 ns after
    that ramp, and the clock stays low for CLOCK_LOW_NS, so the time between
    the edges does not follow the first edge's settling.
    """
    ramp = point.ramp * 1e9
    side = ramp_ns(SIDE_SLEW_NS)
    reset, data, clock, _ = _base(pins, vdd, ramp, 1)
    first = Window(FIRST_EDGE_NS * 1e-9, FIRST_EDGE_NS * 1e-9 + point.ramp + point.settle(0))
    fall = first.end * 1e9
    clock.edge(fall, ramp, 0.0)
    data.edge(fall + ramp + 1.0, side, 0.0)
    start = fall + ramp + CLOCK_LOW_NS
    clock.edge(start, ramp, vdd)
    second = Window(start * 1e-9, start * 1e-9 + point.ramp + point.settle(1))
    return [clock, data, reset], first, second, second.end * 1e9 + 0.05


def clear_schedule(pins: FlopPins, vdd: float, point: Point, side_levels: dict) -> tuple:
    """A 1 loaded, the side levels set, then the clear asserted."""
    ramp = point.ramp * 1e9
    side = ramp_ns(SIDE_SLEW_NS)
    reset, data, clock, settle_at = _base(pins, vdd, side, 1)
    if not side_levels[pins.clock]:
        clock.edge(settle_at, side, 0.0)
    if not side_levels[pins.data]:
        data.edge(settle_at + side + 1.0, side, 0.0)
    start = settle_at + 2 * side + 1.0 + HALF_PERIOD_NS
    reset.edge(start, ramp, 0.0)
    window = Window(start * 1e-9, start * 1e-9 + point.ramp + point.settle(0))
    return [clock, data, reset], window, window.end * 1e9 + 0.05


def edge_deck(key: str, title: str, cell: str, pins: FlopPins, rails: dict,
              corner: setup.Corner, netlist: Path, entries: list) -> Deck:
    """One transient for each (plan, point, tag, pilot) of entries, all of one
    related pin and output; the measures carry the tag, a pilot's the ladder too."""
    vdd = corner.vdd
    deck = Deck(key, cell, corner.name, "timing")
    related, output = decks.one_pair(key, entries)

    lines = preamble(title, cell, corner, netlist, rails)
    for pin in (pins.q, pins.q_n):
        lines.append(f"c{pin.lower()} {pin.lower()} 0 {_number(CONSTRAINT_LOAD_PF * 1e-12)}")

    source = _power_source(rails)
    step = _number(setup.MAX_STEP_NS * 1e-9)
    body = []
    for plan, point, tag, pilot in entries:
        if related == pins.clock:
            waves, _, _, stop = clock_schedule(pins, vdd, point)
            in_direction = "rise"
        else:
            waves, _, stop = clear_schedule(pins, vdd, point, dict(plan.side))
            in_direction = "fall"
        if not body:
            lines += source_lines(waves)
        body += alter_lines(waves)
        body += [f"alter c{output.lower()} = {_number(point.load)}",
                 f"tran {step} {_number(stop * 1e-9)} 0 {step}"]
        for mark, window, direction in windows(plan, pins, vdd, point):
            cuts = [(number, time, decks.ladder_names(mark, tag, number))
                    for number, time in decks.ladder(window, point.ramp)] if pilot else None
            measures, printed = decks.edge_measures(decks.edge_names(mark, tag), related,
                                                    in_direction, output, direction, vdd,
                                                    source, window, point.ramp, cuts)
            body += measures
            deck.expected += printed
        body.append(f'echo "{PREFIX} point_{tag} {point.index}"')
        deck.expected.append(f"point_{tag}")
        deck.transients += 1
    lines.append(OPTIONS)
    lines += [".control", *body, "quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck


def windows(plan: EdgePlan, pins: FlopPins, vdd: float, point: Point) -> list:
    """(mark, window, output direction) of each measured edge of a point."""
    first = "rise" if plan.sense == "positive_unate" else "fall"
    if plan.related == pins.clock:
        _, rising, falling, _ = clock_schedule(pins, vdd, point)
        return [("r", rising, first), ("f", falling, "fall" if first == "rise" else "rise")]
    _, window, _ = clear_schedule(pins, vdd, point, dict(plan.side))
    return [("f", window, first)]


def edge_tables(plan: EdgePlan, pins: FlopPins, values: dict, points: list[Point], vdd: float,
                where: str, leakage: dict | None = None) -> measure.ArcTables:
    """Delay, slew and energy tables of every output edge that a plan measures;
    leakage maps each edge's mark to the supply current it ends in."""
    rows, columns = len(setup.SLEWS_NS), len(setup.LOADS_PF)
    tables = {}
    arc = Arc(plan.related, plan.output, plan.side, plan.sense)
    for point in points:
        row, column = divmod(point.index, columns)
        for mark, window, direction in windows(plan, pins, vdd, point):
            names = decks.edge_names(mark, point.index)
            figures = measure.edge(values, names, window, direction, point, vdd,
                                   f"{where} point {point.index}", (leakage or {}).get(mark))
            for name, value in ((f"cell_{direction}", figures.delay),
                                (f"{direction}_transition", figures.slew),
                                (f"{direction}_power", figures.energy)):
                tables.setdefault(name, [[None] * columns for _ in range(rows)])
                tables[name][row][column] = value
    return measure.ArcTables(arc, tables)


def slowest_side(arcs: list[measure.ArcTables]) -> dict:
    """Each point's tables from the side state with the greatest delay."""
    if not arcs:
        raise SequentialError("no side state to merge")
    names = set(arcs[0].tables)
    if any(set(entry.tables) != names for entry in arcs):
        raise SequentialError("side states measured different edges")
    first = next(iter(arcs[0].tables.values()))
    merged = {name: [[None] * len(first[0]) for _ in first] for name in names}
    for direction in ("rise", "fall"):
        if f"cell_{direction}" not in names:
            continue
        for row in range(len(first)):
            for column in range(len(first[0])):
                pick = measure.slowest([entry.tables[f"cell_{direction}"][row][column]
                                        for entry in arcs])
                for name in (f"cell_{direction}", f"{direction}_transition",
                             f"{direction}_power"):
                    merged[name][row][column] = arcs[pick].tables[name][row][column]
    return merged


def edge_plans(pins: FlopPins) -> list[EdgePlan]:
    """Clock arcs of both outputs; clear arcs at either clock level.

    The clear reaches the outputs through the slave latch while the clock
    is low and through the master and the transfer gate while it is high,
    so both levels are side states. The data input is held high: it is
    isolated from the clear's path in either clock phase.
    """
    plans = [EdgePlan(pins.clock, pins.q, (), "positive_unate"),
             EdgePlan(pins.clock, pins.q_n, (), "negative_unate")]
    for clock in (0, 1):
        side = ((pins.clock, clock), (pins.data, 1))
        plans.append(EdgePlan(pins.reset, pins.q, side, "negative_unate"))
        plans.append(EdgePlan(pins.reset, pins.q_n, side, "positive_unate"))
    return plans


# ---------------------------------------------------------------------------
# Leakage of every input and stored state
# ---------------------------------------------------------------------------

# A DC operating point can't be trusted to land in the stored state while
# the clock is high, so each state is set by a transient and held for 2 ms,
# where the supply current is read. Within the first microseconds the
# current still carries the integration's charge error over each step, which
# falls as the steps lengthen; from 2 ms to 20 ms no state moves by 0.1 pW.
LEAKAGE_HOLD_NS     = 2.0e6
LEAKAGE_AVERAGE_NS  = 2.0e5
LEAKAGE_MAX_STEP_NS = 1.0e5


def leakage_states(pins: FlopPins) -> list[dict]:
    """Every clock, data and stored level with the clear released, then
    every clock and data level with the clear asserted and the state 0."""
    states = []
    for clock, data, state in itertools.product((0, 1), repeat=3):
        states.append({pins.clock: clock, pins.data: data, pins.reset: 1, "state": state})
    for clock, data in itertools.product((0, 1), repeat=2):
        states.append({pins.clock: clock, pins.data: data, pins.reset: 0, "state": 0})
    return states


def leakage_schedule(pins: FlopPins, vdd: float, state: dict) -> tuple[list, float]:
    """Load the stored level with a clock edge, then set the inputs to the state."""
    side = ramp_ns(SIDE_SLEW_NS)
    reset, data, clock, fall = _base(pins, vdd, side, state["state"])
    time = fall
    if not state[pins.clock]:
        clock.edge(time, side, 0.0)
    time += side + 1.0
    if state[pins.data] != state["state"]:
        data.edge(time, side, vdd * state[pins.data])
    time += side + 1.0
    if not state[pins.reset]:
        reset.edge(time, side, 0.0)
    # equal point counts in every transient of the deck
    for wave, edges in ((clock, 2), (data, 1), (reset, 2)):
        while len(wave.points) < 2 * edges:
            last = wave.points[-1][0] if wave.points else 0.1
            wave.points += [(last + 0.01, wave.level), (last + 0.02, wave.level)]
    return [clock, data, reset], time + side + LEAKAGE_HOLD_NS + LEAKAGE_AVERAGE_NS


def state_when(pins: FlopPins, state: dict) -> str:
    """Liberty condition of a state, over the inputs and both outputs."""
    parts = [pin if state[pin] else f"!{pin}" for pin in (pins.clock, pins.data, pins.reset)]
    parts += [pins.q if state["state"] else f"!{pins.q}",
              f"!{pins.q_n}" if state["state"] else pins.q_n]
    return "&".join(parts)


def leakage_deck(cell: str, pins: FlopPins, rails: dict, corner: setup.Corner,
                 netlist: Path, states: list[dict]) -> Deck:
    vdd = corner.vdd
    deck = Deck(f"{cell}.{corner.name}.leakage", cell, corner.name, "leakage")
    lines = preamble(f"{cell} leakage at {corner.name}", cell, corner, netlist, rails)
    for output in (pins.q, pins.q_n):
        lines.append(f"c{output.lower()} {output.lower()} 0 {_number(CONSTRAINT_LOAD_PF * 1e-12)}")
    source = _power_source(rails)
    body = []
    step = _number(LEAKAGE_MAX_STEP_NS * 1e-9)
    for k, state in enumerate(states):
        waves, end = leakage_schedule(pins, vdd, state)
        if not body:
            lines += source_lines(waves)
        start = _number((end - LEAKAGE_AVERAGE_NS) * 1e-9)
        body += alter_lines(waves)
        body += [f"tran {step} {_number((end + 0.05) * 1e-9)} 0 {step}",
                 f"meas tran i_{k} avg i({source}) from={start} to={_number(end * 1e-9)}",
                 f"meas tran v_{k} find v({pins.q.lower()}) at={_number(end * 1e-9)}",
                 _echo(f"i_{k}"), _echo(f"v_{k}")]
        deck.expected += [f"i_{k}", f"v_{k}"]
        deck.transients += 1
    lines.append(OPTIONS)
    lines += [".control", *body, "quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck


def leakage(values: dict, pins: FlopPins, states: list[dict], vdd: float, where: str) -> list:
    """(when, pW) of each state; a state that did not hold its level fails."""
    entries = []
    for k, state in enumerate(states):
        level = values[f"v_{k}"]
        if abs(level - vdd * state["state"]) > CAPTURED * vdd:
            raise measure.MeasureError(f"{where}: state {k} holds {pins.q} at {level:.3g} V, "
                                       f"not {vdd * state['state']:g} V")
        power = -vdd * values[f"i_{k}"] * 1e12
        if power < 0:
            raise measure.MeasureError(f"{where}: state {k} leakage {power:.4g} pW is negative")
        entries.append((state_when(pins, state), power))
    return entries
