# ---------------------------------------------------------------------------
# test_inv_1_figures.py -- inverter Liberty against second simulations
# ---------------------------------------------------------------------------
"""Figures that signoff's arcs check does not simulate on their own.

Runs after `make charz`; a missing built file fails, because these checks
stand only where they run.
"""

import re

import pytest
from conftest import ROOT, TYPICAL, built, entry, sharp, simulate

from edris import liberty

VERILOG  = ROOT / "build" / "verilog" / "ed_hv_inv_1.v"

VDD        = 3.3
POINT_SLEW = 0.02           # ns, index_1[0]
POINT_LOAD = 0.06           # pF, index_2[4]
TIMING_TOL = 0.03
CAP_TOL    = 0.02


@pytest.fixture(scope="module")
def inverter():
    library = liberty.read(built(TYPICAL))
    return library, liberty.find_cell(library, "ed_hv_inv_1")


# ---------------------------------------------------------------------------
# Timing and energy at one grid point
# ---------------------------------------------------------------------------

PAIRS = [("cell_rise", "rise_delay", "cell_fall", "fall_delay", 1.0),
         ("rise_transition", "rise_slew", "fall_transition", "fall_slew", 1.0),
         ("rise_power", "rise_energy", "fall_power", "fall_energy", 1e3)]


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    names = ["rise_delay", "fall_delay", "rise_slew", "fall_slew", "rise_energy",
             "fall_energy"]
    return simulate("inv_1_point.sp", "ed_hv_inv_1", names, tmp_path_factory.mktemp("point"))


@pytest.mark.parametrize("rise_name, rise_key, fall_name, fall_key, scale", PAIRS)
def test_point_against_second_deck(inverter, point, rise_name, rise_key, fall_name,
                                   fall_key, scale):
    library, cell = inverter
    pin = liberty.find_pin(cell, "Y")
    group = pin.group("timing") if "power" not in rise_name else pin.group("internal_power")

    figures = {}
    for name, key in ((rise_name, rise_key), (fall_name, fall_key)):
        value, slew, load = entry(library, group, name, 0, 4)
        assert (slew, load) == (POINT_SLEW, POINT_LOAD), "the deck's point moved in the table"
        # deck in s and J; Liberty in ns and pJ
        figures[name] = (value, point[key] * (1e9 if scale == 1.0 else 1e12))

    rise = figures[rise_name][1]
    fall = figures[fall_name][1]
    assert sharp(rise, fall, TIMING_TOL), f"{rise_name} and {fall_name} too close to catch a swap"
    for name, (table, deck) in figures.items():
        assert table == pytest.approx(deck, rel=TIMING_TOL), name


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

def test_capacitance_against_ac_integral(inverter, tmp_path):
    library, cell = inverter
    names = [f"c_{step}" for step in range(331)]
    values = simulate("inv_1_ac_capacitance.sp", "ed_hv_inv_1", names, tmp_path)

    step = VDD / 330
    capacitances = [values[name] for name in names]
    charge = step * (sum(capacitances) - (capacitances[0] + capacitances[-1]) / 2)
    average = charge / VDD * 1e12

    pin = liberty.find_pin(cell, "A")
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert float(pin.simple[name]) == pytest.approx(average, rel=CAP_TOL), name


# ---------------------------------------------------------------------------
# Hand figures
# ---------------------------------------------------------------------------

def test_cell_leakage_is_state_mean(inverter):
    library, cell = inverter
    states = [float(group.simple["value"]) for group in cell.children("leakage_power")]
    assert len(states) == 2
    assert float(cell.simple["cell_leakage_power"]) == pytest.approx(sum(states) / 2, rel=1e-3)


def test_specify_delays_are_middle_entries(inverter):
    library, cell = inverter
    timing = liberty.find_pin(cell, "Y").group("timing")
    rise, _, _ = entry(library, timing, "cell_rise", 2, 2)
    fall, _, _ = entry(library, timing, "cell_fall", 2, 2)
    text = built(VERILOG).read_text()
    found = re.search(r"\(A => Y\) = \(([-0-9.]+), ([-0-9.]+)\);", text)
    assert found, "no (A => Y) path in the model"
    assert (float(found.group(1)), float(found.group(2))) == (round(rise, 4), round(fall, 4))
    assert sharp(rise, fall, 0.0001)
