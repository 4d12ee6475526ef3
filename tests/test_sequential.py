# ---------------------------------------------------------------------------
# test_sequential.py -- flip-flop schedules, states and merges
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from edris.cells import CELLS, Flop
from edris.charz import measure, sequential as sq
from edris.charz.decks import DeckError
from edris.charz.function import Arc

VDD  = 3.3
FLOP = CELLS["ed_hv_dfrbp_1"]
PINS = sq.FlopPins.of(FLOP)


def crossings(wave, level):
    """Times at which a wave's PWL passes a level, in ns."""
    points = [(0.0, wave.start)] + wave.points
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def wave_of(schedule, pin):
    return next(wave for wave in schedule.waves if wave.pin == pin)


# ---------------------------------------------------------------------------
# Waves
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.5, 0.5001, 2.0])
def test_pulse_crossings_keep_their_spacing(width):
    wave = sq.Wave("CLK", 0.0).pulse(10.0, width, 0.5, VDD)
    first, second = crossings(wave, VDD / 2)
    assert first == pytest.approx(10.0, abs=1e-5)
    assert second - first == pytest.approx(width, abs=2e-5)
    assert max(level for _, level in wave.points) == VDD
    assert wave.points[-1][1] == 0.0


def test_pulse_just_narrower_than_its_ramp_is_refused():
    with pytest.raises(DeckError, match="narrower than its ramp"):
        sq.Wave("CLK", 0.0).pulse(10.0, 0.4999, 0.5, VDD)


def test_low_pulse_from_the_high_rail():
    wave = sq.Wave("RESET_B", VDD).pulse(10.0, 0.6, 0.5, 0.0)
    first, second = crossings(wave, VDD / 2)
    assert second - first == pytest.approx(0.6, abs=2e-5)
    assert min(level for _, level in wave.points) == 0.0


@pytest.mark.parametrize("kind,pin,rail", [
    ("width_clock_high", "CLK", VDD), ("width_clock_low", "CLK", 0.0),
    ("width_reset_low", "RESET_B", 0.0)])
def test_pulse_at_the_top_slew_reaches_the_rail_and_holds_it(kind, pin, rail):
    ramp = sq.ramp_ns(1.5)
    schedule = sq.search_schedule(PINS, VDD, kind, 1.5, 1.5, ramp)
    start, top, end, back = wave_of(schedule, pin).points[-4:]
    assert top[1] == rail and end[1] == rail
    assert top[0] - start[0] == pytest.approx(ramp)
    assert back[1] == start[1] == VDD - rail
    assert end[0] >= top[0]


def test_overlapping_edges_are_refused():
    wave = sq.Wave("D", 0.0).edge(1.0, 0.5, VDD)
    with pytest.raises(DeckError, match="overlaps"):
        wave.edge(1.2, 0.1, 0.0)
    with pytest.raises(DeckError, match="not positive"):
        sq.Wave("D", 0.0).pulse(1.0, 0.1, 0.0, VDD)


# ---------------------------------------------------------------------------
# Schedules: the constrained edge lies at the offset, on the right side
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind,sign,pin", [
    ("setup_rise", -1, "D"), ("setup_fall", -1, "D"), ("hold_rise", 1, "D"),
    ("hold_fall", 1, "D"), ("recovery", -1, "RESET_B"), ("removal", 1, "RESET_B")])
@pytest.mark.parametrize("offset", [-0.3, 0.0, 0.25])
def test_constrained_edge_at_the_offset(kind, sign, pin, offset):
    schedule = sq.search_schedule(PINS, VDD, kind, 0.17, 0.5, offset)
    clock = crossings(wave_of(schedule, "CLK"), VDD / 2)
    assert clock[-1] == pytest.approx(schedule.edge_ns, abs=1e-9)
    edge = crossings(wave_of(schedule, pin), VDD / 2)[-1]
    assert edge - schedule.edge_ns == pytest.approx(sign * offset, abs=1e-9)


