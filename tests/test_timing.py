# ---------------------------------------------------------------------------
# test_timing.py -- delay tables in rounds, driven by a synthetic cell
# ---------------------------------------------------------------------------

import math

import pytest

from edris.charz import decks, measure, setup, timing
from edris.charz.decks import Point
from edris.charz.function import Arc
from edris.charz.measure import MeasureError

TYPICAL = setup.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VDD     = TYPICAL.vdd
INPUTS  = ["A0", "A1", "S"]
LEAK    = 2e-12                 # A, the supply current of every end state
STATES  = [Arc("A0", "X", (("A1", False), ("S", False)), "positive_unate"),
           Arc("A0", "X", (("A1", True), ("S", False)), "positive_unate")]


@pytest.fixture
def form(tmp_path, monkeypatch):
    """A combinational form on a one-device netlist, with an empty kit folder."""
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "ed_hv_mux2_1.spice"
    netlist.write_text(".subckt ed_hv_mux2_1 A0 A1 S X VDD VSS\n"
                       "X0 X A0 VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    return timing.Combinational("ed_hv_mux2_1", INPUTS, ["X"],
                                {"VDD": "POWER", "VSS": "GROUND"}, TYPICAL, netlist)


class Synthetic:
    """Answers every transient of a deck as an output that crosses at a set
    delay and then settles toward its rail with a time constant that grows
    with the load; the supply delivers the edge's energy over the same
    settling, on top of LEAK.

    delay(state, point) gives ns; tau(state, point) gives ns, and drain
    that of the supply's charge where it differs (an inner node).
    """

    def __init__(self, delay, tau, energy=0.05, drain=None):
        self.delay  = delay
        self.tau    = tau
        self.drain  = drain or tau
        self.energy = energy        # pJ, internal

    def edge(self, state, point, window, direction, names, cuts):
        t_in  = window.start + point.ramp / 2
        t_out = t_in + self.delay(state, point) * 1e-9
        tau   = self.tau(state, point) * 1e-9
        drain = self.drain(state, point) * 1e-9
        slew  = tau * math.log(4)
        rail  = VDD if direction == "rise" else 0.0
        sign  = 1 if direction == "rise" else -1
        total = (self.energy + (point.load * VDD * VDD * 1e12 if direction == "rise" else 0.0))
        total *= 1e-12 / VDD            # charge the edge draws, C

        def level(time):
            return rail - sign * 0.5 * VDD * math.exp(-(time - t_out) / tau)

        def charge(time):               # as integ i(vvdd) reads it
            return -(total * (1 - math.exp(-(time - t_out) / drain)) + LEAK * (time - window.start))

        def current(time):
            return -(total / drain * math.exp(-(time - t_out) / drain) + LEAK)

        tail = decks.tail_start(window, point.ramp)
        early, late = (t_out + slew / 2, t_out - slew / 2) if direction == "fall" else \
            (t_out - slew / 2, t_out + slew / 2)
        values = {names["in"]: t_in, names["out"]: t_out, names["lo"]: early, names["hi"]: late,
                  names["q"]: charge(window.end), names["iend"]: current(window.end),
                  names["vend"]: level(window.end), names["qtail"]: charge(tail),
                  names["itail"]: current(tail)}
        for _, time, cut in cuts:
            values.update({cut["qcut"]: charge(time), cut["icut"]: current(time),
                           cut["vcut"]: level(time)})
        return values

    def values(self, table, entries):
        found = {}
        for k, (state, point, pilot) in enumerate(entries):
            subject = table.subjects[state]
            for mark, window, direction in table.form.windows(subject, point):
                cuts = [(step, time, decks.ladder_names(mark, f"t{k}", step))
                        for step, time in decks.ladder(window, point.ramp)] if pilot else []
                found.update(self.edge(state, point, window, direction,
                                       decks.edge_names(mark, f"t{k}"), cuts))
            found[f"point_t{k}"] = point.index
        return found


def drive(table, cell):
    rounds = []
    while not table.done:
        deck, entries = table.deck()
        assert deck.transients == len(entries)
        values = cell.values(table, entries)
        assert sorted(values) == sorted(deck.expected)
        table.record(values, entries)
        rounds.append([(state, point.index) for state, point, _ in entries])
    return rounds


def new_table(form, states=STATES):
    return timing.TimingTable("ed_hv_mux2_1.typ_3p30V_25C.timing.A0.X", "ed_hv_mux2_1",
                              TYPICAL, form, states, decks.grid())


def light_heavy_tau(state, point):
    """0.105 ns at the lightest load to 0.4 ns at the heaviest, which the
    pilots' first window settles."""
    return 0.1 + 5 * point.load * 1e12


