# ---------------------------------------------------------------------------
# test_ctrl_timing.py -- edris_ctrl timing report against the Liberty tables
# ---------------------------------------------------------------------------
# The committed report's clock-to-Q delays and hold time are taken again by
# hand from the Liberty tables, at the slews and loads that the report
# gives, so that a wrong table, edge or corner shows.

import re
from bisect import bisect_right
from pathlib import Path

import pytest

from edris import liberty

ROOT    = Path(__file__).resolve().parent.parent
REPORT  = ROOT / "flow" / "edris_ctrl" / "timing.txt"
LIBRARY = ROOT / "views" / "liberty" / "ed_hv_{corner}.lib"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")

# a fraction and a floor in ns, each far below a factor of two
RELATIVE = 0.02
ABSOLUTE = 0.002

ROW = re.compile(r"^\s*(?:(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)"
                 r"\s+(?P<time>-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)")
HOLD = re.compile(r"^\s*(?P<value>-?\d+\.\d+)\s+-?\d+\.\d+\s+library hold time$")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def sections(text):
    """Worst-path sections of the short report, by title."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("Worst "):
            title = line[len("Worst "):]
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def path(text, check, corner):
    """Pin rows of one path, each a dict, and its library hold time if any."""
    lines = sections(text).get(f"{check} path of SCAN_CLK at {corner}")
    if not lines:
        raise ValueError(f"the report has no {check} path at {corner}")
    rows, hold = [], None
    for line in lines:
        match = ROW.match(line)
        if match:
            row = match.groupdict()
            rows.append({key: (value if key in ("edge", "pin") or value is None
                               else float(value)) for key, value in row.items()})
        match = HOLD.match(line)
        if match:
            hold = float(match.group("value"))
    if not rows:
        raise ValueError(f"no pin row could be read in the {check} path at {corner}")
    return rows, hold


def pin_row(rows, suffix, nth=0):
    found = [row for row in rows if row["pin"].endswith(suffix)]
    if len(found) <= nth:
        raise ValueError(f"no pin {suffix} in the path")
    return found[nth]


# ---------------------------------------------------------------------------
# Liberty by hand
# ---------------------------------------------------------------------------

def interpolate(table, first, second):
    """Bilinear value of a 2-D table inside its grid."""
    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"{value} lies outside the table's index {index}")
        k = min(bisect_right(index, value) - 1, len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(table.index_1, first)
    j, v = bracket(table.index_2, second)
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def arc_table(library, cell, pin, related, timing_type, kind):
    for timing in liberty.timings(liberty.find_pin(liberty.find_cell(library, cell), pin)):
        if timing.get("related_pin", "").strip('"') == related \
                and timing.get("timing_type") == timing_type:
            group = timing.group(kind)
            if group is None:
                break
            return group, liberty.table(group, library)
    raise ValueError(f"{cell} has no {kind} of {timing_type} from {related} to {pin}")


def by_axes(library, group, table, values):
    """The table's value at named axes, so that index order comes from the template."""
    axes = liberty.table_axes(group, library)
    return interpolate(table, values[axes[0]], values[axes[1]])


def close(value, expected):
    return abs(value - expected) <= max(ABSOLUTE, RELATIVE * abs(expected))


