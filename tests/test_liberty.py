# ---------------------------------------------------------------------------
# test_liberty.py -- Liberty reader on small and kit libraries
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from edris import liberty
from edris.liberty import LibertyError

CASES     = Path(__file__).resolve().parent / "cases"
TWO_CELLS = CASES / "liberty_two_cells.lib"
HDRSW     = CASES / "verilog_hdrsw.lib"
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def read_everything(text: str, file: str = "garbled.lib") -> liberty.Group:
    """Parse, then read every timing and power table."""
    library = liberty.parse(text, file)
    for cell in liberty.cells(library):
        for pin in liberty.pins(cell):
            for arc in pin.children("timing") + pin.children("internal_power"):
                for table in arc.groups:
                    liberty.table(table, library)
    return library


# ---------------------------------------------------------------------------
# Tree
# ---------------------------------------------------------------------------

def test_two_cells():
    library = liberty.read(TWO_CELLS)

    assert library.kind == "library"
    assert library.names == ["ed_hv_two_cells"]
    assert library.get("time_unit") == "1ns"
    assert library.get("comment") == "ed_hv; braces { } and ; inside a string"
    assert library.values_of("capacitive_load_unit").values == ["1", "pf"]
    assert [cell.name for cell in liberty.cells(library)] == ["ed_hv_inv_1", "ed_hv_nand2_1"]

    inverter = liberty.find_cell(library, "ed_hv_inv_1")
    assert inverter.get("area") == "8.19"
    assert [group.get("when") for group in inverter.children("leakage_power")] == ["A", "!A"]
    assert [pin.name for pin in liberty.pins(inverter)] == ["A", "Y"]
    assert list(liberty.find_pin(inverter, "A").simple) == [
        "direction", "capacitance", "rise_capacitance", "fall_capacitance"]

    output = liberty.find_pin(inverter, "Y")
    assert output.get("function") == "!A"
    arcs = liberty.timings(output)
    assert len(arcs) == 1
    assert [group.kind for group in arcs[0].groups] == [
        "cell_rise", "rise_transition", "cell_fall", "fall_transition"]

    rise = liberty.table(arcs[0].group("cell_rise"), library)
    assert rise.index_1 == [0.02, 0.2, 1.2]
    assert rise.index_2 == [0.001, 0.01, 0.06]
    assert rise.values[1] == [0.1229, 0.1940, 0.5890]

    from_template = liberty.table(arcs[0].group("rise_transition"), library)
    assert from_template.index_1 == [0.02, 0.2, 1.2]
    assert from_template.values[2] == [0.4533, 0.555, 1.120]
    assert liberty.table(arcs[0].group("fall_transition"), library).values[0][2] == 0.4022
    assert liberty.table_axes(arcs[0].group("cell_fall"), library) == [
        "input_net_transition", "total_output_net_capacitance"]

    nand = liberty.find_cell(library, "ed_hv_nand2_1")
    scalar = liberty.table(liberty.timings(liberty.find_pin(nand, "Y"))[0].group("cell_fall"), library)
    assert scalar == ([], [], [[0.102]])


def test_header_switch():
    """The header as the characteriser writes it: a comment and inout pins in the cell."""
    header = liberty.find_cell(liberty.read(HDRSW), "ed_hv_hdrsw_8")

    assert [(pin.name, pin.get("direction")) for pin in liberty.pins(header)] == [
        ("EN", "input"), ("VIN", "inout"), ("VVDD", "inout")]
    assert list(liberty.find_pin(header, "VIN").simple) == [
        "direction", "capacitance", "rise_capacitance", "fall_capacitance"]
    assert [group.get("when") for group in header.children("leakage_power")] == ["!EN", "EN"]
    assert header.get("cell_leakage_power") == "0.218112"


def test_unknown_cell():
    library = liberty.read(TWO_CELLS)
    with pytest.raises(LibertyError, match="no cell ed_hv_nand9_1"):
        liberty.find_cell(library, "ed_hv_nand9_1")


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="can't read"):
        liberty.read(tmp_path / "absent.lib")


# ---------------------------------------------------------------------------
# Garbled text
# ---------------------------------------------------------------------------

