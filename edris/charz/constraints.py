# ---------------------------------------------------------------------------
# constraints.py -- flip-flop constraint and pulse-width searches
# ---------------------------------------------------------------------------
"""Constraint tables of a flip-flop at the push-out bound.

A constraint is the least offset at which Q takes its level and its delay
from the edge it answers is at most 10 % above the delay with the
constrained pin clear of that edge. The clear-edge delay is simulated for
each table at the same slews and loads. Removal, where Q stands, is bounded
by the peaks of Q and Q_N staying within 10 % of their rails.

Each point is found by edris.charz.search, seeded from its solved
neighbours. The points of a table advance together, one deck a round, and
a point joins once its neighbours are solved. At one point per table a
second search finds the level boundary (Q takes its level, however late),
so that the margin of the push-out bound can be reported.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from edris.charz import setup
from edris.charz.decks import Deck, _echo, _number, preamble
from edris.charz.measure import MeasureError
from edris.charz.search import RootSearch, extrapolate
from edris.charz.sequential import (
    CAPTURED, CONSTRAINT_LOAD_PF, CONSTRAINT_SLEWS_NS, FlopPins, Schedule, SequentialError,
    alter_lines, ramp_ns, search_schedule, source_lines,
)

# ---------------------------------------------------------------------------
# Criteria
# ---------------------------------------------------------------------------

PUSH_OUT          = 0.10        # delay over its clear-edge value
GLITCH            = 0.10        # removal: peak of Q and Q_N off their rails, share of vdd
CLEAR_GAP_NS      = 2.0         # clear edge: between the constrained ramp and the related one
CONSTRAINT_LIMITS = (2.5, -2.0) # ns: passing and failing offsets of every constraint
PULSE_REACH_NS    = 2.5         # widest pulse probed, beyond its ramp
LEVEL_POINT       = (1, 1)      # row and column of the level boundary in the report
LEVEL_SHARE       = 0.02        # its resolution, finer than a table's to show the margin

# signoff's arcs check expects a disturbance 30 % short of a constraint, but
# never closer than 44 ps at typ_3p30V_25C (68.6 ps at slow_3p00V_125C), as
# its log gives. A tenth of the smaller shift keeps the final bracket well
# inside that window near zero, where 10 % of the value would be below it.
FLOOR_NS          = 0.004

# A probe reads one crossing and the final state, so its transients take a
# 0.05 ns step limit and the default relative tolerance; the delay tables
# keep the fine ones. The clear-edge delay is read the same way, so an
# error shared by the two cancels in their ratio. The clear-edge delays of
# setup_rise at typ_3p30V_25C lie within 0.3 % of the CLK to Q table.
SEARCH_MAX_STEP_NS = 0.05
SEARCH_OPTIONS     = ".option method=gear reltol=1e-3 abstol=1e-15 chgtol=1e-17"

WIDTH_KINDS = ("width_clock_high", "width_clock_low", "width_reset_low")


def excess(kind: str, level_ok: bool, delay: float | None, reference: float | None,
           q_peak: float | None, q_n_low: float | None, vdd: float,
           where: str = "probe") -> tuple[bool, float | None]:
    """(passed, excess) of one probe; a probe where Q did not switch has none.

    The excess is the push-out over 10 % (a ratio), or for removal the peak
    over 10 % of vdd (a share); zero or less passes.
    """
    if kind == "removal":
        if q_peak is None or q_n_low is None:
            raise MeasureError(f"{where}: removal probe without the peaks of Q and Q_N")
        over = max(q_peak / vdd, 1 - q_n_low / vdd) - GLITCH
        if abs(over) < 1e-12:
            over = 0.0
        return over <= 0 and level_ok, over
    if not level_ok or delay is None:
        return False, None
    if reference is None or not reference > 0:
        raise MeasureError(f"{where}: {kind} clear-edge delay {reference!r} is not positive")
    over = delay / reference - (1 + PUSH_OUT)
    if abs(over) < 1e-9:
        over = 0.0
    return over <= 0, over


# ---------------------------------------------------------------------------
# Points and tables
# ---------------------------------------------------------------------------

@dataclass
class SearchPoint:
    row:      int                   # constrained pin's slew index
    column:   int                   # related pin's slew index
    sources:  tuple = ()            # solved neighbours to seed from, nearest first
    search:   RootSearch | None = None
    level:    RootSearch | None = None

    @property
    def solved(self) -> bool:
        return self.search is not None and self.search.done


def seed_sources(row: int, column: int) -> tuple:
    """Neighbours along the row, or along the first column."""
    if column >= 1:
        return tuple((row, c) for c in (column - 1, column - 2) if c >= 0)
    return tuple((r, 0) for r in (row - 1, row - 2) if r >= 0)


@dataclass
class SearchTable:
    """One constraint or pulse-width table, its points searched together."""
    key:        str
    cell:       str
    corner:     setup.Corner
    netlist:    Path
    pins:       FlopPins
    rails:      dict
    kind:       str
    points:     list = field(default_factory=list)
    references: dict = field(default_factory=dict)  # column or row: clear-edge delay, ns
    rounds:     int = 0
    dc_points:  int = 0
    transients: int = 0

    # ----------------------------------------------------------------------
    # Conditions of a point
    # ----------------------------------------------------------------------

    @property
    def width(self) -> bool:
        return self.kind in WIDTH_KINDS

    def slews(self, point: SearchPoint) -> tuple[float, float]:
        """(related, constrained) slews of a point, ns."""
        constrained = CONSTRAINT_SLEWS_NS[point.row]
        related = constrained if self.width else CONSTRAINT_SLEWS_NS[point.column]
        return related, constrained

    def limits(self, point: SearchPoint) -> tuple[float, float]:
        if self.width:
            ramp = ramp_ns(CONSTRAINT_SLEWS_NS[point.row])
            return ramp + PULSE_REACH_NS, ramp
        return CONSTRAINT_LIMITS

    def reference_key(self, point: SearchPoint) -> int:
        return point.row if self.width else point.column

    def reference_schedule(self, key: int) -> Schedule:
        """The clear-edge transient: the constrained pin far from the edge.

        It runs at the fastest constrained slew, so that the clear edge of
        a slow ramp does not reach back to the edge that loads the prior
        state.
        """
        vdd = self.corner.vdd
        if self.width:
            slew = CONSTRAINT_SLEWS_NS[key]
            return search_schedule(self.pins, vdd, self.kind, slew, slew,
                                   ramp_ns(slew) + CLEAR_GAP_NS)
        related, constrained = CONSTRAINT_SLEWS_NS[key], CONSTRAINT_SLEWS_NS[0]
        offset = (ramp_ns(related) + ramp_ns(constrained)) / 2 + CLEAR_GAP_NS
        return search_schedule(self.pins, vdd, self.kind, related, constrained, offset)

    # ----------------------------------------------------------------------
    # Rounds
    # ----------------------------------------------------------------------

    @property
    def done(self) -> bool:
        """Every point solved, and the level boundary at its point too."""
        return all(point.solved for point in self.points) and all(
            point.level is not None and point.level.done
            for point in self.points if self._is_level_point(point))

    def _start_ready(self) -> None:
        solved = {(point.row, point.column): point for point in self.points if point.solved}
        for point in self.points:
            if point.search is None and all(source in solved for source in point.sources):
                values = [solved[source].search.value for source in point.sources]
                seed = extrapolate(*(values + [None, None])[:2])
                where = f"{self.cell} {self.corner.name} {self.kind} row {point.row} " \
                        f"column {point.column}"
                point.search = RootSearch(self.limits(point), FLOOR_NS, seed, where,
                                          limited_ok=self.width)
            if point.solved and point.level is None and self._is_level_point(point):
                where = f"{self.cell} {self.corner.name} {self.kind} level boundary, row " \
                        f"{point.row} column {point.column}"
                point.level = RootSearch(self.limits(point), FLOOR_NS, None, where,
                                         limited_ok=self.width, share=LEVEL_SHARE,
                                         known_pass=point.search.value)

    def _is_level_point(self, point: SearchPoint) -> bool:
        row, column = LEVEL_POINT
        return (point.row, point.column) == (row, 0 if self.width else column)

    def deck(self) -> tuple[Deck, list]:
        """The next round: the clear-edge transients first, then every open probe."""
        self._start_ready()
        vdd = self.corner.vdd
        deck = Deck(f"{self.key}.round{self.rounds}", self.cell, self.corner.name, "search")
        lines = preamble(f"{self.cell} {self.kind} search round {self.rounds} at "
                         f"{self.corner.name}", self.cell, self.corner, self.netlist, self.rails)
        for output in (self.pins.q, self.pins.q_n):
            lines.append(f"c{output.lower()} {output.lower()} 0 "
                         f"{_number(CONSTRAINT_LOAD_PF * 1e-12)}")

        probes = []
        if self.rounds == 0 and self.kind != "removal":
            for key in sorted({self.reference_key(point) for point in self.points}):
                probes.append((("reference", key), None, self.reference_schedule(key)))
        for point in self.points:
            for role in ("search", "level"):
                search = getattr(point, role)
                if search is None or search.done:
                    continue
                related, constrained = self.slews(point)
                for offset in search.next_probes():
                    schedule = search_schedule(self.pins, vdd, self.kind, related,
                                               constrained, offset)
                    probes.append(((role, point), offset, schedule))
        if not probes:
            raise SequentialError(f"{self.key}: a round with nothing to probe")

        body, first = [], True
        step = _number(SEARCH_MAX_STEP_NS * 1e-9)
        q, q_n = self.pins.q.lower(), self.pins.q_n.lower()
        for k, (_, _, schedule) in enumerate(probes):
            if first:
                lines += source_lines(schedule.waves)
                first = False
            end, watch = _number(schedule.end_ns * 1e-9), _number(schedule.watch_ns * 1e-9)
            body += alter_lines(schedule.waves)
            body += [f"tran {step} {_number((schedule.end_ns + 0.05) * 1e-9)} 0 {step}",
                     f"meas tran state_{k} find v({q}) at={end}", _echo(f"state_{k}")]
            deck.expected.append(f"state_{k}")
            if schedule.switch is not None:
                body += [f"meas tran cross_{k} when v({q})={vdd * setup.DELAY_SHARE:g} "
                         f"{schedule.switch}=LAST td={watch}", _echo(f"cross_{k}")]
                deck.optional.append(f"cross_{k}")
            else:
                body += [f"meas tran peak_{k} max v({q}) from={watch} to={end}",
                         f"meas tran low_{k} min v({q_n}) from={watch} to={end}",
                         _echo(f"peak_{k}"), _echo(f"low_{k}")]
                deck.expected += [f"peak_{k}", f"low_{k}"]
            deck.transients += 1
        lines.append(SEARCH_OPTIONS)
        lines += [".control", *body, "quit", ".endc", ".end"]
        deck.text = "\n".join(lines) + "\n"
        return deck, probes

    def record(self, values: dict, probes: list) -> None:
        """Clear-edge delays first, then each probe's outcome."""
        vdd = self.corner.vdd
        for k, (target, offset, schedule) in enumerate(probes):
            if target[0] != "reference":
                continue
            delay = self._delay(values, k, schedule)
            if delay is None or delay <= 0:
                raise MeasureError(f"{self.key}: the clear-edge transient {target[1]} did not "
                                   f"switch Q to {schedule.expect}")
            self.references[target[1]] = delay

        for k, (target, offset, schedule) in enumerate(probes):
            role, point = target
            if role == "reference":
                continue
            level_ok = self._level_ok(values, k, schedule)
            search = getattr(point, role)
            if role == "level":
                search.record(offset, level_ok)
                continue
            delay = self._delay(values, k, schedule)
            passed, over = excess(self.kind, level_ok, delay,
                                  self.references.get(self.reference_key(point)),
                                  values.get(f"peak_{k}"), values.get(f"low_{k}"), vdd,
                                  f"{self.key} row {point.row} column {point.column}")
            search.record(offset, passed, over)
        self.transients += len(probes)
        self.rounds += 1

    def _level_ok(self, values: dict, k: int, schedule: Schedule) -> bool:
        vdd = self.corner.vdd
        return abs(values[f"state_{k}"] - vdd * schedule.expect) <= CAPTURED * vdd

    def _delay(self, values: dict, k: int, schedule: Schedule) -> float | None:
        """Delay from the edge to Q's last crossing in its direction, ns;
        None where Q did not cross or did not end at its level."""
        crossing = values.get(f"cross_{k}")
        if schedule.switch is None or crossing is None:
            return None
        if not self._level_ok(values, k, schedule):
            return None
        return crossing * 1e9 - schedule.edge_ns

    # ----------------------------------------------------------------------
    # Results
    # ----------------------------------------------------------------------

    def table(self) -> list:
        rows = max(point.row for point in self.points) + 1
        columns = max(point.column for point in self.points) + 1
        values = [[None] * columns for _ in range(rows)]
        for point in self.points:
            values[point.row][point.column] = point.search.value
        return values

    def limited(self) -> list:
        """(row, column, value) of each entry that the ramp limits."""
        return [(point.row, point.column, point.search.value) for point in self.points
                if point.search.limited]

    def search_transients(self) -> int:
        return sum(point.search.runs for point in self.points)

    def level_point(self) -> SearchPoint:
        found = [point for point in self.points if point.level is not None]
        if len(found) != 1:
            raise SequentialError(f"{self.key}: {len(found)} level boundaries, not one")
        return found[0]


def search_table(cell: str, corner: setup.Corner, netlist: Path, pins: FlopPins,
                 rails: dict, kind: str) -> SearchTable:
    key = f"{cell}.{corner.name}.search.{kind}"
    table = SearchTable(key, cell, corner, netlist, pins, rails, kind)
    count = len(CONSTRAINT_SLEWS_NS)
    columns = 1 if kind in WIDTH_KINDS else count
    for row, column in itertools.product(range(count), range(columns)):
        table.points.append(SearchPoint(row, column, seed_sources(row, column)))
    return table
