# ---------------------------------------------------------------------------
# test_charz.py -- characteriser functions, measures and tables
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from edris.cells import CELLS, Cell, Pin, RAILS
from edris.charz import decks, measure, run, setup, writer
from edris.charz.__main__ import (
    CellPlan, CharzError, FlopPlan, SwitchPlan, budget_line, characterise, report_text,
)
from edris.charz.decks import Deck, DeckError, Point, Window
from edris.charz.function import Arc, Function, FunctionError, when
from edris.charz.measure import MeasureError
from edris.charz.setup import SetupError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charz"

NAMES = decks.edge_names("r", 0)
POINT = Point(0, 0.1e-9, 0.01e-12)
VDD   = 3.3


# ---------------------------------------------------------------------------
# Functions and arcs
# ---------------------------------------------------------------------------

def test_inverter_arc_is_negative():
    function = Function(("A",), {"Y": "!A"})
    assert function.arcs() == [Arc("A", "Y", (), "negative_unate")]


def test_nand2_arcs_need_other_input_high():
    arcs = Function(("A", "B"), {"Y": "!(A&B)"}).arcs()
    assert [(arc.related, arc.side) for arc in arcs] == [("A", (("B", True),)),
                                                         ("B", (("A", True),))]


def test_xor_arcs_carry_both_senses():
    arcs = Function(("A", "B"), {"X": "A^B"}).arcs()
    senses = {(arc.related, arc.side): arc.sense for arc in arcs}
    assert senses[("A", (("B", False),))] == "positive_unate"
    assert senses[("A", (("B", True),))] == "negative_unate"


def test_liberty_operators():
    function = Function(("A", "B", "C"), {"X": "A' B + C"})
    assert function.value("X", {"A": False, "B": True, "C": False})
    assert not function.value("X", {"A": True, "B": True, "C": False})
    assert function.value("X", {"A": True, "B": False, "C": True})


def test_xor_binds_before_and():
    function = Function(("A", "B", "C"), {"X": "A^B&C"})
    assert function.value("X", {"A": True, "B": False, "C": True})
    assert not function.value("X", {"A": True, "B": False, "C": False})
    assert not function.value("X", {"A": True, "B": True, "C": True})


