# ---------------------------------------------------------------------------
# test_datasheet.py -- cell against kit table on small libraries
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from edris import datasheet, liberty
from edris.datasheet import DatasheetError, Delay, Figures, Leakage, Row
from edris.liberty import LibertyError

CASES    = Path(__file__).resolve().parent / "cases"
NS       = CASES / "datasheet_ns.lib"
KIT_PS   = CASES / "datasheet_kit_ps.lib"
SWAPPED  = CASES / "datasheet_swapped.lib"
GARBLED  = CASES / "datasheet_garbled.lib"
LEAKAGE  = CASES / "datasheet_leakage.lib"

# slew 0.11 ns is halfway from 0.02 to 0.2, load 0.004 pF a third of the way from 0.001 to 0.01
SLEW = 0.11
LOAD = 0.004
RISE = (0.10 + (0.16 - 0.10) / 3) + ((0.20 + (0.30 - 0.20) / 3) - (0.10 + (0.16 - 0.10) / 3)) / 2
FALL = (0.08 + (0.12 - 0.08) / 3) + ((0.15 + (0.22 - 0.15) / 3) - (0.08 + (0.12 - 0.08) / 3)) / 2


def arc(path: Path, cell: str, edge: str, slew: float = SLEW, load: float = LOAD) -> float:
    library = liberty.read(path)
    timing = liberty.find_pin(liberty.find_cell(library, cell), "Y").group("timing")
    return datasheet.delay_at(timing.group(f"cell_{edge}"), library, slew, load)


def edited(tmp_path: Path, source: Path, old: str, new: str) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def test_hand_figures():
    assert RISE == pytest.approx(0.1766667, abs=1e-6)
    assert FALL == pytest.approx(0.1333333, abs=1e-6)


def test_point_against_hand_calculation():
    assert arc(NS, "ed_hv_inv_1", "rise") == pytest.approx(RISE, rel=1e-9)
    assert arc(NS, "ed_hv_inv_1", "fall") == pytest.approx(FALL, rel=1e-9)


def test_grid_point_and_corner():
    assert arc(NS, "ed_hv_inv_1", "rise", 0.2, 0.01) == pytest.approx(0.30, rel=1e-12)
    assert arc(NS, "ed_hv_inv_1", "rise", 1.2, 0.06) == pytest.approx(1.60, rel=1e-12)
    assert arc(NS, "ed_hv_inv_1", "fall", 0.02, 0.001) == pytest.approx(0.08, rel=1e-12)


def test_load_first_table_is_read_by_its_variables():
    assert arc(SWAPPED, "ed_hv_inv_1", "rise") == pytest.approx(RISE, rel=1e-9)
    assert arc(SWAPPED, "ed_hv_inv_1", "fall") == pytest.approx(FALL, rel=1e-9)


def test_ps_and_ff_library_in_ns():
    library = liberty.read(KIT_PS)
    timing = liberty.find_pin(liberty.find_cell(library, "sg13g2_inv_1"), "Y").group("timing")
    assert datasheet.delay_at(timing.group("cell_rise"), library, SLEW, LOAD) == pytest.approx(RISE, rel=1e-9)
    assert datasheet.time_scale(library) == pytest.approx(1e-3)
    assert datasheet.load_scale(library) == pytest.approx(1e-3)


@pytest.mark.parametrize("slew, load", [(1.2 * 1.0001, 0.01), (0.02 * 0.9999, 0.01),
                                        (0.2, 0.06 * 1.0001), (0.2, 0.001 * 0.9999)])
def test_point_past_the_edge_fails(slew, load):
    with pytest.raises(LibertyError, match="lies outside the table"):
        arc(NS, "ed_hv_inv_1", "rise", slew, load)


def test_point_past_the_edge_fails_in_ps_library():
    library = liberty.read(KIT_PS)
    timing = liberty.find_pin(liberty.find_cell(library, "sg13g2_inv_1"), "Y").group("timing")
    with pytest.raises(LibertyError, match="lies outside the table"):
        datasheet.delay_at(timing.group("cell_rise"), library, 1.21, LOAD)


def test_axes_other_than_slew_and_load_fail(tmp_path):
    path = edited(tmp_path, SWAPPED, "variable_1 : total_output_net_capacitance",
                  "variable_1 : related_pin_transition")
    with pytest.raises(LibertyError, match="are not input slew and output load"):
        arc(path, "ed_hv_inv_1", "rise")


@pytest.mark.parametrize("old, new", [('time_unit : "1ns"', 'time_unit : "1ms"'),
                                      ('time_unit : "1ns";', ""),
                                      ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);"),
                                      ("capacitive_load_unit (1,pf);", "")])
