# ---------------------------------------------------------------------------
# test_dfrbp_1_constraints.py -- flip-flop setup and hold against a second deck
# ---------------------------------------------------------------------------
"""Setup and hold of ed_hv_dfrbp_1 at one grid point each, simulated apart
from the characteriser.

A constraint is the least offset at which Q takes its new level with a CLK
to Q delay at most 10 % above the delay with D clear of the edge, at the
same slews. At the Liberty value the deck must meet that bound; 30 % of
the value further toward failure it must miss it.
"""

from dataclasses import dataclass

import pytest
from conftest import ROOT, TYPICAL, built, deck

from edris import liberty
from edris.charz import measure, run
from edris.charz.decks import Deck
from edris.charz.measure import MeasureError

CELL   = "ed_hv_dfrbp_1"
CORNER = "typ_3p30V_25C"
CASE   = "dfrbp_1_constraint_point.sp"
VDD    = 3.3

# ---------------------------------------------------------------------------
# Criteria
# ---------------------------------------------------------------------------

PUSH_OUT    = 0.10          # CLK to Q over its clear-edge value
SHORT       = 0.30          # share of the value, toward failure
CLEAR_GAP   = 2.5           # ns between the D ramp and the CLK ramp
SETTLED     = 0.10          # Q read as a rail within this share of VDD
LEAST_VALUE = 0.1           # ns, so that 30 % lies well above the 4 ps floor

# The characteriser reads its probes with a 50 ps step limit where this deck
# takes 2 ps, so at the Liberty value CLK to Q may reach 1 % of the
# clear-edge value beyond the push-out bound.
STEP_ALLOWANCE = 0.01


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def ramp(slew: float) -> float:
    """Full ramp of a 20 to 80 % slew."""
    return slew / 0.6


@dataclass(frozen=True)
class Point:
    check:      str         # timing_type of the D pin
    table:      str         # rise_constraint: D rises
    row:        int
    column:     int
    data_slew:  float       # ns, index_1[row]
    clock_slew: float       # ns, index_2[column]

    @property
    def setup(self) -> bool:
        return self.check == "setup_rising"

    @property
    def captured(self) -> int:
        """Level Q must take: D's new one for setup, its old one for hold."""
        rises = self.table == "rise_constraint"
        return int(rises) if self.setup else int(not rises)

    @property
    def clear_offset(self) -> float:
        return ramp(self.clock_slew) / 2 + CLEAR_GAP + ramp(self.data_slew) / 2

    def skew(self, offset: float) -> float:
        """D's 50 % crossing less CLK's, ns."""
        return -offset if self.setup else offset

    def fields(self, offset: float) -> dict:
        before = int(self.table == "fall_constraint")
        return {"clock_slew": self.clock_slew,
                "data_slew":  self.data_slew,
                "skew":       f"{self.skew(offset):.6f}",
                "prior":      VDD * (1 - self.captured),
                "before":     VDD * before,
                "after":      VDD * (1 - before),
                "q_edge":     "rise" if self.captured else "fall"}


POINTS = {"setup": Point("setup_rising", "fall_constraint", 2, 1, 0.5, 0.17),
          "hold":  Point("hold_rising",  "fall_constraint", 1, 2, 0.17, 0.5)}


@dataclass(frozen=True)
class Outcome:
    delay: float | None     # ns, CLK to Q; None where Q did not cross
    final: float            # V, Q at the end

    def took(self, point: Point) -> bool:
        return abs(self.final - VDD * point.captured) <= SETTLED * VDD

    def meets(self, point: Point, clear: float, allowance: float = 0.0) -> bool:
        return self.took(point) and self.delay is not None \
            and self.delay <= clear * (1 + PUSH_OUT + allowance)


# ---------------------------------------------------------------------------
# Liberty and decks
# ---------------------------------------------------------------------------

def liberty_value(library, cell, point: Point) -> float:
    pin = liberty.find_pin(cell, "D")
    groups = [group for group in liberty.timings(pin) if group.get("related_pin") == "CLK"
              and group.get("timing_type") == point.check]
    assert len(groups) == 1, f"{len(groups)} {point.check} groups of D related to CLK"
    table = liberty.table(groups[0].group(point.table), library)
    assert (table.index_1[point.row], table.index_2[point.column]) == \
           (point.data_slew, point.clock_slew), "the deck's point moved in the table"
    return table.values[point.row][point.column]


def read(output: str, where: str) -> Outcome:
    values = measure.parse(output, ["q_final"], where, optional=["clock_to_q"])
    delay = values.get("clock_to_q")
    return Outcome(None if delay is None else delay * 1e9, values["q_final"])


def point_deck(name: str, point: Point, offset: float) -> Deck:
    return deck(CASE, CELL, name, point.fields(offset), CORNER, ["q_final"], ["clock_to_q"])


@pytest.fixture(scope="module")
def values():
    library = liberty.read(built(TYPICAL))
    cell = liberty.find_cell(library, CELL)
    return {name: liberty_value(library, cell, point) for name, point in POINTS.items()}


@pytest.fixture(scope="module")
def outcomes(values, tmp_path_factory):
    """Clear edge, Liberty value and 30 % short of each point, by name."""
    decks = []
    for name, point in POINTS.items():
        value = values[name]
        for probe, offset in (("clear", point.clear_offset), ("value", value),
                              ("short", value - SHORT * abs(value))):
            decks.append(point_deck(f"{name}_{probe}", point, offset))
    results = run.run_all(decks, tmp_path_factory.mktemp("flop_constraints"))
    return {key: read(result.output, key) for key, result in results.items()}


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", POINTS)
def test_value_large_enough(values, name):
    assert abs(values[name]) >= LEAST_VALUE, f"{name} {values[name]} ns"