@pytest.mark.parametrize("kind,expect", [
    ("setup_rise", 1), ("setup_fall", 0), ("hold_rise", 0), ("hold_fall", 1),
    ("recovery", 1), ("removal", 0), ("width_clock_high", 1), ("width_clock_low", 1),
    ("width_reset_low", 0)])
def test_expected_state(kind, expect):
    assert sq.search_schedule(PINS, VDD, kind, 0.17, 0.17, 0.5).expect == expect


@pytest.mark.parametrize("kind,switch", [
    ("setup_rise", "rise"), ("setup_fall", "fall"), ("hold_rise", "fall"), ("hold_fall", "rise"),
    ("recovery", "rise"), ("removal", None), ("width_clock_high", "rise"),
    ("width_clock_low", "rise"), ("width_reset_low", "fall")])
def test_q_edge_and_the_edge_it_answers(kind, switch):
    schedule = sq.search_schedule(PINS, VDD, kind, 0.17, 0.17, 0.5)
    assert schedule.switch == switch
    assert schedule.watch_ns <= schedule.edge_ns < schedule.end_ns
    pin = "RESET_B" if kind == "width_reset_low" else "CLK"
    assert schedule.edge_ns in [pytest.approx(time, abs=2e-6)
                                for time in crossings(wave_of(schedule, pin), VDD / 2)]


def test_data_rises_for_rise_constraints_and_falls_for_fall():
    for kind, rising in (("setup_rise", True), ("hold_rise", True),
                         ("setup_fall", False), ("hold_fall", False)):
        wave = wave_of(sq.search_schedule(PINS, VDD, kind, 0.17, 0.17, 0.5), "D")
        before, after = wave.points[-2][1], wave.points[-1][1]
        assert (after > before) == rising, kind


def test_unknown_search_kind():
    with pytest.raises(sq.SequentialError, match="unknown search kind"):
        sq.search_schedule(PINS, VDD, "setup_sideways", 0.17, 0.17, 0.5)


# ---------------------------------------------------------------------------
# Pins of the flip-flop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("clear,message", [
    ("RESET_B", "not one active-low pin"),
    ("!(RESET_B & D)", "not one active-low pin"),
    ("!(RESET_B", None)])
def test_clear_that_is_not_one_low_pin(clear, message):
    cell = dataclasses.replace(FLOP, flop=Flop("CLK", "D", clear))
    with pytest.raises(sq.SequentialError, match=message):
        sq.FlopPins.of(cell)


def test_cell_without_a_flop():
    with pytest.raises(sq.SequentialError, match="no flip-flop"):
        sq.FlopPins.of(CELLS["ed_hv_inv_1"])


# ---------------------------------------------------------------------------
# Leakage states
# ---------------------------------------------------------------------------

def test_twelve_states_and_their_conditions():
    states = sq.leakage_states(PINS)
    assert len(states) == 12
    whens = [sq.state_when(PINS, state) for state in states]
    assert len(set(whens)) == 12
    assert "CLK&D&RESET_B&Q&!Q_N" in whens
    assert "!CLK&!D&!RESET_B&!Q&Q_N" in whens


def test_leakage_schedules_have_equal_point_counts():
    counts = {tuple(len(wave.points) for wave in sq.leakage_schedule(PINS, VDD, state)[0])
              for state in sq.leakage_states(PINS)}
    assert len(counts) == 1


def leakage_values(states, level_shift=0.0, current=-1e-11):
    values = {}
    for k, state in enumerate(states):
        values[f"i_{k}"] = current
        values[f"v_{k}"] = VDD * state["state"] + level_shift
    return values


def test_state_just_inside_and_just_past_its_rail():
    states = sq.leakage_states(PINS)
    entries = sq.leakage(leakage_values(states, 0.099 * VDD * -1), PINS, states, VDD, "t")
    assert entries[0][1] == pytest.approx(VDD * 1e-11 * 1e12)
    with pytest.raises(measure.MeasureError, match="holds Q"):
        sq.leakage(leakage_values(states, 0.101 * VDD), PINS, states, VDD, "t")