def test_unread_units_fail(tmp_path, old, new):
    with pytest.raises(LibertyError, match="unit"):
        arc(edited(tmp_path, NS, old, new), "ed_hv_inv_1", "rise")


# ---------------------------------------------------------------------------
# Worst arc
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, inputs, expected", [
    ("ed_hv_inv_1",      ("A",),      Delay(RISE, "A", "rise")),
    ("ed_hv_fall_worse", ("A",),      Delay(RISE, "A", "fall")),
    ("ed_hv_a_worse",    ("A", "B"),  Delay(RISE, "A", "rise")),
    ("ed_hv_b_worse",    ("A", "B"),  Delay(RISE, "B", "fall")),
])
def test_worst_of_rise_fall_and_inputs(cell, inputs, expected):
    library = liberty.read(NS)
    found = datasheet.worst_delay(library, cell, "Y", inputs, SLEW, LOAD)
    assert (found.pin, found.edge) == (expected.pin, expected.edge)
    assert found.value == pytest.approx(expected.value, rel=1e-9)


def test_arc_without_rise_fails():
    with pytest.raises(LibertyError, match="no cell_rise from A to Y"):
        datasheet.worst_delay(liberty.read(NS), "ed_hv_no_rise", "Y", ("A",), SLEW, LOAD)


def test_input_without_arc_fails():
    with pytest.raises(LibertyError, match="no cell_fall and rise from B to Y"):
        datasheet.worst_delay(liberty.read(NS), "ed_hv_inv_1", "Y", ("B",), SLEW, LOAD)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def rows_of(text: str) -> dict:
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[len("   * - "):]]
            rows[current[0]] = current
        elif line.startswith("     - "):
            current.append(line[len("     - "):])
    return rows


def test_table_of_small_libraries():
    text = datasheet.build(NS, KIT_PS, SLEW, LOAD, ["ed_hv_inv_1", "ed_hv_fill", "ed_hv_tap"])
    rows = rows_of(text)
    assert list(rows) == ["Cell", "ed_hv_inv_1", "ed_hv_tap", "ed_hv_fill"]
    assert rows["ed_hv_inv_1"] == ["ed_hv_inv_1", "1.50", "8.19", "sg13g2_inv_1", "5.44", "1.50",
                                   "A to Y", "0.1767 (rise)", "0.1767 (rise)"]
    assert rows["ed_hv_fill"][1:7] == ["0.50", "2.73", "sg13g2_fill_1", "1.81", "1.50", "none"]
    assert rows["ed_hv_tap"][3] == "none (the kit has no tap cell)"
    assert all(len(row) == len(datasheet.HEADER) for row in rows.values())


def test_several_inputs_name_the_worst():
    figure = Figures(Row("ed_hv_nand2_1", ("sg13g2_nand2_1",), "Y", ("A", "B")), 2.5, 13.65,
                     (7.2576,), Delay(0.25, "B", "fall"), Delay(0.125, "A", "rise"))
    assert datasheet.cells_of(figure)[5:] == ["1.88", "A, B to Y", "0.2500 (B, fall)", "0.1250 (A, rise)"]


def row_of(cell: str) -> Row:
    return next(row for row in datasheet.ROWS if row.cell == cell)


def test_tie_ratio_against_both_kit_cells():
    figure = Figures(row_of("ed_hv_tie"), 1.5, 8.19, (7.2576, 7.2576), None, None)
    assert datasheet.cells_of(figure)[3:6] == ["sg13g2_tiehi and sg13g2_tielo", "7.26 + 7.26", "0.56"]


def test_xor3_against_the_kit_xor2_on_their_shared_inputs():
    row = row_of("ed_hv_xor3_1")
    assert (row.kit, row.output, row.inputs) == (("sg13g2_xor2_1",), "X", ("A", "B"))
    figure = Figures(row, 13.0, 70.98, (14.5152,), Delay(0.5, "B", "rise"),
                     Delay(0.25, "A", "fall"))
    assert datasheet.cells_of(figure)[3:] == ["sg13g2_xor2_1", "14.52", "4.89", "A, B to X",
                                              "0.5000 (B, rise)", "0.2500 (A, fall)"]


def test_cell_missing_from_liberty_fails():
    with pytest.raises(LibertyError, match="no cell ed_hv_mux2_1"):
        datasheet.build(NS, KIT_PS, SLEW, LOAD, ["ed_hv_inv_1", "ed_hv_mux2_1"])


