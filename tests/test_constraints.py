# ---------------------------------------------------------------------------
# test_constraints.py -- constraint tables driven by a synthetic flip-flop
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from edris import liberty
from edris.cells import CELLS
from edris.charz import constraints, measure, setup
from edris.charz.constraints import CLEAR_GAP_NS, search_table
from edris.charz.search import RESOLUTION_SHARE, SearchError
from edris.charz.sequential import FlopPins, ramp_ns

FLOP    = CELLS["ed_hv_dfrbp_1"]
PINS    = FlopPins.of(FLOP)
TYPICAL = setup.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VIEWS   = Path(__file__).resolve().parent.parent / "views" / "liberty"
GAP_NS  = 0.03                  # from the push-out point to the failure edge
DELAY   = 0.4                   # clear-edge delay of the synthetic cell, ns


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    """A one-device stand-in for the extracted netlist, with an empty kit folder."""
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / "ed_hv_dfrbp_1.spice"
    path.write_text(".subckt ed_hv_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS\n"
                    "X0 Q CLK VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    return path


class SyntheticFlop:
    """Answers each probe of a table as a flip-flop whose push-out reaches
    10 % at the root of its point and that fails GAP_NS beyond it.

    roots maps (row, column) to the offset of the push-out point; a root of
    None passes at any offset. Where a removal probe fails, Q rises part of
    the way, growing toward the failure edge.
    """

    def __init__(self, table, roots, no_reference=False):
        self.table = table
        self.roots = roots
        self.no_reference = no_reference
        self.probes = 0

    def values(self, probes):
        vdd = self.table.corner.vdd
        values = {}
        for k, (target, offset, schedule) in enumerate(probes):
            role, subject = target
            if role == "reference":
                if self.no_reference:
                    values[f"state_{k}"] = vdd * (1 - schedule.expect)
                    continue
                distance = 10.0
            else:
                self.probes += role == "search"
                root = self.roots[(subject.row, subject.column)]
                distance = 10.0 if root is None else offset - root + GAP_NS
            switched = distance > 0
            values[f"state_{k}"] = vdd * (schedule.expect if switched else 1 - schedule.expect)
            push = 0.1 * GAP_NS / distance if switched else None
            if role == "reference":
                push = 0.0
            if schedule.switch is None:
                values[f"peak_{k}"] = vdd * min(push, 1.0) if switched else vdd
                values[f"low_{k}"] = vdd
            elif switched:
                values[f"cross_{k}"] = (schedule.edge_ns + DELAY * (1 + push)) * 1e-9
        return values


def drive(table, roots, **options):
    flop = SyntheticFlop(table, roots, **options)
    while not table.done:
        deck, probes = table.deck()
        assert deck.transients == len(probes)
        table.record(flop.values(probes), probes)
    return flop


def grid(table, value):
    return {(point.row, point.column): value(point) for point in table.points}


# ---------------------------------------------------------------------------
# One table
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup_rise", "hold_fall", "recovery", "removal"])
def test_each_entry_is_its_push_out_point(netlist, kind):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, kind)
    roots = grid(table, lambda point: 0.05 * point.row - 0.03 * point.column + 0.01)
    drive(table, roots)
    for point in table.points:
        root = roots[(point.row, point.column)]
        value = table.table()[point.row][point.column]
        assert -1e-9 <= value - root < max(RESOLUTION_SHARE * abs(value), constraints.FLOOR_NS)
        assert not point.search.limited


def test_clear_edge_delay_per_column_and_the_level_boundary(netlist):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, "setup_fall")
    drive(table, grid(table, lambda point: 0.2))
    assert table.references == {key: pytest.approx(DELAY) for key in range(4)}
    point = table.level_point()
    assert (point.row, point.column) == constraints.LEVEL_POINT
    # Q takes its level up to the failure edge, beyond the push-out point
    assert point.level.value == pytest.approx(0.2 - GAP_NS, abs=0.004)
    assert point.search.value >= 0.2
    assert point.level.value <= point.search.value


def test_level_point_solved_last_still_gets_its_level_boundary(netlist, monkeypatch):
    # in a 2 by 2 table the level point (1, 1) is the last to be solved
    monkeypatch.setattr(constraints, "CONSTRAINT_SLEWS_NS", (0.02, 0.17))
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, "setup_rise")
    drive(table, grid(table, lambda point: 0.15))
    point = table.level_point()
    assert (point.row, point.column) == (1, 1) and point.level.done


def test_reference_offset_clears_both_ramps():
    for key, slew in enumerate(setup.CONSTRAINT_SLEWS_NS):
        table = search_table(FLOP.name, TYPICAL, Path("x.spice"), PINS, FLOP.rails, "setup_rise")
        schedule = table.reference_schedule(key)
        data = schedule.waves[1].points
        assert schedule.edge_ns - ramp_ns(slew) / 2 - data[-1][0] == pytest.approx(CLEAR_GAP_NS)


def test_clear_edge_that_does_not_switch_is_an_error(netlist):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, "setup_rise")
    with pytest.raises(measure.MeasureError, match="clear-edge transient 0 did not switch"):
        drive(table, grid(table, lambda point: 0.1), no_reference=True)