def test_negative_leakage_fails():
    states = sq.leakage_states(PINS)
    with pytest.raises(measure.MeasureError, match="negative"):
        sq.leakage(leakage_values(states, current=1e-12), PINS, states, VDD, "t")


# ---------------------------------------------------------------------------
# Side states of the clear arcs
# ---------------------------------------------------------------------------

def tables(delay):
    return {"cell_fall": [[delay]], "fall_transition": [[delay / 2]], "fall_power": [[delay * 3]]}


@pytest.mark.parametrize("delays", [(0.4, 0.3), (0.3, 0.4)])
def test_slowest_side_in_both_orders(delays):
    arcs = [measure.ArcTables(Arc("RESET_B", "Q", (("CLK", k),), "negative_unate"),
                              tables(delay)) for k, delay in enumerate(delays)]
    merged = sq.slowest_side(arcs)
    assert merged["cell_fall"][0][0] == 0.4
    assert merged["fall_transition"][0][0] == 0.2
    assert merged["fall_power"][0][0] == pytest.approx(1.2)


def test_sides_with_different_edges_fail():
    first = measure.ArcTables(Arc("RESET_B", "Q", (), "negative_unate"), tables(0.4))
    second = measure.ArcTables(Arc("RESET_B", "Q", (), "negative_unate"),
                               {"cell_rise": [[0.1]], "rise_transition": [[0.1]],
                                "rise_power": [[0.1]]})
    with pytest.raises(sq.SequentialError, match="different edges"):
        sq.slowest_side([first, second])


# ---------------------------------------------------------------------------
# Liberty of a flip-flop, read back and modelled
# ---------------------------------------------------------------------------

def two_states(value: float) -> measure.Capacitance:
    return measure.Capacitance((value * 0.9, value), (value, value * 0.95))


def flop_liberty(tmp_path):
    from edris.charz import setup, writer
    grid = [[0.1 * (r + 1) + 0.01 * c for c in range(5)] for r in range(5)]
    four = [[0.05 * (r + 1) - 0.02 * c for c in range(4)] for r in range(4)]
    width = [[0.2 + 0.1 * r] for r in range(4)]
    data = writer.CellData("ed_hv_dfrbp_1", 87.36,
                           ff=(("IQ", "IQN"), "CLK", "D", "!RESET_B"),
                           leakage=[("CLK&D&RESET_B&Q&!Q_N", 10.0)])
    clock_tables = {name: grid for name in ("cell_rise", "rise_transition", "rise_power",
                                            "cell_fall", "fall_transition", "fall_power")}
    clear_q = {name: grid for name in ("cell_fall", "fall_transition", "fall_power")}
    clear_qn = {name: grid for name in ("cell_rise", "rise_transition", "rise_power")}
    data.pins += [
        writer.PinData("CLK", "input", capacitance=two_states(0.002),
                       clock=True, checks=[writer.Check("CLK", "min_pulse_width",
                                                        {"rise_constraint": width,
                                                         "fall_constraint": width}, "width_4")]),
        writer.PinData("D", "input", capacitance=two_states(0.002),
                       checks=[writer.Check("CLK", "setup_rising",
                                            {"rise_constraint": four, "fall_constraint": four},
                                            "constraint_4x4"),
                               writer.Check("CLK", "hold_rising",
                                            {"rise_constraint": four, "fall_constraint": four},
                                            "constraint_4x4")]),
        writer.PinData("RESET_B", "input", capacitance=two_states(0.003),
                       checks=[writer.Check("CLK", "recovery_rising", {"rise_constraint": four},
                                            "constraint_4x4"),
                               writer.Check("CLK", "removal_rising", {"rise_constraint": four},
                                            "constraint_4x4"),
                               writer.Check("RESET_B", "min_pulse_width",
                                            {"fall_constraint": width}, "width_4")]),
        writer.PinData("Q", "output", function="IQ",
                       groups=[writer.Group("CLK", "rising_edge", "non_unate", clock_tables),
                               writer.Group("RESET_B", "clear", "positive_unate", clear_q)]),
        writer.PinData("Q_N", "output", function="IQN",
                       groups=[writer.Group("CLK", "rising_edge", "non_unate", clock_tables),
                               writer.Group("RESET_B", "preset", "negative_unate", clear_qn)]),
    ]
    corner = setup.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
    path = tmp_path / "flop.lib"
    path.write_text(writer.library_text("flop", corner, [data]))
    return path