def heavy_drain(ns: float):
    """Supply charge that settles with a time constant of ns at the heaviest
    load, and in 0.1 ns elsewhere."""
    return lambda state, point: ns if point.load == max(setup.LOADS_PF) * 1e-12 else 0.1


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_pilots_size_every_other_point(form):
    table = new_table(form, STATES[:1])
    rounds = drive(table, Synthetic(lambda state, point: 1.0, light_heavy_tau))
    assert rounds[0] == [(0, 0), (0, 4)]
    assert sorted(index for _, index in rounds[1]) == [index for index in range(25)
                                                      if index not in (0, 4)]
    low, high = table.needs[0][0]
    # the energy comes within PILOT_SHARE once the rest of the edge's charge,
    # load included, falls below it; the ladder rounds up to its next cut
    for need, index in ((low, 0), (high, 4)):
        point = table.grid[index]
        tau = light_heavy_tau(0, point)
        total = 0.05 + point.load * VDD * VDD * 1e12
        exact = 1.0 - point.ramp * 0.5e9 + tau * math.log(
            total / (setup.PILOT_SHARE * 0.05 + setup.ENERGY_FLOOR_PJ))
        assert exact <= need < exact * math.sqrt(2)
    middle = table.points[0][12]
    share = (middle.load - 1e-15) / (60e-15 - 1e-15)
    assert middle.settles[0] == pytest.approx(setup.SETTLE_MARGIN * (low + (high - low) * share))
    assert table.points[0][0].settles == (setup.SETTLE_NS,) * 2
    tables = table.tables()[0].tables
    assert tables["cell_rise"][2][2] == pytest.approx(1.0)
    assert tables["rise_power"][4][4] == pytest.approx(0.05, rel=setup.PILOT_SHARE * 3)


@pytest.mark.parametrize("drain, doublings", [(0.74, 0), (0.75, 1), (1.60, 1), (1.61, 2),
                                              (3.3, 2)])
def test_pilots_run_again_until_their_window_settles(form, drain, doublings):
    """The heavy pilot's charge settles with the drain's time constant; each
    pair of cases lies either side of the time constant at which a 10, 20 or
    40 ns window first passes the energy check."""
    table = new_table(form, STATES[:1])
    rounds = drive(table, Synthetic(lambda state, point: 1.0, lambda state, point: 0.1,
                                    drain=heavy_drain(drain)))
    assert table.doublings == doublings
    assert table.pilot_settle == setup.SETTLE_NS * 2 ** doublings
    assert rounds[:doublings + 1] == [[(0, 0), (0, 4)]] * (doublings + 1)
    assert table.points[0][4].settles == (table.pilot_settle,) * 2
    assert max(point.settles[0] for point in table.points[0].values()) == table.pilot_settle
    assert table.tables()[0].tables["rise_power"][4][4] == pytest.approx(
        0.05, rel=setup.ENERGY_SETTLED * 2)


def test_pilots_past_the_last_doubling_fail(form):
    table = new_table(form, STATES[:1])
    with pytest.raises(MeasureError, match="after 2 doublings: the edge's energy moves"):
        drive(table, Synthetic(lambda state, point: 1.0, lambda state, point: 0.1,
                               drain=heavy_drain(3.4)))
    assert table.doublings == setup.PILOT_DOUBLINGS


def test_short_point_settles_no_less_than_the_floor(form):
    table = new_table(form, STATES[:1])
    drive(table, Synthetic(lambda state, point: 0.05, lambda state, point: 0.01))
    assert min(point.settles[0] for point in table.points[0].values() if point.settles) == \
        setup.SETTLE_MIN_NS


