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

import os
from dataclasses import dataclass

import pytest
from conftest import CASES, ROOT, TYPICAL, built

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


def deck(name: str, point: Point, offset: float) -> Deck:
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    netlist = built(ROOT / "build" / "extracted" / f"{CELL}.spice")
    text = (CASES / CASE).read_text()
    for key, value in {"models": models, "netlist": netlist, **point.fields(offset)}.items():
        text = text.replace("{" + key + "}", str(value))
    return Deck(name, CELL, CORNER, "check", text, ["q_final"], ["clock_to_q"])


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
            decks.append(deck(f"{name}_{probe}", point, offset))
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