@pytest.mark.parametrize("name", POINTS)
def test_clear_edge_switches(outcomes, name):
    clear = outcomes[f"{name}_clear"]
    assert clear.took(POINTS[name]), f"Q ended at {clear.final:.3f} V"
    assert clear.delay is not None and clear.delay > 0, f"CLK to Q {clear.delay}"


@pytest.mark.parametrize("name", POINTS)
def test_meets_bound_at_value(values, outcomes, name):
    point, clear = POINTS[name], outcomes[f"{name}_clear"].delay
    at = outcomes[f"{name}_value"]
    assert at.meets(point, clear, STEP_ALLOWANCE), \
        f"{name} at {values[name]} ns: Q {at.final:.3f} V, CLK to Q {at.delay} ns " \
        f"against {clear:.4f} ns clear"


@pytest.mark.parametrize("name", POINTS)
def test_misses_bound_short_of_value(values, outcomes, name):
    point, clear = POINTS[name], outcomes[f"{name}_clear"].delay
    short = outcomes[f"{name}_short"]
    offset = values[name] - SHORT * abs(values[name])
    assert not short.meets(point, clear), \
        f"{name} at {offset:.4f} ns: Q {short.final:.3f} V, CLK to Q {short.delay} ns " \
        f"against {clear:.4f} ns clear"


# ---------------------------------------------------------------------------
# Run report: clear-edge delay and level boundary
# ---------------------------------------------------------------------------

REPORT       = ROOT / "build" / "charz" / "report.txt"
LEVEL_SLEW   = 0.17         # ns, both slews of the report's point (row 1, column 1)
LEVEL_MARGIN = 0.005        # ns beyond the level search's final bracket
LEVEL_SHARE  = 0.02
FLOOR        = 0.004
DELAY_LIMIT  = 0.01         # clear-edge delay against the CLK to Q table

# the clear-edge run of each table against the CLK to Q edge it answers
CLEAR_EDGES = {"setup_rise": "cell_rise", "setup_fall": "cell_fall",
               "hold_rise": "cell_fall", "hold_fall": "cell_rise", "recovery": "cell_rise"}


def report_rows(text: str) -> dict:
    """table: (level, constraint, clear edge) of the flip-flop at typ_3p30V_25C."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == CELL and words[1] == CORNER:
            try:
                level, constraint = float(words[5]), float(words[6])
                clear = None if words[7] == "-" else float(words[7])
            except ValueError:
                raise ValueError(f"garbled report line: '{line.strip()}'") from None
            rows[words[2]] = (level, constraint, clear)
    if not rows:
        raise ValueError(f"no constraint rows of {CELL} at {CORNER} in the report")
    return rows


@pytest.fixture(scope="module")
def report():
    return report_rows(built(REPORT).read_text())


@pytest.mark.parametrize("table", CLEAR_EDGES)
def test_clear_edge_delay_against_the_clock_to_q_table(report, table):
    library = liberty.read(built(TYPICAL))
    pin = liberty.find_pin(liberty.find_cell(library, CELL), "Q")
    group = next(group for group in liberty.timings(pin) if group.get("related_pin") == "CLK")
    edge = CLEAR_EDGES[table]
    other = "cell_fall" if edge == "cell_rise" else "cell_rise"
    values = {}
    for name in (edge, other):
        found = liberty.table(group.group(name), library)
        assert (found.index_1[2], found.index_2[0]) == (LEVEL_SLEW, 0.001)
        values[name] = found.values[2][0]
    clear = report[table][2]
    assert clear == pytest.approx(values[edge], rel=DELAY_LIMIT)
    assert clear != pytest.approx(values[other], rel=3 * DELAY_LIMIT), "rise and fall too close"


def test_level_boundary_of_setup_rise_against_second_deck(report, tmp_path):
    level, constraint, _ = report["setup_rise"]
    assert level < constraint, "the level boundary lies beyond the constraint"
    point = Point("setup_rising", "rise_constraint", 1, 1, LEVEL_SLEW, LEVEL_SLEW)
    tolerance = max(LEVEL_SHARE * abs(level), FLOOR)
    decks = [point_deck("level_takes", point, level + LEVEL_MARGIN),
             point_deck("level_fails", point, level - tolerance - LEVEL_MARGIN)]
    results = run.run_all(decks, tmp_path)
    takes = read(results["level_takes"].output, "level_takes")
    fails = read(results["level_fails"].output, "level_fails")
    assert takes.took(point), f"Q ended at {takes.final:.3f} V {LEVEL_MARGIN} ns inside"
    assert not fails.took(point), f"Q took its level {LEVEL_MARGIN} ns beyond the bracket"


@pytest.mark.parametrize("text", ["", "ed_hv_dfrbp_1 typ_3p30V_25C setup_rise 93 5.19 x 0.1 0.4"])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(ValueError):
        report_rows(text)


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_delay_without_value_is_no_switch():
    outcome = read("EDRIS clock_to_q\nEDRIS q_final 3.3\n", "deck")
    assert outcome.delay is None
    assert not outcome.meets(POINTS["setup"], 0.5, STEP_ALLOWANCE)


@pytest.mark.parametrize("text, message", [
    ("EDRIS clock_to_q 4.9E-1O\nEDRIS q_final 3.3\n", "not a number"),
    ("EDRIS clock_to_q 4.9E-10 1\nEDRIS q_final 3.3\n", "garbled"),
    ("EDRIS clock_to_q 4.9E-10\nEDRIS q_final\n", "q_final has no value"),
    ("EDRIS clock_to_q 4.9E-10\n", "no value for q_final"),
    ("EDRIS q_final 3.3\n", "no value for clock_to_q"),
])
def test_bad_measure_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read(text, "deck")
