# ---------------------------------------------------------------------------
# test_capacitance_states.py -- input capacitance in every side state
# ---------------------------------------------------------------------------
"""Pin capacitance of ed_hv_xor3_1 and ed_hv_dfrbp_1 against the charge that
each input draws in every state of the other inputs, at both corners.

The charge comes from decks written apart from edris.charz, with their own
edge times and windows. rise_capacitance and fall_capacitance must lie
within 5 % of the greatest state, capacitance within 5 % of the mean of
the two, and each range must run from the least state to the greatest.

Runs after `make charz`; a missing built file fails, because these checks
stand only where they run.
"""

import itertools

import pytest
from conftest import ROOT, built, deck

from edris import liberty
from edris.charz import measure, run, setup
from edris.liberty import LibertyError

LIMITS    = ROOT / "signoff" / "ed_hv.limits.toml"
LIBERTY   = ROOT / "build" / "liberty"
TOLERANCE = 0.05

# cell: hand-written deck and inputs in deck order
DECKS = {
    "ed_hv_xor3_1":  ("xor3_1_input_charge.sp", ("A", "B", "C")),
    "ed_hv_dfrbp_1": ("dfrbp_1_input_charge.sp", ("CLK", "D", "RESET_B")),
}

# the decks' ramp: 0.17 ns from 20 to 80 %, up at 1 ns and down at 12 ns
RAMP_NS = 0.17 / 0.6

CORNERS = {corner.name: corner for corner in setup.read_corners(LIMITS)}
PINS    = [(cell, pin) for cell, (_, pins) in DECKS.items() for pin in pins]


def ramp(vdd: float) -> str:
    return (f"pwl(0 0 1n 0 {1 + RAMP_NS:.6f}n {vdd:g} 12n {vdd:g} "
            f"{12 + RAMP_NS:.6f}n 0)")


def side_states(pins: tuple, pin: str) -> list[dict]:
    others = [other for other in pins if other != pin]
    return [dict(zip(others, levels))
            for levels in itertools.product((False, True), repeat=len(others))]


def state_text(state: dict) -> str:
    return " ".join(f"{pin}={int(level)}" for pin, level in state.items())


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def figures_of(pin) -> dict:
    """The pin's capacitance figures in pF, None for a range that is not
    written; a garbled figure or a missing scalar one is a LibertyError."""
    found = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        text = pin.get(name)
        if text is None:
            raise pin.error(f"pin {pin.name} has no {name}")
        try:
            found[name] = float(text)
        except ValueError:
            raise pin.error(f"pin {pin.name}: {name} '{text}' is not a number") from None
    for name in ("rise_capacitance_range", "fall_capacitance_range"):
        found[name] = liberty.span(pin, name) if pin.values_of(name) else None
    return found


def judge(figures: dict, rises: list[float], falls: list[float],
          tolerance: float = TOLERANCE) -> list[str]:
    """Failures of one pin's figures against its charge over swing in every
    state, all in pF."""
    if not rises or len(rises) != len(falls):
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling states")
    wanted = [("rise_capacitance", figures["rise_capacitance"], max(rises)),
              ("fall_capacitance", figures["fall_capacitance"], max(falls)),
              ("capacitance", figures["capacitance"], (max(rises) + max(falls)) / 2)]
    failures = []
    for name, states in (("rise_capacitance_range", rises), ("fall_capacitance_range", falls)):
        if figures[name] is None:
            failures.append(f"{name} not written")
            continue
        least, greatest = figures[name]
        wanted += [(f"{name} (least)", least, min(states)),
                   (f"{name} (greatest)", greatest, max(states))]

    for label, value, simulated in wanted:
        if abs(value - simulated) > tolerance * simulated:
            failures.append(f"{label} {value * 1e3:.3f} fF against "
                            f"{simulated * 1e3:.3f} fF simulated")
    return failures


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def charges(tmp_path_factory) -> dict:
    """(cell, pin, corner) -> [(state, rise pF, fall pF)] of every side state."""
    jobs, subjects = [], {}
    for corner in CORNERS.values():
        for cell, pin in PINS:
            case, pins = DECKS[cell]
            for k, state in enumerate(side_states(pins, pin)):
                fields = {other.lower(): f"{corner.vdd if level else 0:g}"
                          for other, level in state.items()}
                fields.update({pin.lower(): ramp(corner.vdd), "pin": pin.lower(),
                               "vdd": f"{corner.vdd:g}", "temp": f"{corner.temp:g}",
                               "section": setup.MODEL_SECTIONS[corner.process]})
                key = f"{cell}.{corner.name}.{pin}.{k}"
                jobs.append(deck(case, cell, key, fields, corner.name, ["q_rise", "q_fall"]))
                subjects[key] = (cell, pin, corner, state)

    results = run.run_all(jobs, tmp_path_factory.mktemp("charge"))
    found = {}
    for key, (cell, pin, corner, state) in subjects.items():
        values = measure.parse(results[key].output, ["q_rise", "q_fall"], key)
        rise = -values["q_rise"] / corner.vdd * 1e12
        fall = values["q_fall"] / corner.vdd * 1e12
        found.setdefault((cell, pin, corner.name), []).append((state, rise, fall))
    return found


