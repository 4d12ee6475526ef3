# ---------------------------------------------------------------------------
# test_hdrsw_8_figures.py -- header figures against second sources
# ---------------------------------------------------------------------------
"""Header figures that no signoff check simulates again.

The header's bench stands in for the arcs check, so its Liberty
capacitances and leakage, and the bench's on-resistance, are each held
here against a simulation of another kind. Runs after `make charz`; a
missing built file fails.
"""

import csv
import subprocess

import pytest
from conftest import ROOT, TYPICAL, built, simulate

from edris import liberty

CELL       = "ed_hv_hdrsw_8"
CORNER     = "typ_3p30V_25C"
VDD        = 3.3
AC_STEPS   = 165            # 0.02 V bias steps from 0 to 3.3 V
RON_TOL    = 0.10
CAP_TOL    = 0.25
LEAK_TOL   = 0.10
OFF_VIN    = 1.32           # V, the leakage state's VIN and the bench's off point
RON_VIN    = 0.4
REACH_OHM  = 1000.0         # the limit at which the bench's reach is taken
REACH_TOL  = 0.02
SPEC_DIR   = ROOT / "build" / "signoff" / "ed_hv.sim.hdrsw" / "spec"


@pytest.fixture(scope="module")
def header():
    library = liberty.read(built(TYPICAL))
    return library, liberty.find_cell(library, CELL)


def signoff_sim(corner: str, at: str | None = None) -> dict:
    """The bench's figures at one corner, as signoff sim prints them.

    signoff sim exits with 1 when a row misses its limit, which the other
    corner's off-current row does wherever the sim is run, so 1 is taken
    and the figures are read from a values.csv that this run wrote.
    """
    command = ["signoff", "sim", "signoff/ed_hv.toml", "hdrsw", "--corner", corner]
    if at:
        command += ["--at", at]
    values = SPEC_DIR / "values.csv"
    values.unlink(missing_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        pytest.fail(f"signoff sim failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return read_values(values)


@pytest.fixture(scope="module")
def bench():
    return signoff_sim(CORNER, f"vin={RON_VIN},{OFF_VIN}")


def read_values(path) -> dict:
    """Row and place to value, from signoff's values.csv."""
    if not path.is_file():
        pytest.fail(f"{path} was not written")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    return values


def bench_value(values: dict, row: str, vin: float | None, corner: str = CORNER) -> float:
    where = corner if vin is None else f"{corner} vin={vin:g}"
    if (row, where) not in values:
        pytest.fail(f"the bench printed no {row} at {where}")
    return values[(row, where)]


def swing_average(values: dict, prefix: str) -> float:
    """Charge over swing, in pF, from AC capacitances at evenly spaced biases."""
    step = VDD / AC_STEPS
    capacitances = [values[f"{prefix}_{k}"] for k in range(AC_STEPS + 1)]
    charge = step * (sum(capacitances) - (capacitances[0] + capacitances[-1]) / 2)
    return charge / VDD * 1e12


# ---------------------------------------------------------------------------
# On-resistance
# ---------------------------------------------------------------------------

def least_squares_slope(xs: list, ys: list) -> float:
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("the sweep has no spread in VIN - VVDD")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def test_slope_rejects_a_flat_sweep():
    with pytest.raises(ValueError):
        least_squares_slope([0.01, 0.01], [1e-5, 2e-5])


def test_ron_against_dc_slope(bench, tmp_path):
    names = [f"{kind}_{k}" for k in range(21) for kind in ("i", "v")]
    values = simulate("hdrsw_8_ron_slope.sp", CELL, names, tmp_path)
    slope = least_squares_slope([values[f"v_{k}"] for k in range(21)],
                                [values[f"i_{k}"] for k in range(21)])
    ron_slope = 1 / slope
    ron_bench = bench_value(bench, "hdrsw_ron", RON_VIN)
    assert ron_bench == pytest.approx(ron_slope, rel=RON_TOL)


def test_reach_is_where_ron_meets_its_limit():
    """The bench's reach, fed back as VIN, gives 1 kohm from its own op point."""
    slow = "slow_3p00V_125C"
    reach = bench_value(signoff_sim(slow), "hdrsw_vin_max", None, slow)
    ron = bench_value(signoff_sim(slow, f"vin={reach:g}"), "hdrsw_ron", reach, slow)
    assert ron == pytest.approx(REACH_OHM, rel=REACH_TOL)


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    names = [f"{prefix}_{k}" for k in range(AC_STEPS + 1)
             for prefix in ("en", "vin", "vvdd", "shut")]
    values = simulate("hdrsw_8_ac_capacitance.sp", CELL, names,
                      tmp_path_factory.mktemp("ac"))
    return {prefix: swing_average(values, prefix) for prefix in ("en", "vin", "vvdd", "shut")}


@pytest.mark.parametrize("pin, prefix", [("EN", "en"), ("VIN", "vin"), ("VVDD", "vvdd")])
def test_capacitance_against_ac_integral(header, ac, pin, prefix):
    library, cell = header
    found = liberty.find_pin(cell, pin)
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert float(found.simple[name]) == pytest.approx(ac[prefix], rel=CAP_TOL), name


def test_closed_switch_vin_would_be_caught(ac):
    """VIN taken with the switch closed, VVDD undriven, falls outside the band."""
    assert abs(ac["shut"] - ac["vin"]) > CAP_TOL * ac["vin"]


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_states(cell) -> dict:
    states = {}
    for group in cell.children("leakage_power"):
        states[group.simple["when"].strip('"')] = float(group.simple["value"])
    return states


def test_open_leakage_against_bench_off_current(header, bench):
    library, cell = header
    states = leakage_states(cell)
    assert set(states) == {"!EN", "EN"}
    ioff = bench_value(bench, "hdrsw_off_typ", OFF_VIN)
    assert states["!EN"] == pytest.approx(OFF_VIN * ioff, rel=LEAK_TOL)


def test_leakage_states_are_apart(header):
    """A swap of the two states would fail the comparison above."""
    library, cell = header
    states = leakage_states(cell)
    assert abs(states["!EN"] - states["EN"]) > 2 * LEAK_TOL * max(states.values())