@pytest.fixture(scope="module")
def report():
    if not REPORT.is_file():
        pytest.fail(f"no committed timing report {REPORT}")
    return REPORT.read_text()


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_clock_to_q_of_the_setup_path(report, corner):
    library = liberty.read(str(LIBRARY).format(corner=corner))
    rows, _ = path(report, "setup", corner)
    clock = pin_row(rows, "/CLK")
    q = pin_row(rows, "/Q")
    kind = "cell_rise" if q["edge"] == "^" else "cell_fall"
    other = "cell_fall" if kind == "cell_rise" else "cell_rise"

    point = {"input_net_transition": clock["slew"], "total_output_net_capacitance": q["cap"]}
    group, table = arc_table(library, "ed_hv_dfrbp_1", "Q", "CLK", "rising_edge", kind)
    expected = by_axes(library, group, table, point)
    group, table = arc_table(library, "ed_hv_dfrbp_1", "Q", "CLK", "rising_edge", other)
    swapped = by_axes(library, group, table, point)

    assert close(q["delay"], expected), f"{kind}: report {q['delay']}, Liberty {expected:.4f}"
    assert not close(q["delay"], swapped), "the other edge's table gives the same delay"


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_path(report, corner):
    library = liberty.read(str(LIBRARY).format(corner=corner))
    rows, hold = path(report, "hold", corner)
    assert hold is not None, "the hold path gives no library hold time"
    launch = pin_row(rows, "/CLK", 0)
    q = pin_row(rows, "/Q")
    data = pin_row(rows, "/D")
    capture = pin_row(rows, "/CLK", 1)

    # clock to Q at the launching flop's clock slew and its load
    kind = "cell_rise" if q["edge"] == "^" else "cell_fall"
    group, table = arc_table(library, "ed_hv_dfrbp_1", "Q", "CLK", "rising_edge", kind)
    delay = by_axes(library, group, table, {"input_net_transition": launch["slew"],
                                             "total_output_net_capacitance": q["cap"]})
    assert close(q["delay"], delay), f"{kind}: report {q['delay']}, Liberty {delay:.4f}"

    # hold of D's edge at D's slew and the capturing clock's slew
    kind = "rise_constraint" if data["edge"] == "^" else "fall_constraint"
    other = "fall_constraint" if kind == "rise_constraint" else "rise_constraint"
    point = {"constrained_pin_transition": data["slew"], "related_pin_transition": capture["slew"]}
    group, table = arc_table(library, "ed_hv_dfrbp_1", "D", "CLK", "hold_rising", kind)
    expected = by_axes(library, group, table, point)
    assert close(hold, expected), f"{kind}: report {hold}, Liberty {expected:.4f}"

    # axes taken the wrong way round would give another value
    swapped = interpolate(table, point["related_pin_transition"],
                          point["constrained_pin_transition"])
    assert not close(hold, swapped), "the swapped axes give the same hold time"
    group, table = arc_table(library, "ed_hv_dfrbp_1", "D", "CLK", "hold_rising", other)
    assert not close(hold, by_axes(library, group, table, point)), \
        "the other edge's table gives the same hold time"

    # slack from the parts
    slack = (launch["time"] + delay) - (capture["time"] + expected)
    summary = re.search(rf"^{corner}\s+hold\s+(-?\d+\.\d+)", report, re.M)
    assert summary, f"no hold row for {corner} in the summary"
    assert abs(float(summary.group(1)) - slack) <= 2 * ABSOLUTE


# ---------------------------------------------------------------------------
# The helpers themselves
# ---------------------------------------------------------------------------

def test_interpolation_at_grid_points_and_between():
    table = liberty.Table([0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [5.0, 7.0]])
    assert interpolate(table, 0.0, 0.0) == 1.0
    assert interpolate(table, 1.0, 2.0) == 7.0
    assert interpolate(table, 0.5, 1.0) == pytest.approx(4.0)
    assert interpolate(table, 1.0, 0.0) != interpolate(table, 0.0, 1.0)


@pytest.mark.parametrize("first, second", [(-0.001, 1.0), (1.001, 1.0), (0.5, 2.001)])
def test_interpolation_off_the_grid_fails(first, second):
    table = liberty.Table([0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [5.0, 7.0]])
    with pytest.raises(ValueError, match="outside"):
        interpolate(table, first, second)


def test_close_bounds():
    assert close(1.0199, 1.0) and close(0.9801, 1.0)
    assert not close(1.0201, 1.0) and not close(0.9799, 1.0)
    assert close(0.0019, 0.0) and not close(0.0021, 0.0)


def test_report_without_the_path_fails():
    with pytest.raises(ValueError, match="no hold path"):
        path("Worst setup path of SCAN_CLK at typ_3p30V_25C\n", "hold", "typ_3p30V_25C")


def test_garbled_path_fails():
    text = "Worst hold path of SCAN_CLK at typ_3p30V_25C\n\n   0.44x   0.391 ^ pin\n"
    with pytest.raises(ValueError, match="no pin row"):
        path(text, "hold", "typ_3p30V_25C")