def test_leakage_is_the_smaller_pilot_end_current(form):
    table = new_table(form, STATES[:1])
    drive(table, Synthetic(lambda state, point: 1.0, light_heavy_tau))
    # the heavy pilot still carries some of its edge at the end of SETTLE_NS
    assert table.leakage[0]["r"] == pytest.approx(-LEAK, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_picks_the_smaller_current_in_both_orders(form, order):
    table = new_table(form, STATES[:1])
    deck, entries = table.deck()
    values = Synthetic(lambda state, point: 1.0, lambda state, point: 0.1).values(table, entries)
    currents = [-3e-12, -5e-12][::order]
    for k, current in enumerate(currents):
        values[f"iend_r_t{k}"] = current
    table.record(values, entries)
    assert table.leakage[0]["r"] == -3e-12


def slow_rows(state, point):
    """A time constant that grows with the slew, which breaks the pilots' bound."""
    return 0.1 + 3 * point.slew * 1e9


def test_output_too_slow_for_its_window_fails(form):
    table = new_table(form, STATES[:1])
    with pytest.raises(MeasureError, match="not settled"):
        drive(table, Synthetic(lambda state, point: 1.0, slow_rows,
                               drain=lambda state, point: 0.1))


def test_supply_too_slow_for_its_window_fails(form):
    """The output settles, but an inner node still draws charge where the
    window ends: the run stops rather than keep the figure."""
    table = new_table(form, STATES[:1])
    with pytest.raises(MeasureError, match="window is too short"):
        drive(table, Synthetic(lambda state, point: 1.0, lambda state, point: 0.1,
                               drain=slow_rows))


@pytest.mark.parametrize("moved, fails", [(0.99, False), (1.01, True)])
def test_energy_tail_check_at_its_limit(moved, fails):
    point = Point(0, 0.1e-9, 1e-15, (1.0, 1.0))
    window = point.rise
    names = decks.edge_names("r", 0)
    whole = 0.05
    limit = setup.ENERGY_SETTLED * whole + setup.ENERGY_FLOOR_PJ
    tail_energy = whole - moved * limit
    tail = decks.tail_start(window, point.ramp)
    values = {names["in"]: window.start + 0.05e-9, names["out"]: window.start + 0.1e-9,
              names["lo"]: window.start + 0.09e-9, names["hi"]: window.start + 0.11e-9,
              names["q"]: -whole * 1e-12 / VDD, names["iend"]: 0.0, names["vend"]: VDD,
              names["qtail"]: -tail_energy * 1e-12 / VDD, names["itail"]: 0.0}
    # the rising output's load energy is taken off both
    load = point.load * VDD * VDD
    values[names["q"]] -= load / VDD
    values[names["qtail"]] -= load / VDD
    if fails:
        with pytest.raises(MeasureError, match="window is too short"):
            measure.edge(values, names, window, "rise", point, VDD, "deck", 0.0)
    else:
        figures = measure.edge(values, names, window, "rise", point, VDD, "deck", 0.0)
        assert figures.energy == pytest.approx(whole)


def test_need_of_an_output_that_never_settles_is_the_whole_window(form):
    table = new_table(form, STATES[:1])
    deck, entries = table.deck()
    cell = Synthetic(lambda state, point: 1.0, lambda state, point: 0.1)
    values = cell.values(table, entries)
    for name in values:
        if name.startswith("vcut_r_t0"):
            values[name] = VDD * (1 - 2 * setup.SETTLED)
    table.record(values, entries)
    assert table.needs[0][0][0] == pytest.approx(setup.SETTLE_NS)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def slower(which, gap):
    """A delay model in which state `which` is slower by gap ns."""
    return lambda state, point: 1.0 + (gap if state == which else 0.0)


@pytest.mark.parametrize("which", [0, 1])
def test_slowest_state_alone_fills_the_grid(form, which):
    table = new_table(form)
    rounds = drive(table, Synthetic(slower(which, 0.02), light_heavy_tau))
    assert table.chosen == [which]
    probes = sorted(set(index for _, index in rounds[1]))
    assert probes == [12, 20, 24]
    assert {state for state, _ in rounds[2]} == {which}
    assert len(rounds[2]) == 25 - len(table.probes)
    assert table.tables()[0].tables["cell_rise"][0][0] == pytest.approx(1.02)


def test_probes_that_disagree_keep_every_state(form):
    def crossing(state, point):
        slow = 0 if point.index < 20 else 1     # state 1 is slower on the last row only
        return 1.0 + (0.02 if state == slow else 0.0)
    table = new_table(form)
    drive(table, Synthetic(crossing, light_heavy_tau))
    assert table.chosen == [0, 1]
    sense, merged = measure.merge(table.tables(), table.subjects)
    assert merged["cell_rise"][0][0] == pytest.approx(1.02)
    assert merged["cell_rise"][4][4] == pytest.approx(1.02)


@pytest.mark.parametrize("gap, chosen", [(0.0049, [0]), (0.0051, [1])])
def test_states_within_a_tie_stand_for_each_other(form, gap, chosen):
    # half of 1 % of 1 ns is 5 ps: a faster state within it may stand for
    # the slower, and just beyond it may not
    table = new_table(form)
    drive(table, Synthetic(slower(1, gap), light_heavy_tau))
    assert table.chosen == chosen


SELECT = [Arc("S", "X", (("A0", False), ("A1", True)), "positive_unate"),
          Arc("S", "X", (("A0", True), ("A1", False)), "negative_unate")]


@pytest.mark.parametrize("gap, chosen", [(0.0049, [0]), (0.0051, [1])])
def test_one_state_of_a_non_unate_pin_keeps_the_sense(form, gap, chosen):
    table = new_table(form, SELECT)
    drive(table, Synthetic(slower(1, gap), light_heavy_tau))
    assert table.chosen == chosen and len(table.tables()) == 1
    sense, _ = measure.merge(table.tables(), table.subjects)
    assert sense == "non_unate"


def test_round_with_nothing_to_do_and_early_tables_fail(form):
    table = new_table(form, STATES[:1])
    with pytest.raises(MeasureError, match="before the last round"):
        table.tables()
    drive(table, Synthetic(lambda state, point: 1.0, light_heavy_tau))
    table.stage = "grid"
    with pytest.raises(MeasureError, match="nothing to simulate"):
        table.deck()


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def test_deck_alters_sources_and_never_resets(form):
    table = new_table(form)
    deck, entries = table.deck()
    lines = deck.text.splitlines()
    assert not any(line.startswith(("reset", "alterparam")) for line in lines)
    alters = [line for line in lines if line.startswith("alter @va0[pwl]")]
    assert len(alters) == len(entries) == 4
    assert "alter va1 dc = 0" in lines and "alter va1 dc = 3.3" in lines
    assert "cx x 0 1.000000e-15" in lines and "alter cx = 6.000000e-14" in lines
    assert sum(line.startswith("tran ") for line in lines) == 4
    assert any(line.startswith("meas tran qcut_r_t0_1 integ i(vvdd)") for line in lines)
