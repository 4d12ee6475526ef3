# ---------------------------------------------------------------------------
# test_compare.py -- rebuilt Liberty against the committed one
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from edris import liberty
from edris.charz import compare
from edris.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent

# One cell with a delay, a slew, an energy, a constraint, leakage and a pin
# capacitance with its range; every figure is a field to set.
TEXT = """\
library (part) {{
  time_unit : "1ns";
  lu_table_template (delay_2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1.5");
    index_2 ("{load}, 0.06");
  }}
  cell (ed_hv_x) {{
    area : 8.19;
    cell_leakage_power : {mean};
    leakage_power () {{
      when : "!A";
      value : {leak};
    }}
    pin (A) {{
      direction : input;
      capacitance : 0.002;
      rise_capacitance : {cap};
      rise_capacitance_range ({least}, {most});
      fall_capacitance : 0.002;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x2) {{
          values ("{setup}, 0.2", "0.3, 0.4");
        }}
      }}
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {{
          values ("{delay}, 0.5", "0.6, {long}");
        }}
        rise_transition (delay_2x2) {{
          values ("{slew}, 0.2", "0.3, 0.4");
        }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (delay_2x2) {{
          values ("{energy}, 0.2", "0.3, 0.4");
        }}
      }}
    }}
  }}
{extra}}}
"""

BASE = {"load": "0.001", "mean": "2", "leak": "2", "cap": "0.002", "least": "0.0018",
        "most": "0.002", "setup": "0.1",
        "delay": "0.05", "long": "2", "slew": "0.03", "energy": "-0.01", "extra": ""}


def library(**changes):
    return liberty.parse(TEXT.format(**{**BASE, **changes}), "test.lib")


def result(**changes):
    return compare.compare(library(), library(**changes))


def test_identical_files_pass_with_nothing_moved():
    found = result()
    assert found.passed and found.new == []
    assert all(entry.share == 0 for entry in found.worst.values())


# figure: (committed value, tolerance)
LIMITS = {
    "long":   (2.0, 0.02),          # 1 % of a long delay
    "delay":  (0.05, 0.0005),       # 0.5 ps floor of a short one
    "slew":   (0.03, 0.0005),
    "energy": (-0.01, 0.0001),      # 1 %, no floor, of an energy near zero
    "setup":  (0.1, 0.01),          # 10 % of a constraint
    "leak":   (2.0, 0.02),
    "cap":    (0.002, 0.00002),
    "least":  (0.0018, 0.000018),   # each end of a capacitance range
    "most":   (0.002, 0.00002),
}


@pytest.mark.parametrize("field", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_passes_and_just_past_fails(field, sign):
    value, tolerance = LIMITS[field]
    inside = result(**{field: repr(value + sign * 0.98 * tolerance)})
    past = result(**{field: repr(value + sign * 1.02 * tolerance)})
    assert inside.passed, inside.failures
    assert not past.passed
    assert len(past.failures) == 1


def test_small_constraint_takes_the_search_floor():
    inside = compare.compare(library(setup="0.01"), library(setup="0.0139"))
    past = compare.compare(library(setup="0.01"), library(setup="0.0141"))
    assert inside.passed and not past.passed


def test_worst_of_each_kind_names_its_entry():
    found = result(long="2.01", delay="0.0502")
    assert found.worst["delay"].share == pytest.approx(0.5)
    assert "cell_rise [1][1]" in found.worst["delay"].where


@pytest.mark.parametrize("committed, built", [("0.05", "0.0506"), ("0.0506", "0.05")])
def test_both_orders_fail(committed, built):
    found = compare.compare(library(delay=committed), library(delay=built))
    assert not found.passed


def test_changed_index_fails():
    found = result(load="0.002")
    assert any("indices differ" in failure for failure in found.failures)


def test_table_missing_from_either_file_fails():
    text = TEXT.format(**BASE)
    start = text.index("        rise_transition")
    end = text.index("}", text.index("values", start)) + 2
    dropped = liberty.parse(text[:start] + text[end:], "dropped.lib")
    assert not compare.compare(library(), dropped).passed
    assert not compare.compare(dropped, library()).passed


def test_range_missing_from_either_file_fails():
    text = TEXT.format(**BASE)
    dropped = liberty.parse(text.replace("rise_capacitance_range (0.0018, 0.002);", ""),
                            "dropped.lib")
    assert compare.compare(library(), dropped).failures == \
        ["ed_hv_x pin A/rise_capacitance_range: not in the rebuilt file"]
    assert not compare.compare(dropped, library()).passed


def test_new_cell_is_listed_and_a_missing_one_fails():
    extra = "  cell (ed_hv_tie) {\n    area : 8.19;\n    cell_leakage_power : 0.1;\n  }\n"
    grown = library(extra=extra)
    assert compare.compare(library(), grown).new == ["ed_hv_tie"]
    assert compare.compare(library(), grown).passed
    missing = compare.compare(grown, library())
    assert missing.failures == ["ed_hv_tie: not in the rebuilt file"]
    assert compare.compare(grown, library(), subset=True).passed


def run(*files):
    return subprocess.run([sys.executable, "-m", "edris.charz.compare", *map(str, files)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_exit_codes(tmp_path):
    committed, moved, garbled = (tmp_path / name for name in ("a.lib", "b.lib", "c.lib"))
    committed.write_text(TEXT.format(**BASE))
    moved.write_text(TEXT.format(**{**BASE, "long": "2.1"}))
    garbled.write_text(TEXT.format(**BASE).replace('"0.6, 2"', '"0.6, x"'))
    same = run(committed, committed)
    assert same.returncode == 0 and "delay         0.000" in same.stdout
    assert run(committed, moved).returncode == 1
    unread = run(committed, garbled)
    assert unread.returncode == 2 and "not a number" in unread.stderr
    assert run(committed, tmp_path / "absent.lib").returncode == 2
    assert run(committed).returncode == 2


def test_garbled_text_fails_to_read():
    with pytest.raises(LibertyError):
        liberty.parse(TEXT.format(**BASE).replace("values (", "values ((", 1), "bad.lib")