# case: (text, replacement, words of the message, line blamed or None for the changed line)
# An extra '}' shows only at the end of the file, and a lost row at its values line.
GARBLED = {
    "unclosed brace":    ("  }\n}\n", "  }\n", "is not closed", 5),
    "extra brace":       ("capacitance : 0.0063; }", "capacitance : 0.0063; } }", "closed twice", 95),
    "missing semicolon": ("area : 8.19;", "area : 8.19", "expected ';'", None),
    "missing bracket":   ('index_1 ("0.02, 0.2, 1.2");\n    index_2',
                          'index_1 ("0.02, 0.2, 1.2";\n    index_2', "expected ',' or ')'", None),
    "open string":       ('function : "!A";', 'function : "!A;', "string runs past", None),
    "short row":         ('"0.1229, 0.1940, 0.5890"', '"0.1229, 0.1940"', "row 2 of values has 2 entries", None),
    "missing row":       ('            "0.0473, 0.1184, 0.5134", \\\n', "", "2 rows of values", 39),
    "non-number":        ('"0.1229, 0.1940, 0.5890"', '"0.1229, 0.19x0, 0.5890"', "'0.19x0' is not a number", None),
    "empty entry":       ('"0.1229, 0.1940, 0.5890"', '"0.1229, , 0.5890"', "empty entry", None),
    "index falls":       ('index_1 ("0.02, 0.2, 1.2");\n          index_2',
                          'index_1 ("0.02, 1.2, 0.2");\n          index_2', "does not rise", None),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled(case):
    old, new, words, line = GARBLED[case]
    text = TWO_CELLS.read_text()
    assert old in text, f"{case}: the case file lost the text to change"
    changed = text.replace(old, new, 1)
    if line is None:
        line = text[:text.index(old)].count("\n") + 1

    with pytest.raises(LibertyError) as caught:
        read_everything(changed)

    assert caught.value.file == "garbled.lib"
    assert caught.value.line == line, str(caught.value)
    assert words in str(caught.value)
    assert str(caught.value).startswith(f"garbled.lib:{line}: ")


@pytest.mark.xfail(strict=True, reason="an extra '}' is found only at the end of the file, not on its own line")
def test_extra_brace_on_its_line():
    text = TWO_CELLS.read_text()
    changed = text.replace("capacitance : 0.0063; }", "capacitance : 0.0063; } }", 1)

    with pytest.raises(LibertyError) as caught:
        liberty.parse(changed, "garbled.lib")

    assert caught.value.line == text[:text.index("capacitance : 0.0063; }")].count("\n") + 1


def test_empty_text():
    with pytest.raises(LibertyError, match="no library group"):
        liberty.parse("/* nothing */\n", "empty.lib")


# ---------------------------------------------------------------------------
# Kit library
# ---------------------------------------------------------------------------

def test_kit_inverter():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_LIB
    assert path.is_file(), f"{path} is missing"

    library = liberty.read(path)
    inverter = liberty.find_cell(library, "sg13g2_inv_1")

    assert sorted(pin.name for pin in liberty.pins(inverter)) == ["A", "Y"]
    rise = liberty.table(liberty.timings(liberty.find_pin(inverter, "Y"))[0].group("cell_rise"), library)
    assert len(rise.values) == len(rise.index_1) == 7
    assert all(len(row) == len(rise.index_2) == 7 for row in rise.values)
    span = liberty.span(liberty.find_pin(inverter, "A"), "rise_capacitance_range")
    assert span[0] < span[1]


# ---------------------------------------------------------------------------
# Spans
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    ('rise_capacitance_range ("0.01, 0.012");', None),
    ("rise_capacitance_range (0.012, 0.012);", None),
    ("rise_capacitance_range (0.0121, 0.012);", "falls"),
    ("rise_capacitance_range (0.01, 0.012, 0.013);", "holds 3 numbers, not 2"),
    ("rise_capacitance_range (0.01, nan);", "'nan' is not a number"),
    ("fall_capacitance_range (0.01, 0.012);", "has no rise_capacitance_range"),
])
def test_span(text, words):
    library = liberty.parse(f"library (x) {{ cell (c) {{ pin (A) {{ {text} }} }} }}")
    pin = liberty.find_pin(liberty.find_cell(library, "c"), "A")
    if words is None:
        assert liberty.span(pin, "rise_capacitance_range")[1] == 0.012
    else:
        with pytest.raises(LibertyError, match=words):
            liberty.span(pin, "rise_capacitance_range")
