# ---------------------------------------------------------------------------
# timing.py -- delay tables in rounds: pilots, probes, grid
# ---------------------------------------------------------------------------
"""The delay, slew and energy tables of one related pin to one output.

A table runs in rounds, each one deck in one worker:

    pilots  every side state at the fastest slew and the lightest and the
            heaviest load, with the whole settling time (SETTLE_NS, doubled
            where they need more). Their ladders size the settling of every
            other point.
    probes  where the arc has more than one side state: every state at the
            other corners of the grid and its middle.
    grid    the rest of the grid, for the state that is the slowest at every
            probe (or within a tie of it in delay, slew and energy), or for
            every state where no one state is.

A point's settling after each ramp is the pilots' need interpolated over the
load, times SETTLE_MARGIN, and never below SETTLE_MIN_NS or above the
pilots' own settling. The need falls as the slew grows, so the fastest slew
bounds each load column. Pilots that have not settled by the end of their
own window, by the check that every window must pass, run again with it
doubled (SETTLE_NS at first).

Every edge of a state ends in the same state of the cell at every point, so
its leakage is one current: the end current of the pilot that settles the
furthest (the smaller of the two), at the end of its window. Each window's energy
takes that current off, not its own end current, which a short window
still finds falling.
"""

from __future__ import annotations

from edris.charz import decks, measure, sequential, setup
from edris.charz.decks import Deck, Point
from edris.charz.measure import ArcTables, MeasureError

# Side states tie where the slowest state's delay, slew and energy lie
# within half the rebuilt tolerance (1 % or 0.5 ps) of a state's.
TIE_SHARE = 0.005
TIE_NS    = 0.00025


# ---------------------------------------------------------------------------
# Kinds of deck
# ---------------------------------------------------------------------------

class Combinational:
    """Decks of a combinational arc: each transient an input rise, then its fall."""

    def __init__(self, cell: str, inputs: list, outputs: list, rails: dict,
                 corner: setup.Corner, netlist):
        self.cell, self.inputs, self.outputs = cell, inputs, outputs
        self.rails, self.corner, self.netlist = rails, corner, netlist

    def windows(self, arc, point: Point) -> list:
        """(mark, window, output direction) of each edge of a point."""
        first = "rise" if arc.sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        return [("r", point.rise, first), ("f", point.fall, second)]

    def deck(self, key: str, title: str, entries: list) -> Deck:
        return decks.timing_deck(key, title, self.cell, self.inputs, self.outputs, self.rails,
                                 self.corner, self.netlist, entries)

    def tables(self, arc, values: dict, points: list, where: str, leakage: dict) -> ArcTables:
        return measure.arc_tables(arc, values, points, self.corner.vdd, where,
                                  leakage=leakage)


class Flop:
    """Decks of a flip-flop's clock or clear arc."""

    def __init__(self, cell: str, pins, rails: dict, corner: setup.Corner, netlist):
        self.cell, self.pins, self.rails = cell, pins, rails
        self.corner, self.netlist = corner, netlist

    def windows(self, plan, point: Point) -> list:
        return sequential.windows(plan, self.pins, self.corner.vdd, point)

    def deck(self, key: str, title: str, entries: list) -> Deck:
        return sequential.edge_deck(key, title, self.cell, self.pins, self.rails, self.corner,
                                    self.netlist, entries)

    def tables(self, plan, values: dict, points: list, where: str, leakage: dict) -> ArcTables:
        return sequential.edge_tables(plan, self.pins, values, points, self.corner.vdd, where,
                                      leakage)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def side_text(subject) -> str:
    return "_".join(f"{pin}{int(level)}" for pin, level in subject.side) or "none"


def tie(slow: measure.Edge, other: measure.Edge) -> bool:
    """Whether a state's edge may stand for the slowest one's."""
    def near(a: float, b: float, floor: float) -> bool:
        return abs(a - b) <= max(TIE_SHARE * abs(a), floor)
    return (near(slow.delay, other.delay, TIE_NS) and near(slow.slew, other.slew, TIE_NS)
            and near(slow.energy, other.energy, setup.ENERGY_FLOOR_PJ))