@pytest.fixture(scope="module")
def libraries() -> dict:
    return {name: liberty.read(built(LIBERTY / f"ed_hv_{name}.lib")) for name in CORNERS}


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell, pin", PINS)
def test_capacitance_spans_every_state(charges, libraries, cell, pin, corner):
    states = charges[(cell, pin, corner)]
    for state, rise, fall in states:
        assert rise > 0 and fall > 0, f"{state_text(state)}: charge {rise:.4g}, {fall:.4g} pF"

    found = liberty.find_pin(liberty.find_cell(libraries[corner], cell), pin)
    failures = judge(figures_of(found), [rise for _, rise, _ in states],
                     [fall for _, _, fall in states])
    table = "; ".join(f"{state_text(state)}: {rise * 1e3:.2f}/{fall * 1e3:.2f} fF"
                      for state, rise, fall in states)
    assert not failures, f"{cell} {pin} at {corner}: {', '.join(failures)} (states {table})"


# ---------------------------------------------------------------------------
# The judgement on figures by hand
# ---------------------------------------------------------------------------

def written(rise, fall, rise_range, fall_range) -> dict:
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": (rise + fall) / 2,
            "rise_capacitance_range": rise_range, "fall_capacitance_range": fall_range}


@pytest.mark.parametrize("rises", [[0.010, 0.013], [0.013, 0.010]])
def test_judge_takes_greatest_and_least_in_either_order(rises):
    falls = list(reversed(rises))
    assert judge(written(0.013, 0.013, (0.010, 0.013), (0.010, 0.013)), rises, falls) == []
    failures = judge(written(0.010, 0.013, (0.010, 0.013), (0.010, 0.013)), rises, falls)
    assert failures[0].startswith("rise_capacitance 10.000 fF against 13.000 fF")
    failures = judge(written(0.013, 0.013, (0.013, 0.013), (0.010, 0.013)), rises, falls)
    assert failures == ["rise_capacitance_range (least) 13.000 fF against 10.000 fF simulated"]


@pytest.mark.parametrize("share, fails", [(1.0499, False), (1.0501, True),
                                          (0.9501, False), (0.9499, True)])
def test_judge_limit(share, fails):
    value = 0.010 * share
    figures = written(0.010, 0.010, (0.010, 0.010), (0.010, value))
    assert bool(judge(figures, [0.010], [0.010])) == fails


def test_judge_needs_every_state_twice():
    with pytest.raises(ValueError, match="2 rising and 1 falling"):
        judge(written(0.01, 0.01, (0.01, 0.01), (0.01, 0.01)), [0.01, 0.01], [0.01])


PIN_TEXT = """library (x) {{ cell (c) {{ pin (A) {{
  direction : input;
  {capacitance}
  rise_capacitance : 0.012;
  {rise_range}
  fall_capacitance : {fall};
  fall_capacitance_range (0.01, 0.011);
}} }} }}"""


def test_judge_fails_a_range_not_written():
    figures = written(0.01, 0.01, None, (0.01, 0.01))
    assert judge(figures, [0.01], [0.01]) == ["rise_capacitance_range not written"]


GOOD = ("capacitance : 0.0115;", "rise_capacitance_range (0.01, 0.012);", "0.011")


@pytest.mark.parametrize("capacitance, rise_range, fall, words", [
    ("", GOOD[1], GOOD[2], "pin A has no capacitance"),
    (GOOD[0], "rise_capacitance_range (0.01);", GOOD[2], "holds 1 numbers, not 2"),
    (GOOD[0], "rise_capacitance_range (0.012, 0.01);", GOOD[2], "falls"),
    (GOOD[0], "rise_capacitance_range (0.01, 0.012x);", GOOD[2], "is not a number"),
    (GOOD[0], GOOD[1], "1.1e-2f", "fall_capacitance '1.1e-2f' is not"),
])
def test_missing_or_garbled_figures_fail(capacitance, rise_range, fall, words):
    library = liberty.parse(PIN_TEXT.format(capacitance=capacitance, rise_range=rise_range,
                                            fall=fall))
    pin = liberty.find_pin(liberty.find_cell(library, "c"), "A")
    with pytest.raises(LibertyError, match=words):
        figures_of(pin)