@pytest.mark.parametrize("text", ["!(A", "A &", "A & Q", "", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(("A", "B"), {"Y": text})


def test_when_of_states():
    states = Function(("A", "B"), {"Y": "A&B"}).states()
    assert [when(state) for state in states] == ["!A&!B", "!A&B", "A&!B", "A&B"]


# ---------------------------------------------------------------------------
# Parsing ngspice measures
# ---------------------------------------------------------------------------

def test_parse_reads_names():
    values = measure.parse("junk\nEDRIS a 1.5E-10\nEDRIS b -2\n", ["a", "b"], "deck")
    assert values == {"a": 1.5e-10, "b": -2.0}


def test_failed_measure_fails():
    text = (CASES / "failed.out").read_text()
    with pytest.raises(MeasureError, match="out_r_0 has no value"):
        measure.parse(text, ["in_r_0", "out_r_0"], "deck")


def test_garbled_measure_fails():
    text = (CASES / "garbled.out").read_text()
    with pytest.raises(MeasureError, match="not a number"):
        measure.parse(text, ["in_r_0", "out_r_0"], "deck")


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="no value for b"):
        measure.parse("EDRIS a 1\n", ["a", "b"], "deck")


@pytest.mark.parametrize("text", ["EDRIS a nan\n", "EDRIS a inf\n", "EDRIS a 1 2\n",
                                  "EDRIS a 1\nEDRIS a 1\n"])
def test_odd_measure_lines_fail(text):
    with pytest.raises(MeasureError):
        measure.parse(text, ["a"], "deck")


# ---------------------------------------------------------------------------
# Crossings and edges
# ---------------------------------------------------------------------------

def edge_values(**changes):
    """A clean falling output edge inside the rise window of POINT."""
    values = {"in_r_0": 0.3e-9, "out_r_0": 0.35e-9, "hi_r_0": 0.33e-9, "lo_r_0": 0.38e-9,
              "q_r_0": -2e-15, "iend_r_0": -1e-13, "vend_r_0": 0.0}
    values.update({f"{name}_r_0": value for name, value in changes.items()})
    values.setdefault("qtail_r_0", values["q_r_0"])
    values.setdefault("itail_r_0", values["iend_r_0"])
    return values


def test_edge_figures():
    figures = measure.edge(edge_values(), NAMES, POINT.rise, "fall", POINT, VDD, "deck")
    assert figures.delay == pytest.approx(0.05)
    assert figures.slew == pytest.approx(0.05)
    leakage = VDD * 1e-13 * (POINT.rise.end - POINT.rise.start)
    assert figures.energy == pytest.approx((VDD * 2e-15 - leakage) * 1e12)


def test_rising_edge_takes_load_energy():
    values = edge_values(hi=0.38e-9, lo=0.33e-9, vend=VDD, q=-40e-15, iend=0.0)
    figures = measure.edge(values, NAMES, POINT.rise, "rise", POINT, VDD, "deck")
    assert figures.energy == pytest.approx((VDD * 40e-15 - POINT.load * VDD ** 2) * 1e12)


@pytest.mark.parametrize("offset, fails", [(-1e-15, False), (1e-15, True)])
def test_crossing_at_window_end(offset, fails):
    values = edge_values(lo=POINT.rise.end + offset)
    if fails:
        with pytest.raises(MeasureError, match="outside its window"):
            measure.edge(values, NAMES, POINT.rise, "fall", POINT, VDD, "deck")
    else:
        measure.edge(values, NAMES, POINT.rise, "fall", POINT, VDD, "deck")


@pytest.mark.parametrize("offset, fails", [(1e-15, False), (-1e-15, True)])
def test_crossing_at_window_start(offset, fails):
    values = edge_values(**{"in": POINT.rise.start + offset})
    if fails:
        with pytest.raises(MeasureError, match="outside its window"):
            measure.edge(values, NAMES, POINT.rise, "fall", POINT, VDD, "deck")
    else:
        measure.edge(values, NAMES, POINT.rise, "fall", POINT, VDD, "deck")


@pytest.mark.parametrize("level, fails", [(0.0099 * VDD, False), (0.0101 * VDD, True)])
def test_output_must_settle(level, fails):
    values = edge_values(vend=level)
    if fails:
        with pytest.raises(MeasureError, match="not settled"):
            measure.edge(values, NAMES, POINT.rise, "fall", POINT, VDD, "deck")
    else:
        measure.edge(values, NAMES, POINT.rise, "fall", POINT, VDD, "deck")


def test_slew_of_wrong_order_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.edge(edge_values(hi=0.38e-9, lo=0.33e-9), NAMES, POINT.rise, "fall", POINT,
                     VDD, "deck")


@pytest.mark.parametrize("stop, passes", [("0.51n", True), ("0.49n", False)])
def test_ngspice_crossing_at_simulated_window(tmp_path, stop, passes):
    """The deck's 50 % crossing lies at 0.5 ns; the run stops just after or before."""
    text = (CASES / "window.sp").read_text().replace("{stop}", stop)
    deck = Deck(f"window_{stop}", "none", "none", "timing", text, ["cross"], 1)
    results = run.run_all([deck], tmp_path, workers=1)
    if passes:
        values = measure.parse(results[deck.key].output, deck.expected, deck.key)
        assert values["cross"] == pytest.approx(0.5e-9, rel=1e-3)
    else:
        with pytest.raises(MeasureError):
            measure.parse(results[deck.key].output, deck.expected, deck.key)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delays, pick", [([1.0, 2.0], 1), ([2.0, 1.0], 0),
                                          ([3.0, 1.0, 2.0], 0), ([1.0, 3.0, 2.0], 1)])
def test_slowest_side_state(delays, pick):
    assert measure.slowest(delays) == pick


def arc_entry(side, delay, slew, energy, sense="negative_unate"):
    tables = {name: [[0.0]] for name in measure.TABLES}
    for direction in ("rise", "fall"):
        tables[f"cell_{direction}"]        = [[delay]]
        tables[f"{direction}_transition"]  = [[slew]]
        tables[f"{direction}_power"]       = [[energy]]
    return measure.ArcTables(Arc("A", "Y", side, sense), tables)


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_merge_takes_slowest_state_with_its_slew(order):
    slow = arc_entry((("B", True),), 0.3, 0.11, 5.0)
    fast = arc_entry((("B", False),), 0.2, 0.22, 7.0)
    entries = [slow, fast] if order == "slow_first" else [fast, slow]
    sense, tables = measure.merge(entries, [entry.arc for entry in entries])
    assert sense == "negative_unate"
    assert tables["cell_rise"] == [[0.3]]
    assert tables["rise_transition"] == [[0.11]]
    assert tables["fall_power"] == [[5.0]]


def test_merge_of_both_senses_is_non_unate():
    entries = [arc_entry((("B", False),), 0.2, 0.1, 1.0, "positive_unate"),
               arc_entry((("B", True),), 0.3, 0.1, 1.0, "negative_unate")]
    sense, _ = measure.merge(entries, [entry.arc for entry in entries])
    assert sense == "non_unate"