class TimingTable:
    """One related pin to one output at one corner, over its side states."""

    def __init__(self, key: str, cell: str, corner: setup.Corner, form, subjects: list,
                 points: list):
        if not subjects:
            raise MeasureError(f"{key}: a timing table needs a side state")
        self.key      = key
        self.cell     = cell
        self.corner   = corner
        self.form     = form
        self.subjects = list(subjects)
        self.grid     = list(points)
        self.points   = [{} for _ in subjects]      # index -> the point as simulated
        self.values   = [{} for _ in subjects]      # measures, by point index
        self.needs    = [None] * len(subjects)      # per edge: (lightest, heaviest) ns
        self.leakage  = [None] * len(subjects)      # mark -> end state's supply current, A
        self.chosen   = None                        # states simulated over the grid
        self.pilot_settle = setup.SETTLE_NS         # settling of the pilots' edges, ns
        self.doublings    = 0
        self.stage    = "pilots"
        self.rounds   = 0
        self.transients = 0
        self.dc_points  = 0
        columns = len(setup.LOADS_PF)
        rows = len(self.grid) // columns
        if rows * columns != len(self.grid):
            raise MeasureError(f"{key}: {len(self.grid)} points do not fill a {columns}-load grid")
        self.pilots = (0, columns - 1)
        self.probes = tuple(dict.fromkeys(
            self.pilots + ((rows - 1) * columns, rows * columns - 1,
                           (rows // 2) * columns + columns // 2)))

    @property
    def related(self) -> str:
        return self.subjects[0].related

    @property
    def output(self) -> str:
        return self.subjects[0].output

    @property
    def done(self) -> bool:
        return self.stage == "done"

    # ----------------------------------------------------------------------
    # Settling
    # ----------------------------------------------------------------------

    def sized(self, state: int, point: Point) -> Point:
        """The point with the settling after each edge that the pilots give."""
        light, heavy = (self.grid[index].load for index in self.pilots)
        share = (point.load - light) / (heavy - light)
        settles = []
        for low, high in self.needs[state]:
            need = low + (high - low) * share
            settles.append(min(max(setup.SETTLE_MARGIN * need, setup.SETTLE_MIN_NS),
                               self.pilot_settle))
        return Point(point.index, point.slew, point.load, tuple(settles))

    def pilot(self, state: int, index: int) -> Point:
        """A pilot point, every edge with the pilots' whole settling."""
        point = self.grid[index]
        edges = len(self.form.windows(self.subjects[state], point))
        return Point(point.index, point.slew, point.load, (self.pilot_settle,) * edges)

    def _widen(self) -> bool:
        """Double the pilots' window where one of their edges has not settled
        in it, by the check that every window must pass."""
        problems = [problem for state in range(len(self.subjects)) for index in self.pilots
                    for problem in self._unsettled(state, index) if problem]
        if not problems:
            return False
        if self.doublings == setup.PILOT_DOUBLINGS:
            raise MeasureError(f"{self.key}: a pilot has not settled in a {self.pilot_settle:g} "
                               f"ns window after {self.doublings} doublings: {problems[0]}")
        self.pilot_settle *= 2
        self.doublings += 1
        return True

    def _size(self, state: int) -> None:
        subject, values = self.subjects[state], self.values[state]
        marks = [mark for mark, _, _ in self.form.windows(subject, self.grid[0])]
        self.leakage[state] = {mark: min((values[f"iend_{mark}_{index}"] for index in self.pilots),
                                         key=abs) for mark in marks}
        needs = []
        for index in self.pilots:
            point = self.points[state][index]
            where = f"{self.key} {side_text(subject)} pilot {index}"
            needs.append([measure.settling_need(values, mark, index, window, direction, point,
                                                self.corner.vdd, where,
                                                self.leakage[state][mark])
                          for mark, window, direction in self.form.windows(subject, point)])
        self.needs[state] = list(zip(*needs))

    # ----------------------------------------------------------------------
    # Rounds
    # ----------------------------------------------------------------------

    def _unsettled(self, state: int, index: int) -> list[str]:
        subject, point = self.subjects[state], self.points[state][index]
        return [measure.unsettled(self.values[state], decks.edge_names(mark, index), window,
                                  direction, point, self.corner.vdd, self.leakage[state][mark])
                for mark, window, direction in self.form.windows(subject, point)]

    def _entries(self) -> list:
        """(state, point, pilot) of every transient of the next round."""
        if self.stage == "pilots":
            return [(state, self.pilot(state, index), True) for state in range(len(self.subjects))
                    for index in self.pilots]
        if self.stage == "probes":
            return [(state, self.sized(state, self.grid[index]), False)
                    for state in range(len(self.subjects)) for index in self.probes
                    if index not in self.points[state]]
        return [(state, self.sized(state, point), False) for state in self.chosen
                for point in self.grid if point.index not in self.points[state]]

    def deck(self) -> tuple[Deck, list]:
        entries = self._entries()
        if not entries:
            raise MeasureError(f"{self.key}: a round with nothing to simulate")
        tagged = [(self.subjects[state], point, f"t{k}", pilot)
                  for k, (state, point, pilot) in enumerate(entries)]
        title = (f"{self.cell} {self.related} to {self.output}, {self.stage}, at "
                 f"{self.corner.name}")
        deck = self.form.deck(f"{self.key}.round{self.rounds}", title, tagged)
        return deck, entries

    def record(self, values: dict, entries: list) -> None:
        """Each transient's measures under its point, then the next stage."""
        for k, (state, point, pilot) in enumerate(entries):
            tag, kept = f"t{k}", self.values[state]
            for mark, window, _ in self.form.windows(self.subjects[state], point):
                for name, printed in decks.edge_names(mark, tag).items():
                    kept[f"{name}_{mark}_{point.index}"] = values[printed]
                for step, _ in decks.ladder(window, point.ramp) if pilot else ():
                    for name, printed in decks.ladder_names(mark, tag, step).items():
                        kept[f"{name}_{mark}_{point.index}_{step}"] = values[printed]
            self.points[state][point.index] = point
        self.transients += len(entries)
        self.rounds += 1

        if self.stage == "pilots":
            for state in range(len(self.subjects)):
                self._size(state)
            if self._widen():
                return
            if len(self.subjects) == 1:
                self.chosen, self.stage = [0], "grid"
            else:
                self.stage = "probes"
        elif self.stage == "probes":
            self.chosen, self.stage = self._choose(), "grid"
        else:
            self.stage = "done"
            self.tables()           # every window checked in this worker

    def _figures(self, state: int, index: int) -> dict:
        """direction -> Edge of one simulated point of a state."""
        subject, point = self.subjects[state], self.points[state][index]
        where = f"{self.key} {side_text(subject)} point {index}"
        return {direction: measure.edge(self.values[state], decks.edge_names(mark, index),
                                        window, direction, point, self.corner.vdd, where,
                                        self.leakage[state][mark])
                for mark, window, direction in self.form.windows(subject, point)}

    def _choose(self) -> list[int]:
        """The one state that stands for every state at every probe, or all."""
        count = len(self.subjects)
        figures = [{index: self._figures(state, index) for index in self.probes}
                   for state in range(count)]
        for state in range(count):
            covers = True
            for index in self.probes:
                for direction, own in figures[state][index].items():
                    edges = [figures[other][index][direction] for other in range(count)]
                    slowest = edges[measure.slowest([edge.delay for edge in edges])]
                    covers &= slowest is own or tie(slowest, own)
            if covers:
                return [state]
        return list(range(count))

    # ----------------------------------------------------------------------
    # Results
    # ----------------------------------------------------------------------

    def tables(self) -> list[ArcTables]:
        """The tables of every state simulated over the whole grid."""
        if not self.done:
            raise MeasureError(f"{self.key}: tables asked before the last round")
        found = []
        for state in self.chosen:
            points = [self.points[state][point.index] for point in self.grid]
            found.append(self.form.tables(self.subjects[state], self.values[state], points,
                                          f"{self.key} {side_text(self.subjects[state])}",
                                          self.leakage[state]))
        return found

    def settling(self) -> list[tuple[str, list]]:
        """(side state, [(lightest, heaviest) need of each edge]) of the pilots, ns."""
        return [(side_text(subject), list(needs))
                for subject, needs in zip(self.subjects, self.needs)]