def test_flop_liberty_reads_back_and_models(tmp_path):
    from edris import liberty, verilog
    path = flop_liberty(tmp_path)
    library = liberty.read(path)
    cell = liberty.find_cell(library, "ed_hv_dfrbp_1")
    assert cell.children("ff")
    clock = liberty.find_pin(cell, "CLK")
    assert clock.get("clock") == "true"
    assert clock.get("rise_capacitance") == "0.002"
    assert liberty.span(clock, "rise_capacitance_range") == (0.0018, 0.002)
    width = [timing for timing in liberty.timings(clock)
             if timing.get("timing_type") == "min_pulse_width"][0]
    assert liberty.table(width.group("rise_constraint")).values == [[0.2, 0.3, 0.4, 0.5]]
    verilog.build(path, tmp_path / "v")
    model = (tmp_path / "v" / "ed_hv_dfrbp_1.v").read_text()
    assert "$setuphold" in model and "$recrem" in model


def test_width_table_takes_one_row_of_four(tmp_path):
    text = flop_liberty(tmp_path).read_text()
    assert 'index_1 ("0.02, 0.17, 0.5, 1.5");\n          values ( \\\n' \
           '            "0.2, 0.3, 0.4, 0.5" \\' in text


# ---------------------------------------------------------------------------
# Edge tables: schedules and decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("settles", [(0.5, 0.5), (10.0, 3.0)])
def test_clock_stays_low_for_its_own_time(settles):
    from edris.charz.decks import Point
    point = Point(0, 0.17e-9, 1e-15, settles)
    waves, first, second, stop = sq.clock_schedule(PINS, VDD, point)
    ramp = point.ramp * 1e9
    assert first.end * 1e9 == pytest.approx(sq.FIRST_EDGE_NS + ramp + settles[0])
    # the clock falls at the first window's end and rises CLOCK_LOW_NS after that ramp
    assert second.start * 1e9 - first.end * 1e9 == pytest.approx(ramp + sq.CLOCK_LOW_NS)
    assert (second.end - second.start) * 1e9 == pytest.approx(ramp + settles[1])
    data = crossings(wave_of(sq.Schedule(waves, 0, 0), "D"), VDD / 2)
    assert first.end * 1e9 < data[0] < second.start * 1e9


def test_edge_deck_alters_its_sources_and_refuses_two_outputs(tmp_path, monkeypatch):
    from edris.charz import decks, setup
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "ed_hv_dfrbp_1.spice"
    netlist.write_text(".subckt ed_hv_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS\n"
                       "X0 Q CLK VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    corner = setup.Corner("typ_3p30V_25C", "tt", VDD, 25.0)
    plans = sq.edge_plans(PINS)
    points = decks.grid()[:2]
    entries = [(plans[0], point, f"t{k}", k == 0) for k, point in enumerate(points)]
    deck = sq.edge_deck("key", "title", FLOP.name, PINS, FLOP.rails, corner, netlist, entries)
    lines = deck.text.splitlines()
    assert not any(line.startswith(("reset", "alterparam")) for line in lines)
    assert sum(line.startswith("alter @vclk[pwl]") for line in lines) == 2
    assert "alter cq = 3.000000e-15" in lines
    assert any(name.startswith("qcut_r_t0_") for name in deck.expected)
    assert not any(name.startswith("qcut_r_t1_") for name in deck.expected)
    mixed = entries[:1] + [(plans[1], points[1], "t1", False)]
    with pytest.raises(DeckError, match="more than one related pin or output"):
        sq.edge_deck("key", "title", FLOP.name, PINS, FLOP.rails, corner, netlist, mixed)