@pytest.mark.parametrize("kept", [0, 1, 2, 3])
def test_xor3_input_is_non_unate_from_any_one_state(kept):
    # only the state that stands for the others reaches the merge as tables
    subjects = [arc for arc in Function(("A", "B", "C"), {"X": "A^B^C"}).arcs()
                if arc.related == "A"]
    subject = subjects[kept]
    entry = measure.ArcTables(subject, arc_entry(subject.side, 0.5, 0.2, 1.0).tables)
    sense, _ = measure.merge([entry], subjects)
    assert len(subjects) == 4 and sense == "non_unate"
    assert measure.sense_of([subject]) == subject.sense


@pytest.mark.parametrize("subjects, words", [
    ([], "no side state"),
    ([Arc("A", "X", (("B", False),), "unate")], "sense 'unate' is not one of"),
])
def test_sense_of_garbled_subjects_fails(subjects, words):
    with pytest.raises(MeasureError, match=words):
        measure.sense_of(subjects)


def test_merge_of_a_state_outside_the_pair_fails():
    entry = arc_entry((("B", True),), 0.3, 0.1, 1.0)
    with pytest.raises(MeasureError, match="B=1, which is not among"):
        measure.merge([entry], [Arc("A", "Y", (("B", False),), "negative_unate")])


def charges(*pairs) -> dict:
    """q_r_k and q_f_k of rise and fall capacitances in fF, as a deck prints them."""
    values = {}
    for k, (rise, fall) in enumerate(pairs):
        values[f"q_r_{k}"] = -VDD * rise * 1e-15
        values[f"q_f_{k}"] = VDD * fall * 1e-15
    return values


def test_capacitance_and_leakage_signs():
    found = measure.capacitance(charges((5, 6)), 1, VDD, "deck")
    assert (found.rise, found.fall) == pytest.approx((0.005, 0.006))
    with pytest.raises(MeasureError, match="side state 1 rise capacitance -0.005 pF"):
        measure.capacitance(charges((5, 6), (-5, 6)), 2, VDD, "deck")
    with pytest.raises(MeasureError):
        measure.leakage({"p_0": 1e-12, "p_1": -1e-15}, 2, "deck")


@pytest.mark.parametrize("pairs", [((9.5, 9.6), (13.3, 12.5)), ((13.3, 12.5), (9.5, 9.6))])
def test_capacitance_takes_greatest_with_range_from_least(pairs):
    found = measure.capacitance(charges(*pairs), 2, VDD, "deck")
    assert (found.rise, found.fall) == pytest.approx((0.0133, 0.0125))
    assert found.rise_range == pytest.approx((0.0095, 0.0133))
    assert found.fall_range == pytest.approx((0.0096, 0.0125))


def test_capacitance_greatest_of_each_edge_from_different_states():
    found = measure.capacitance(charges((9.0, 12.0), (12.0, 9.0)), 2, VDD, "deck")
    assert (found.rise, found.fall) == pytest.approx((0.012, 0.012))


def test_capacitance_state_without_its_measures_fails():
    values = charges((5, 6), (5, 6))
    del values["q_f_1"]
    with pytest.raises(MeasureError, match="side state 1 has no value for q_f_1"):
        measure.capacitance(values, 2, VDD, "deck")
    with pytest.raises(MeasureError, match="0 rising and 0 falling"):
        measure.capacitance({}, 0, VDD, "deck")


# ---------------------------------------------------------------------------
# Decks and corners
# ---------------------------------------------------------------------------

def test_subckt_ports_with_continuation():
    text = "* cell\n.subckt ed_hv_x A B\n+ Y VDD VSS w=1\nX0 Y A VDD VDD sg13_hv_pmos\n.ends\n"
    assert decks.subckt_ports(text, "ed_hv_x") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(DeckError):
        decks.subckt_ports(text, "ed_hv_y")


def test_grid_and_windows():
    points = decks.grid()
    assert len(points) == len(setup.SLEWS_NS) * len(setup.LOADS_PF)
    last = points[-1]
    assert last.ramp == pytest.approx(setup.SLEWS_NS[-1] * 1e-9 / 0.6)
    assert last.rise.end == last.fall.start
    assert last.stop > last.fall.end


def test_corner_file_errors(tmp_path):
    with pytest.raises(SetupError, match="no corner file"):
        setup.read_corners(tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(SetupError, match="no \\[\\[corner\\]\\]"):
        setup.read_corners(empty)
    odd = tmp_path / "odd.toml"
    odd.write_text('[[corner]]\nname = "x"\nprocess = "zz"\nvdd = 1\ntemp = 25\n')
    with pytest.raises(SetupError, match="unknown process"):
        setup.read_corners(odd)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(SetupError):
        setup.read_corners(garbled)


def test_locked_corners_are_read():
    corners = setup.read_corners(ROOT / "signoff" / "ed_hv.limits.toml")
    assert [(corner.name, corner.process) for corner in corners] == \
        [("typ_3p30V_25C", "tt"), ("slow_3p00V_125C", "ss")]


def test_kit_name_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SetupError, match="not in PDK_ROOT"):
        setup.kit_root()


