# ---------------------------------------------------------------------------
# test_xor3_1_figures.py -- three-input XOR leakage against a second deck
# ---------------------------------------------------------------------------
"""The Liberty leakage of ed_hv_xor3_1 in its greatest state, held to a
DC operating point that edris.charz does not write.

Runs after `make charz`; a missing built file fails, because these checks
stand only where they run.
"""

import pytest
from conftest import TYPICAL, built, simulate

from edris import datasheet, liberty

CELL     = "ed_hv_xor3_1"
STATE    = "!A&B&C"         # the deck's input state
VDD      = 3.3
LEAK_TOL = 0.25


@pytest.fixture(scope="module")
def xor3():
    library = liberty.read(built(TYPICAL))
    return library, liberty.find_cell(library, CELL)


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    return simulate("xor3_1_leakage_point.sp", CELL, ["power", "level"],
                    tmp_path_factory.mktemp("xor3"))


def written(library) -> float:
    """The Liberty's leakage_power of the deck's state, in pW."""
    states = dict(datasheet.leakage_states(library, CELL).states)
    if STATE not in states:
        pytest.fail(f"{CELL} has no leakage_power with when \"{STATE}\"")
    return states[STATE]


# ---------------------------------------------------------------------------
# Leakage in one state
# ---------------------------------------------------------------------------

def test_deck_state_is_the_greatest(xor3):
    library, _ = xor3
    _, greatest = datasheet.worst_states(datasheet.leakage_states(library, CELL))
    assert STATE in greatest, f"the greatest leakage is now in {', '.join(greatest)}"


def test_deck_holds_x_low(point):
    assert point["level"] == pytest.approx(0.0, abs=0.01 * VDD)


def test_leakage_against_second_deck(xor3, point):
    library, _ = xor3
    power = point["power"] * 1e12
    assert power > 0, f"the deck's supply power {power:.4g} pW is not positive"
    assert written(library) == pytest.approx(power, rel=LEAK_TOL)


def test_twice_the_leakage_would_fail(xor3, point):
    """A Liberty figure off by a factor of two must fall outside the tolerance."""
    library, _ = xor3
    power = point["power"] * 1e12
    assert 2 * written(library) != pytest.approx(power, rel=LEAK_TOL)
