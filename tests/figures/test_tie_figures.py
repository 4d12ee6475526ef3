# ---------------------------------------------------------------------------
# test_tie_figures.py -- tie cell Liberty against a second simulation
# ---------------------------------------------------------------------------
"""signoff's arcs check simulates nothing of a cell with no input, so the
tie's levels and leakage are checked here.

Runs after `make charz`; a missing built file fails, because these checks
stand only where they run.
"""

import pytest
from conftest import TYPICAL, built, simulate

from edris import liberty
from edris.charz import decks

CELL = "ed_hv_tie"
VDD  = 3.3


@pytest.fixture(scope="module")
def tie():
    library = liberty.read(built(TYPICAL))
    return liberty.find_cell(library, CELL)


@pytest.fixture(scope="module")
def power_up(tmp_path_factory):
    return simulate("tie_power_up.sp", CELL, ["high", "low", "power"],
                    tmp_path_factory.mktemp("tie"))


def test_outputs_from_power_up(tie, power_up):
    functions = {pin.name: pin.get("function") for pin in liberty.pins(tie)}
    assert functions == {"L_HI": "1", "L_LO": "0"}
    assert power_up["high"] == pytest.approx(VDD, abs=0.01 * VDD)
    assert power_up["low"] == pytest.approx(0.0, abs=0.01 * VDD)


def test_leakage_is_the_bound_and_the_second_source_lies_below_it(tie, power_up):
    """The operating point resolves 1 fA, so the Liberty holds VDD times
    that as an upper bound; the second operating point, at a lower gmin,
    must lie within it, and a leakage twice the bound would not."""
    bound = VDD * decks.ABSTOL * 1e12
    written = float(tie.get("cell_leakage_power"))
    assert written == pytest.approx(bound, rel=1e-3)
    assert not tie.children("leakage_power")
    assert abs(power_up["power"] * 1e12) <= bound