# ---------------------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------------------

def test_cell_leakage_is_mean_of_states():
    cell = writer.CellData("ed_hv_x", 8.19, leakage=[("A", 3.0), ("!A", 1.0)])
    text = "\n".join(writer.cell_lines(cell))
    assert "cell_leakage_power : 2;" in text


def test_logic_cell_without_states_fails():
    with pytest.raises(ValueError):
        writer.cell_lines(writer.CellData("ed_hv_x", 8.19))


def test_block_of_rows_is_not_characterised(tmp_path):
    limits = ROOT / "signoff" / "ed_hv.limits.toml"
    with pytest.raises(CharzError, match="ed_hv_tap_array: a block of rows"):
        characterise(limits, tmp_path, tmp_path / "lib", tmp_path / "work",
                                tmp_path / "report.txt", ["ed_hv_tap_array"], 1)
    assert not (tmp_path / "lib").exists()


def test_ngspice_is_required(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(run.RunError, match="ngspice is not on PATH"):
        run.prepare(tmp_path, 1)


# ---------------------------------------------------------------------------
# Header switch
# ---------------------------------------------------------------------------

HEADER  = CELLS["ed_hv_hdrsw_8"]
TYPICAL = setup.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
PORTS   = ["EN", "VIN", "VVDD", "VDD", "VSS"]


def small_netlist(tmp_path, monkeypatch, cell: str, text: str):
    """A netlist of a few devices for the cell, with an empty kit folder."""
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(text)
    return netlist


@pytest.fixture
def header_plan(tmp_path, monkeypatch):
    """The header's plan on a one-device netlist."""
    netlist = small_netlist(tmp_path, monkeypatch, "ed_hv_hdrsw_8",
                            ".subckt ed_hv_hdrsw_8 EN VIN VVDD VDD VSS\n"
                            "X0 VIN EN VVDD VSS sg13_hv_nmos w=8u l=0.45u\n.ends\n")
    return SwitchPlan(HEADER, netlist, [TYPICAL])


def deck_of(plan, kind, subject=None):
    return next(deck for entry, pin, deck in plan.decks[TYPICAL.name]
                if entry == kind and pin == subject)


def sources(text: str) -> dict:
    """Node to level of every source line; a ramp reads as 'ramp'."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and line.startswith("v") and words[2] == "0":
            levels[words[1]] = "ramp" if words[3].startswith("pwl(") else float(words[3])
    return levels


# pin: levels of the nets in its capacitance deck
HELD = {
    "EN":   {"en": "ramp", "vin": 0.0, "vvdd": 0.0, "vdd": 3.3, "vss": 0.0},
    "VIN":  {"en": 0.0, "vin": "ramp", "vvdd": 0.0, "vdd": 3.3, "vss": 0.0},
    "VVDD": {"en": 0.0, "vin": 0.0, "vvdd": "ramp", "vdd": 3.3, "vss": 0.0},
}


@pytest.mark.parametrize("pin", HELD)
def test_header_capacitance_decks(header_plan, pin):
    deck = deck_of(header_plan, "capacitance", pin)
    assert sources(deck.text) == HELD[pin]
    assert deck.transients == 1 and "reset" not in deck.text.splitlines()
    ramp = next(line for line in deck.text.splitlines() if "pwl(" in line)
    assert ramp.split()[7:9] == ["4.833333e-10", "3.3"]          # 0.2 ns plus the ramp
    assert f"integ i(v{pin.lower()})" in deck.text
    assert not any(line.startswith("c") for line in deck.text.splitlines())


def test_header_leakage_deck(header_plan):
    deck = deck_of(header_plan, "leakage")
    lines = deck.text.splitlines()
    states = [lines[k - 3:k] for k, line in enumerate(lines) if line == "op"]
    assert states == [["alter ven dc = 0", "alter vvin dc = 1.32", "alter vvvdd dc = 0"],
                      ["alter ven dc = 3.3", "alter vvin dc = 1.32", "alter vvvdd dc = 1.32"]]
    for k in range(2):
        for port in PORTS:
            net = port.lower()
            assert f"let p_{k}_{net} = -v({net})*i(v{net})" in lines
    assert deck.expected == [f"p_{k}_{port.lower()}" for k in range(2) for port in PORTS]
    assert deck.dc_points == 2


@pytest.mark.parametrize("supply, switched", [(3e-13, 1e-13), (1e-13, 3e-13)])
def test_leakage_sums_every_source(supply, switched):
    values = {f"p_{k}_{port.lower()}": 0.0 for k in range(2) for port in PORTS}
    values.update({"p_1_vin": supply, "p_1_vvdd": switched, "p_1_en": -1e-16})
    powers = measure.source_leakage(values, 2, PORTS, "deck")
    assert powers == pytest.approx([0.0, (supply + switched - 1e-16) * 1e12])


def test_negative_leakage_sum_fails():
    values = {f"p_0_{port.lower()}": 0.0 for port in PORTS}
    values.update({"p_0_vin": 1e-13, "p_0_en": -2e-13})
    with pytest.raises(MeasureError, match="state 0 leakage -0.1 pW is negative"):
        measure.source_leakage(values, 1, PORTS, "deck")


def leakage_output(**changes) -> str:
    lines = {f"p_{k}_{port.lower()}": f"EDRIS p_{k}_{port.lower()} 1.0E-15"
             for k in range(2) for port in PORTS}
    lines.update(changes)
    return "\n".join(line for line in lines.values() if line is not None) + "\n"


@pytest.mark.parametrize("changes, words", [
    ({"p_1_vin": None},                       "no value for p_1_vin"),
    ({"p_0_vvdd": "EDRIS p_0_vvdd 4.2E-13x"}, "measure p_0_vvdd is not a number: '4.2E-13x'"),
    ({"p_0_en": "EDRIS p_0_en"},              "measure p_0_en has no value"),
])
def test_header_leakage_lines_must_be_whole(header_plan, changes, words):
    deck = deck_of(header_plan, "leakage")
    with pytest.raises(MeasureError, match=words):
        measure.parse(leakage_output(**changes), deck.expected, deck.key)


def test_leakage_sum_needs_every_source():
    values = {"p_0_vin": 1e-13, "p_0_vvdd": 0.0, "p_1_vvdd": 0.0}
    with pytest.raises(MeasureError, match="state 1 has no value for p_1_vin"):
        measure.source_leakage(values, 2, ["VIN", "VVDD"], "deck")


def test_header_cell_data_and_report(header_plan):
    outputs = {"capacitance": "EDRIS q_r_0 -5.94E-14\nEDRIS q_f_0 5.94E-14\n",
               "leakage": leakage_output(p_0_vin="EDRIS p_0_vin 4.0E-13")}
    results = {deck.key: run.Result(deck.key, outputs[kind], 0.5)
               for kind, _, deck in header_plan.decks[TYPICAL.name]}
    data = header_plan.cell_data(TYPICAL, results)

    assert [(pin.name, pin.direction) for pin in data.pins] == \
        [("EN", "input"), ("VIN", "inout"), ("VVDD", "inout")]
    assert data.pins[1].capacitance.rise == pytest.approx(0.018)
    assert data.pins[1].capacitance.rise_range == pytest.approx((0.018, 0.018))
    assert [when for when, _ in data.leakage] == ["!EN", "EN"]
    assert [power for _, power in data.leakage] == pytest.approx([0.404, 0.005])
    assert "VIN at 1.32 V" in data.comment and "switch open (EN low)" in data.comment

    report = report_text([header_plan], [TYPICAL], results, 3).splitlines()
    assert report[3].split() == ["ed_hv_hdrsw_8", "typ_3p30V_25C", "4", "3", "2", "2.0"]


def test_switch_needs_one_input_and_two_inouts(tmp_path):
    cell = Cell("ed_hv_probe", 4, "CORE", (Pin("EN", "INPUT", "SIGNAL"),
                                           Pin("VIN", "INOUT", "SIGNAL")) + RAILS)
    with pytest.raises(CharzError, match="one input and two inout pins"):
        SwitchPlan(cell, tmp_path / "absent.spice", [TYPICAL])


def test_cell_without_output_or_inout_is_refused(tmp_path, monkeypatch):
    cell = Cell("ed_hv_probe", 4, "CORE", (Pin("A", "INPUT", "SIGNAL"),) + RAILS)
    monkeypatch.setitem(CELLS, cell.name, cell)
    with pytest.raises(CharzError, match="ed_hv_probe has no output, no inout signal pin"):
        characterise(ROOT / "signoff" / "ed_hv.limits.toml", tmp_path, tmp_path / "lib",
                     tmp_path / "work", tmp_path / "report.txt", [cell.name], 1)
    assert not (tmp_path / "lib").exists()


def switch_cell(**pin_fields) -> writer.CellData:
    vin = measure.Capacitance((0.004,), (0.0042,))
    pins = [writer.PinData("EN", "input", capacitance=measure.Capacitance((0.018,), (0.016,))),
            writer.PinData("VIN", "inout", **{"capacitance": vin, **pin_fields})]
    return writer.CellData("ed_hv_hdrsw_8", 40.95, pins, [("!EN", 0.4), ("EN", 0.01)],
                           comment="VIN capacitance with the switch open")


def test_writer_inout_pin():
    lines = writer.cell_lines(switch_cell())
    assert lines[:4] == ["  cell (ed_hv_hdrsw_8) {", "    area : 40.95;",
                         "    /* VIN capacitance with the switch open */",
                         "    cell_leakage_power : 0.205;"]
    start = lines.index("    pin (VIN) {")
    assert lines[start:] == ["    pin (VIN) {",
                             "      direction : inout;",
                             "      capacitance : 0.0041;",
                             "      rise_capacitance : 0.004;",
                             "      rise_capacitance_range (0.004, 0.004);",
                             "      fall_capacitance : 0.0042;",
                             "      fall_capacitance_range (0.0042, 0.0042);",
                             "    }",
                             "  }"]
    assert lines[lines.index("    pin (EN) {") + 1] == "      direction : input;"
    assert "      max_transition : 1.5;" in lines[:start]


def test_writer_refuses_arcs_on_inout_pin():
    with pytest.raises(ValueError, match="inout pin VIN has a function or arcs"):
        writer.cell_lines(switch_cell(function="EN"))


def test_writer_refuses_a_pin_without_capacitance():
    with pytest.raises(ValueError, match="ed_hv_hdrsw_8: inout pin VIN has no capacitance"):
        writer.cell_lines(switch_cell(capacitance=None))


def test_writer_takes_greatest_state_and_range():
    figures = measure.Capacitance((0.0095, 0.0133), (0.0125, 0.0096))
    lines = writer.cell_lines(writer.CellData(
        "ed_hv_x", 8.19, [writer.PinData("A", "input", capacitance=figures)], [("", 1.0)]))
    start = lines.index("    pin (A) {") + 2
    assert lines[start:start + 5] == ["      capacitance : 0.0129;",
                                      "      rise_capacitance : 0.0133;",
                                      "      rise_capacitance_range (0.0095, 0.0133);",
                                      "      fall_capacitance : 0.0125;",
                                      "      fall_capacitance_range (0.0096, 0.0125);"]


# ---------------------------------------------------------------------------
# Cells with no input
# ---------------------------------------------------------------------------

TIE = Cell("ed_hv_tie", 3, "CORE", (Pin("L_HI", "OUTPUT", "SIGNAL", "1"),
                                    Pin("L_LO", "OUTPUT", "SIGNAL", "0")) + RAILS)


def test_tie_function_has_one_state_and_no_arc():
    function = Function((), {"L_HI": "1", "L_LO": "0"})
    assert function.states() == [{}]
    assert function.arcs() == []
    assert function.value("L_HI", {}) and not function.value("L_LO", {})
    assert when({}) == ""


@pytest.mark.parametrize("text, words", [("A", r"needs a constant, not pin\(s\) A"),
                                         ("1b1", "can't read"), ("2", "can't read"),
                                         ("", "empty"), ("1 &", "ends where")])
def test_garbled_constant_fails(text, words):
    with pytest.raises(FunctionError, match=words):
        Function((), {"L_HI": text, "L_LO": "0"})


def test_function_needs_an_output():
    with pytest.raises(FunctionError, match="at least one output"):
        Function(("A",), {})


@pytest.fixture
def tie_plan(tmp_path, monkeypatch):
    """The tie's plan on a two-device netlist."""
    netlist = small_netlist(tmp_path, monkeypatch, "ed_hv_tie",
                            (CASES / "tie_netlist.spice").read_text())
    return CellPlan(TIE, netlist, [TYPICAL])


def tie_results(plan, high=VDD, low=0.0, power=1.5e-13):
    deck = deck_of(plan, "leakage")
    output = (f"EDRIS p_0 {power}\nEDRIS b_0 1e-17\nEDRIS v_0_l_hi {high}\n"
              f"EDRIS v_0_l_lo {low}\n")
    return {deck.key: run.Result(deck.key, output, 0.1)}


def test_tie_plan_has_only_its_leakage_deck(tie_plan):
    assert [kind for kind, _, _ in tie_plan.decks[TYPICAL.name]] == ["leakage"]
    deck = deck_of(tie_plan, "leakage")
    assert deck.expected == ["p_0", "b_0", "v_0_l_hi", "v_0_l_lo"]
    assert deck.dc_points == 1 and deck.transients == 0
    lines = deck.text.splitlines()
    assert "let v_0_l_hi = v(l_hi)" in lines and not any(line.startswith("alter") for line in lines)
    assert "let b_0 = i(vvdd) + i(vvss)" in lines


def test_tie_liberty_entry(tie_plan):
    data = tie_plan.cell_data(TYPICAL, tie_results(tie_plan))
    assert writer.cell_lines(data) == ["  cell (ed_hv_tie) {",
                                       "    area : 8.19;",
                                       "    cell_leakage_power : 0.15;",
                                       "    pin (L_HI) {",
                                       "      direction : output;",
                                       '      function : "1";',
                                       "    }",
                                       "    pin (L_LO) {",
                                       "      direction : output;",
                                       '      function : "0";',
                                       "    }",
                                       "  }"]


@pytest.mark.parametrize("high, low, fails", [
    (VDD * 0.9901, 0.0, False), (VDD * 0.9899, 0.0, "L_HI at 3.267 V"),
    (VDD, VDD * 0.0099, False), (VDD, VDD * 0.0101, "L_LO at 0.03333 V"),
])
def test_tie_output_level_at_its_limit(tie_plan, high, low, fails):
    results = tie_results(tie_plan, high, low)
    if fails:
        with pytest.raises(MeasureError, match=f"{fails} in state with no input, not at"):
            tie_plan.cell_data(TYPICAL, results)
    else:
        tie_plan.cell_data(TYPICAL, results)


def test_tie_outputs_swapped_fail(tie_plan):
    with pytest.raises(MeasureError, match="L_HI at 0 V"):
        tie_plan.cell_data(TYPICAL, tie_results(tie_plan, 0.0, VDD))


def test_leakage_state_without_a_condition_among_others_fails():
    cell = writer.CellData("ed_hv_x", 8.19, leakage=[("", 1.0), ("A", 2.0)])
    with pytest.raises(ValueError, match="without a condition"):
        writer.cell_lines(cell)


@pytest.mark.parametrize("netlist, fails", [("tie_netlist.spice", False),
                                            ("tie_swapped.spice", True)])
def test_tie_operating_point_in_ngspice(tmp_path, netlist, fails):
    """The kit's models at the typical corner; the faulty tie's DC operating
    point holds L_HI low, which is an error, not a leakage figure."""
    plan = CellPlan(TIE, CASES / netlist, [TYPICAL])
    results = run.run_all(plan.all_decks(), tmp_path, workers=1)
    if fails:
        with pytest.raises(MeasureError, match="L_HI at 0 V"):
            plan.cell_data(TYPICAL, results)
    else:
        data = plan.cell_data(TYPICAL, results)
        assert len(data.leakage) == 1 and data.leakage[0][0] == ""
        assert data.leakage[0][1] >= 0


def test_inverter_leakage_state_with_a_wrong_output_fails(tmp_path, monkeypatch):
    netlist = small_netlist(tmp_path, monkeypatch, "ed_hv_inv_1",
                            ".subckt ed_hv_inv_1 A Y VDD VSS\n"
                            "X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    plan = CellPlan(CELLS["ed_hv_inv_1"], netlist, [TYPICAL])
    deck = deck_of(plan, "leakage")
    assert deck.expected == ["p_0", "b_0", "v_0_y", "p_1", "b_1", "v_1_y"]
    values = {"p_0": 1e-13, "v_0_y": VDD, "p_1": 1e-13, "v_1_y": VDD}
    with pytest.raises(MeasureError, match="Y at 3.3 V in state A=1, not at 0 V"):
        measure.output_levels(values, plan.states, plan.function, VDD, deck.key)


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("total, complete, words", [
    (1200.0, True, "within the budget"), (1200.1, True, "OVER the budget"),
    (10.0, False, "left cells out"),
])
def test_budget_line(total, complete, words):
    line = budget_line(total, complete)
    assert line.startswith("budget: 1200 CPU s for every ed_hv cell at both corners")
    assert words in line


def test_report_sums_cpu_by_kind(header_plan):
    outputs = {"capacitance": "EDRIS q_r_0 -5.94E-14\nEDRIS q_f_0 5.94E-14\n",
               "leakage": leakage_output()}
    results = {deck.key: run.Result(deck.key, outputs[kind], 0.5 if kind == "leakage" else 1.0)
               for kind, _, deck in header_plan.decks[TYPICAL.name]}
    lines = report_text([header_plan], [TYPICAL], results, 3).splitlines()
    assert "this run 3.5 s, this run left cells out" in lines[6]
    row = next(line for line in lines if line.startswith("ed_hv_hdrsw_8") and "3.0" in line
               and "0.5" in line)
    assert row.split()[2:] == ["0.0", "0.0", "3.0", "0.5"]


@pytest.mark.parametrize("power, written", [(2.79e-17, 0.0033), (-3.29e-15, 0.0033),
                                            (3.4e-15, 0.0034)])
def test_leakage_below_the_operating_point_resolution(power, written):
    floor = VDD * decks.ABSTOL * 1e12
    powers = measure.leakage({"p_0": power}, 1, "deck", floor)
    assert powers == [pytest.approx(written)]
    assert measure.unresolved(powers, floor) == (written == pytest.approx(floor))


def test_leakage_deck_starts_every_state_afresh(tmp_path, monkeypatch):
    netlist = small_netlist(tmp_path, monkeypatch, "ed_hv_nand2_1",
                            ".subckt ed_hv_nand2_1 A B Y VDD VSS\n"
                            "X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    plan = CellPlan(CELLS["ed_hv_nand2_1"], netlist, [TYPICAL])
    lines = deck_of(plan, "leakage").text.splitlines()
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 4
    assert all(lines[k + 1].startswith("alter va dc") for k in resets)
    assert lines.count("let b_3 = i(vvdd) + i(vvss) + i(va) + i(vb)") == 1


def side_levels(text: str) -> list[dict]:
    """Levels that each transient of a capacitance deck sets on the side inputs."""
    states, levels = [], {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("alter v"):
            levels[words[1][1:]] = float(words[-1])
        elif line.startswith("tran "):
            states.append(levels)
            levels = {}
    return states


@pytest.mark.parametrize("cell, pin, states", [
    ("ed_hv_xor3_1", "B", [{"a": 0.0, "c": 0.0}, {"a": 0.0, "c": VDD},
                           {"a": VDD, "c": 0.0}, {"a": VDD, "c": VDD}]),
    ("ed_hv_nand2_1", "A", [{"b": 0.0}, {"b": VDD}]),
    ("ed_hv_inv_1", "A", [{}]),
    ("ed_hv_dfrbp_1", "RESET_B", [{"clk": 0.0, "d": 0.0}, {"clk": 0.0, "d": VDD},
                                  {"clk": VDD, "d": 0.0}, {"clk": VDD, "d": VDD}]),
])
def test_capacitance_deck_takes_every_side_state(tmp_path, monkeypatch, cell, pin, states):
    ports = " ".join(CELLS[cell].signal_pins("INPUT") + CELLS[cell].signal_pins("OUTPUT"))
    netlist = small_netlist(tmp_path, monkeypatch, cell,
                            f".subckt {cell} {ports} VDD VSS\n"
                            "X0 VSS A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    plan = FlopPlan if CELLS[cell].flop else CellPlan
    deck = deck_of(plan(CELLS[cell], netlist, [TYPICAL]), "capacitance", pin)
    assert side_levels(deck.text) == states
    assert deck.transients == len(states)
    lines = deck.text.splitlines()
    assert lines.count("reset") == len(states) - 1
    assert deck.expected == [f"q_{edge}_{k}" for k in range(len(states)) for edge in "rf"]
    assert sources(deck.text)[pin.lower()] == "ramp"


@pytest.mark.parametrize("sides, words", [([], "no side state"),
                                          ([{"A": True, "B": False}], r"sets \[.A., .B.\], not")])
def test_capacitance_deck_refuses_a_wrong_side_state(tmp_path, monkeypatch, sides, words):
    netlist = small_netlist(tmp_path, monkeypatch, "ed_hv_xor3_1",
                            ".subckt ed_hv_xor3_1 A B C X VDD VSS\n"
                            "X0 VSS A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    cell = CELLS["ed_hv_xor3_1"]
    with pytest.raises(DeckError, match=words):
        decks.capacitance_deck(cell.name, "B", sides, ["A", "B", "C"], ["X"], cell.rails,
                               TYPICAL, netlist, POINT)


@pytest.mark.parametrize("imbalance, fails", [
    (0.99e-15, False), (1.01e-15, True),            # the resolution, for a small supply
    (-0.99e-15, False), (-1.01e-15, True),
    (0.99e-12, False), (1.01e-12, True),            # 1 % of a 100 pA supply
])
def test_source_balance_at_its_limit(imbalance, fails):
    values = {"p_0": VDD * 1e-14, "b_0": 0.0, "p_1": VDD * 1e-10, "b_1": 0.0}
    values["b_0" if abs(imbalance) < 1e-14 else "b_1"] = imbalance
    if fails:
        with pytest.raises(MeasureError, match="has not converged"):
            measure.balance(values, 2, VDD, "deck")
    else:
        measure.balance(values, 2, VDD, "deck")


def test_source_balance_of_the_xor3_trial_state_fails():
    # state !A&B&C of the schematic's trial, from the last state's operating point
    values = {"p_0": 7.46554e-10, "b_0": -2.64823e-10}
    with pytest.raises(MeasureError, match="state 0's source currents sum to -2.648e-10 A"):
        measure.balance(values, 1, VDD, "deck")


@pytest.mark.parametrize("values, words", [
    ({"p_0": 1e-12}, "state 0 has no value for b_0"),
    ({"b_0": 0.0}, "state 0 has no value for p_0"),
])
def test_source_balance_needs_both_measures(values, words):
    with pytest.raises(MeasureError, match=words):
        measure.balance(values, 1, VDD, "deck")


def test_negative_leakage_past_the_resolution_fails():
    with pytest.raises(MeasureError, match="negative"):
        measure.leakage({"p_0": -3.4e-15}, 1, "deck", VDD * decks.ABSTOL * 1e12)