def test_cell_missing_from_kit_fails(tmp_path):
    kit = edited(tmp_path, KIT_PS, "cell (sg13g2_fill_1)", "cell (sg13g2_fill_2)")
    with pytest.raises(LibertyError, match="no cell sg13g2_fill_1"):
        datasheet.build(NS, kit, SLEW, LOAD, ["ed_hv_fill"])


def test_cell_missing_from_cells_fails():
    with pytest.raises(DatasheetError, match="not in edris/cells.py"):
        datasheet.width_um("ed_hv_nokit_1")


def test_cell_without_row_fails():
    with pytest.raises(DatasheetError, match="no datasheet row for ed_hv_nokit_1"):
        datasheet.build(NS, KIT_PS, SLEW, LOAD, ["ed_hv_inv_1", "ed_hv_nokit_1"])


def test_area_off_the_drawn_size_fails(tmp_path):
    path = edited(tmp_path, NS, "area : 8.19;", "area : 8.74;")
    with pytest.raises(DatasheetError, match="is not its 1.5 um width times its height"):
        datasheet.build(path, KIT_PS, SLEW, LOAD, ["ed_hv_inv_1"])


def test_garbled_file_fails():
    with pytest.raises(LibertyError, match="datasheet_garbled.lib"):
        datasheet.build(GARBLED, KIT_PS, SLEW, LOAD, ["ed_hv_inv_1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="can't read"):
        datasheet.build(NS, tmp_path / "absent.lib", SLEW, LOAD, ["ed_hv_inv_1"])


@pytest.mark.parametrize("slew, load", [(0.0, LOAD), (SLEW, -0.001), (float("nan"), LOAD)])
def test_point_not_positive_fails(slew, load):
    with pytest.raises(DatasheetError, match="must both be positive"):
        datasheet.build(NS, KIT_PS, slew, load, ["ed_hv_inv_1"])


def test_main_prints_table_or_error(capsys):
    arguments = ["--liberty", str(NS), "--kit-liberty", str(KIT_PS), "--load", str(LOAD), "ed_hv_inv_1"]
    assert datasheet.main(arguments + ["--slew", str(SLEW)]) == 0
    assert "0.1767 (rise)" in capsys.readouterr().out

    assert datasheet.main(arguments + ["--slew", "1.3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "edris.datasheet:" in captured.err and "lies outside the table" in captured.err


# ---------------------------------------------------------------------------
# Width targets
# ---------------------------------------------------------------------------

def inverter_4(width: float) -> Figures:
    return Figures(datasheet.ROWS[1], width, width * 5.46, (10.8864,), None, None)


def test_target_met():
    assert datasheet.target_notes([inverter_4(4.0)]) == [
        "ed_hv_inv_4 is 4.00 um wide, within its 4.0 um target."]


def test_target_missed_without_reason_leaves_placeholder():
    notes = datasheet.target_notes([inverter_4(4.5)])
    assert notes == ["ed_hv_inv_4 is 4.50 um wide against its 4.0 um target. REASON MISSING: "
                     "why ed_hv_inv_4 misses its width target is not yet stated."]


def test_target_missed_with_reason(monkeypatch):
    monkeypatch.setitem(datasheet.REASONS, "ed_hv_inv_4", "The reason is given here.")
    assert datasheet.target_notes([inverter_4(4.5)]) == [
        "ed_hv_inv_4 is 4.50 um wide against its 4.0 um target. The reason is given here."]


def test_cell_without_target_has_no_note():
    figure = Figures(datasheet.ROWS[0], 1.5, 8.19, (5.4432,), None, None)
    assert datasheet.target_notes([figure]) == []


# ---------------------------------------------------------------------------
# Leakage states
# ---------------------------------------------------------------------------

def slow_copy(tmp_path: Path) -> Path:
    """The leakage case at a second corner, ten times the typical figures."""
    text = LEAKAGE.read_text().replace("typ_3p30V_25C", "slow_3p00V_125C")
    for value in ("4.0", "3.5", "3.0", "2.0", "1.5"):
        text = text.replace(f"value : {value};", f"value : {float(value) * 10:g};")
    path = tmp_path / "datasheet_leakage_slow.lib"
    path.write_text(text)
    return path


def test_leakage_states_in_input_order():
    found = datasheet.leakage_states(liberty.read(LEAKAGE), "ed_hv_xor3_1")
    assert found.corner == "typ_3p30V_25C"
    assert [state for state, _ in found.states] == [
        "!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]
    assert found.states[5] == ("A&!B&C", 4.0)


def test_leakage_table_of_two_corners(tmp_path):
    text = datasheet.build_leakage("ed_hv_xor3_1", [LEAKAGE, slow_copy(tmp_path)])
    rows = rows_of(text)
    assert rows["State (when)"] == ["State (when)", "typ_3p30V_25C (pW)", "slow_3p00V_125C (pW)"]
    assert rows["!A&B&C"] == ["!A&B&C", "3.50", "35.0"]
    assert rows["greatest"] == ["greatest", "4.00 (A&!B&C)", "40.0 (A&!B&C)"]
    assert len(rows) == 10 and ":widths: 28 36 36" in text


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_state_in_both_orders(order):
    states = (("!A", 1.0), ("A", 2.0))[::order]
    assert datasheet.worst_states(Leakage("typ_3p30V_25C", states)) == ("2.00", ["A"])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("other, named", [(3.9010, ["A", "B"]), (3.9000, ["A"])])
def test_greatest_names_every_state_within_one_percent(order, other, named):
    # 1 % below 3.94 is 3.9006; a state just above it ties, just below it does not
    states = (("A", 3.94), ("B", other), ("C", 1.0))[::order]
    found = datasheet.worst_states(Leakage("typ_3p30V_25C", states))
    assert found[0] == "3.94" and sorted(found[1]) == named


@pytest.mark.parametrize("value, text", [(442.021, "442"), (3.85948, "3.86"), (0.0033, "0.00330"),
                                         (0.0, "0")])
def test_power_text(value, text):
    assert datasheet.power_text(value) == text


@pytest.mark.parametrize("old, new, words", [
    ('when : "A&B&!C";\n      value : 3.0;', 'when : "A&B&C";\n      value : 3.0;',
     "its state is given twice"),
    ('when : "A&B&!C";', 'when : "A&B";', "holds in 2 input states, not one"),
    ('when : "A&B&!C";', 'when : "A&B&!D";', "D is not an input"),
    ('when : "A&B&!C";', 'when : "A&&B";', "unexpected '&'"),
    ('when : "A&B&!C";', "", "without a when condition"),
    ("value : 4.0;", "value : 4.0x;", "value '4.0x' is not a number"),
    ("value : 4.0;", "value : -4.0;", "value -4.0 is not a power"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pJ";', "leakage_power_unit"),
    ("default_operating_conditions : typ_3p30V_25C;", "", "no default_operating_conditions"),
])
def test_garbled_leakage_state_fails(tmp_path, old, new, words):
    with pytest.raises(LibertyError, match=re.escape(words)):
        datasheet.build_leakage("ed_hv_xor3_1", [edited(tmp_path, LEAKAGE, old, new)])


def test_missing_leakage_state_fails(tmp_path):
    path = edited(tmp_path, LEAKAGE,
                  '    leakage_power () {\n      when : "A&B&!C";\n      value : 3.0;\n    }\n', "")
    with pytest.raises(LibertyError, match="no leakage_power for A&B&!C$"):
        datasheet.build_leakage("ed_hv_xor3_1", [path])


def test_leakage_in_nanowatts_is_scaled(tmp_path):
    path = edited(tmp_path, LEAKAGE, 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";')
    found = datasheet.leakage_states(liberty.read(path), "ed_hv_xor3_1")
    assert found.states[5] == ("A&!B&C", 4000.0)


@pytest.mark.parametrize("paths, error, words", [
    (lambda tmp: [GARBLED], LibertyError, "datasheet_garbled.lib"),
    (lambda tmp: [tmp / "absent.lib"], LibertyError, "can't read"),
    (lambda tmp: [LEAKAGE, LEAKAGE], DatasheetError, "corner given twice"),
    (lambda tmp: [], DatasheetError, "no Liberty"),
])
def test_leakage_inputs_that_fail(tmp_path, paths, error, words):
    with pytest.raises(error, match=words):
        datasheet.build_leakage("ed_hv_xor3_1", paths(tmp_path))


def test_leakage_of_a_cell_without_inputs_fails():
    with pytest.raises(DatasheetError, match="ed_hv_tie has no input"):
        datasheet.input_states("ed_hv_tie")


def test_main_leakage_mode(capsys):
    assert datasheet.main(["--leakage", "ed_hv_xor3_1", "--liberty", str(LEAKAGE)]) == 0
    assert "4.00 (A&!B&C)" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        datasheet.main(["--leakage", "ed_hv_xor3_1", "--liberty", str(LEAKAGE), "--slew", "0.06"])
    with pytest.raises(SystemExit):
        datasheet.main(["--liberty", str(NS), "--liberty", str(NS), "--kit-liberty", str(KIT_PS),
                        "--slew", str(SLEW), "--load", str(LOAD)])