def test_probe_without_a_crossing_is_read_as_a_fail(netlist):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, "hold_rise")
    deck, probes = table.deck()
    assert deck.optional and all(name.startswith("cross_") for name in deck.optional)
    output = "\n".join(f"EDRIS {name} {1e-9 * (40 + k)}" if name.startswith("cross_")
                       and k % 2 == 0 else f"EDRIS {name}" if name.startswith("cross_")
                       else f"EDRIS {name} {3.3 * 0}"
                       for k, name in enumerate(deck.optional + deck.expected))
    values = measure.parse(output, deck.expected, deck.key, deck.optional)
    assert all(f"cross_{k}" not in values for k in range(1, len(probes), 2))


def test_optional_measure_must_still_be_printed():
    with pytest.raises(measure.MeasureError, match="no value for cross_0"):
        measure.parse("EDRIS state_0 1.0\n", ["state_0"], "deck", ["cross_0"])
    with pytest.raises(measure.MeasureError, match="has no value"):
        measure.parse("EDRIS state_0\nEDRIS cross_0\n", ["state_0"], "deck", ["cross_0"])
    with pytest.raises(measure.MeasureError, match="printed twice"):
        measure.parse("EDRIS state_0 1\nEDRIS cross_0\nEDRIS cross_0 2e-9\n", ["state_0"],
                      "deck", ["cross_0"])


# ---------------------------------------------------------------------------
# Pulse widths
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", constraints.WIDTH_KINDS)
def test_width_that_passes_at_any_width_is_the_ramp_and_marked(netlist, kind):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, kind)
    drive(table, grid(table, lambda point: None))
    ramps = [ramp_ns(slew) for slew in setup.CONSTRAINT_SLEWS_NS]
    assert [row[0] for row in table.table()] == pytest.approx(ramps)
    assert [(row, value) for row, _, value in table.limited()] == \
        [(row, pytest.approx(ramp)) for row, ramp in enumerate(ramps)]


def test_width_above_its_ramp_is_not_marked(netlist):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, "width_reset_low")
    roots = grid(table, lambda point: (0.6, 0.6, 1.2, None)[point.row])
    drive(table, roots)
    assert [row for row, _, _ in table.limited()] == [3]
    assert table.table()[0][0] == pytest.approx(0.6, rel=0.1)


# ---------------------------------------------------------------------------
# Replay on the committed tables: transients a point
# ---------------------------------------------------------------------------

KINDS = {"setup_rising": ("setup_rise", "setup_fall"), "hold_rising": ("hold_rise", "hold_fall"),
         "recovery_rising": ("recovery",), "removal_rising": ("removal",)}
WIDTHS = {"CLK": ("width_clock_high", "width_clock_low"), "RESET_B": ("width_reset_low",)}


def committed_tables(corner):
    """kind: rows of the committed Liberty's constraint and pulse-width values."""
    library = liberty.read(VIEWS / f"ed_hv_{corner}.lib")
    cell = liberty.find_cell(library, FLOP.name)
    found = {}
    for pin in liberty.pins(cell):
        for timing in liberty.timings(pin):
            kind = timing.get("timing_type")
            if kind in KINDS:
                rise, fall = KINDS[kind] if len(KINDS[kind]) == 2 else (KINDS[kind][0], None)
            elif kind == "min_pulse_width":
                rise, fall = WIDTHS[pin.name] if pin.name == "CLK" else (None, WIDTHS[pin.name][0])
            else:
                continue
            for name, search in (("rise_constraint", rise), ("fall_constraint", fall)):
                group = timing.group(name)
                if search and group is not None:
                    found[search] = liberty.table(group, library).values
    return found


@pytest.mark.parametrize("corner", ["typ_3p30V_25C", "slow_3p00V_125C"])
def test_replay_on_the_committed_tables(netlist, corner):
    """Each committed entry stands in for a push-out point. The searches take
    5.38 transients a point at typ_3p30V_25C and 5.20 at slow_3p00V_125C on
    the tables committed with them, against a budget of 6, and every table
    value lies within its final bracket of the entry."""
    tables = committed_tables(corner)
    assert sorted(tables) == sorted(constraints.WIDTH_KINDS + sum(KINDS.values(), ()))
    probes = points = 0
    for kind, values in tables.items():
        table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, kind)
        width = kind in constraints.WIDTH_KINDS
        roots = {}
        for point in table.points:
            entry = values[0][point.row] if width else values[point.row][point.column]
            ramp = ramp_ns(setup.CONSTRAINT_SLEWS_NS[point.row])
            limited = width and entry <= ramp * (1 + 1e-6)
            roots[(point.row, point.column)] = None if limited else entry
        flop = drive(table, roots)
        probes += flop.probes
        points += len(table.points)
        for point in table.points:
            root = roots[(point.row, point.column)]
            if root is not None:
                assert -1e-9 <= point.search.value - root < point.search.tolerance
    mean = probes / points
    assert mean <= 6.0, f"{mean:.2f} transients a point"


def test_replay_refuses_a_missing_library(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "VIEWS", tmp_path)
    with pytest.raises((liberty.LibertyError, FileNotFoundError, OSError)):
        committed_tables("typ_3p30V_25C")


def test_search_error_names_its_table_point(netlist):
    table = search_table(FLOP.name, TYPICAL, netlist, PINS, FLOP.rails, "setup_rise")
    with pytest.raises(SearchError, match="setup_rise row 0 column 0"):
        drive(table, grid(table, lambda point: 3.0))
