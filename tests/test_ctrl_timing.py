# ---------------------------------------------------------------------------
# test_ctrl_timing.py -- edris_ctrl timing report against the Liberty tables
# ---------------------------------------------------------------------------
# The committed report's clock-to-Q delays, hold time and clock buffer delay
# are taken again by hand from the Liberty tables, at the slews and loads
# that the report gives, so that a wrong table, edge or corner shows. The
# clock tree summary is added up again from the table of sinks, and the
# table is held to the clock pins of the worst paths.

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

TREE_HEADER  = re.compile(r"^corner\s+sinks\s+skew \(ns\)\s+slew \(ns\)\s+worst slew at$")
TREE_ROW     = re.compile(r"^(?P<corner>\S+)\s+(?P<sinks>\d+)\s+(?P<skew>-?\d+\.\d{3})"
                          r"\s+(?P<slew>\d+\.\d{3})\s+(?P<sink>\S+)$")
SINK_HEADER  = re.compile(r"^corner\s+sink\s+latency \(ns\)\s+rise \(ns\)\s+fall \(ns\)$")
SINK_ROW     = re.compile(r"^(?P<corner>\S+)\s+(?P<sink>\S+)\s+(?P<latency>-?\d+\.\d{3})"
                          r"\s+(?P<rise>\d+\.\d{3})\s+(?P<fall>\d+\.\d{3})$")
RULE_HEADER  = re.compile(r"^rule\s+slack\s+unit$")
RULE_ROW     = re.compile(r"^(?P<rule>max slew|max capacitance)\s+(?P<slack>-?\d+\.\d{4})\s+(?P<unit>ns|pF)$")

# three figures each rounded to 1 ps: the skew and the two latencies
ROUNDING = 0.0015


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


def table_rows(text, header, row, what):
    """The rows under a table's header line, up to the first blank line.

    A missing header, a row that can't be read and an empty table fail.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise ValueError(f"the report has {len(starts)} {what} tables, not one")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        match = row.match(line)
        if match is None:
            raise ValueError(f"a {what} row can't be read: '{line}'")
        rows.append(match.groupdict())
    if not rows:
        raise ValueError(f"the {what} table is empty")
    return rows


def clock_tree(text):
    """corner -> summary row, and corner -> {sink: (latency, rise, fall)}."""
    summary = {}
    for row in table_rows(text, TREE_HEADER, TREE_ROW, "clock tree"):
        if row["corner"] in summary:
            raise ValueError(f"{row['corner']} is twice in the clock tree summary")
        summary[row["corner"]] = {"sinks": int(row["sinks"]), "skew": float(row["skew"]),
                                  "slew": float(row["slew"]), "sink": row["sink"]}
    sinks = {}
    for row in table_rows(text, SINK_HEADER, SINK_ROW, "clock sink"):
        corner = sinks.setdefault(row["corner"], {})
        if row["sink"] in corner:
            raise ValueError(f"{row['sink']} is twice at {row['corner']}")
        corner[row["sink"]] = tuple(float(row[key]) for key in ("latency", "rise", "fall"))
    return summary, sinks


def spread(sinks):
    latencies = [latency for latency, _, _ in sinks.values()]
    return max(latencies) - min(latencies)


def worst_slew(sinks):
    """The greatest slew of either edge and its sink; the first sink in name
    order on a tie, as flow/sta.tcl picks it."""
    worst = None
    for sink in sorted(sinks):
        slew = max(sinks[sink][1:])
        if worst is None or slew > worst[0]:
            worst = (slew, sink)
    if worst is None:
        raise ValueError("no clock sink")
    return worst


def agrees(value, expected):
    return abs(value - expected) <= ROUNDING + 1e-9


def rule_slacks(text):
    slacks = {}
    for row in table_rows(text, RULE_HEADER, RULE_ROW, "design rule"):
        if row["rule"] in slacks:
            raise ValueError(f"{row['rule']} is twice in the design rules")
        slacks[row["rule"]] = float(row["slack"])
    if set(slacks) != {"max slew", "max capacitance"}:
        raise ValueError(f"the design rules give {sorted(slacks)}")
    return slacks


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
    """timing_type None is a combinational arc, which Liberty may leave unnamed."""
    for timing in liberty.timings(liberty.find_pin(liberty.find_cell(library, cell), pin)):
        if timing.get("related_pin", "").strip('"') == related \
                and timing.get("timing_type", "combinational") == (timing_type or "combinational"):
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


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_tree_summary_adds_up(report, corner):
    summary, sinks = clock_tree(report)
    assert set(summary) == set(sinks) == set(CORNERS)
    row = summary[corner]

    assert row["sinks"] == len(sinks[corner])
    assert agrees(row["skew"], spread(sinks[corner])), \
        f"skew {row['skew']}, sinks spread {spread(sinks[corner]):.3f}"
    assert (row["slew"], row["sink"]) == worst_slew(sinks[corner])

    # every corner has the same sinks
    assert set(sinks[corner]) == set(sinks[CORNERS[0]])


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_sinks_match_the_hold_path(report, corner):
    """The hold path's capturing clock pin, as report_checks prints it, is a
    second source for that sink's latency and rising slew."""
    _, sinks = clock_tree(report)
    rows, _ = path(report, "hold", corner)
    capture = pin_row(rows, "/CLK", 1)
    latency, rise, _ = sinks[corner][capture["pin"]]

    assert capture["edge"] == "^"
    assert abs(capture["time"] - latency) <= 0.001
    assert abs(capture["slew"] - rise) <= 0.001


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_buffer_delay(report, corner):
    """The first clock buffer of the hold path against the ed_hv_buf_2 table."""
    library = liberty.read(str(LIBRARY).format(corner=corner))
    rows, _ = path(report, "hold", corner)
    buffers = [i for i, row in enumerate(rows) if row["pin"].endswith("/X") and i > 0]
    assert buffers, "the hold path's clock passes no ed_hv_buf_2"
    before, output = rows[buffers[0] - 1], rows[buffers[0]]
    assert before["pin"].endswith("/A") and before["pin"][:-2] == output["pin"][:-2]

    kind = "cell_rise" if output["edge"] == "^" else "cell_fall"
    point = {"input_net_transition": before["slew"], "total_output_net_capacitance": output["cap"]}
    group, table = arc_table(library, "ed_hv_buf_2", "X", "A", None, kind)
    expected = by_axes(library, group, table, point)
    other = "cell_fall" if kind == "cell_rise" else "cell_rise"
    group, table = arc_table(library, "ed_hv_buf_2", "X", "A", None, other)

    assert close(output["delay"], expected), f"{kind}: report {output['delay']}, Liberty {expected:.4f}"
    assert not close(output["delay"], by_axes(library, group, table, point)), \
        "the other edge's table gives the same delay"


def test_design_rules_met(report):
    """SCAN_CLK and RESET_B drive the clock tree and a port buffer, so no pin
    is loaded past its limit or slewed past its limit."""
    slacks = rule_slacks(report)
    assert slacks["max capacitance"] >= 0, "a pin is loaded past its max_capacitance"
    assert slacks["max slew"] >= 0, "a pin is slewed past its max_transition"
    assert "(VIOLATED)" not in report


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


TREE = """\
corner           sinks  skew (ns)  slew (ns)  worst slew at
typ_3p30V_25C        2      0.020      0.150  b/CLK

corner           sink       latency (ns)  rise (ns)  fall (ns)
typ_3p30V_25C    a/CLK             0.300      0.100      0.090
typ_3p30V_25C    b/CLK             0.320      0.150      0.120
"""


def test_clock_tree_reads():
    summary, sinks = clock_tree(TREE)
    assert summary == {"typ_3p30V_25C": {"sinks": 2, "skew": 0.020, "slew": 0.150, "sink": "b/CLK"}}
    assert sinks["typ_3p30V_25C"]["b/CLK"] == (0.320, 0.150, 0.120)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("0.150  b/CLK", "0.15O  b/CLK"), "clock tree row can't be read"),
    (lambda text: text.replace("0.320      0.150", "0.320      -"), "clock sink row can't be read"),
    (lambda text: text.replace("corner           sink ", "corner           pin "), "0 clock sink tables"),
    (lambda text: text.split("\n\n")[0] + "\n", "0 clock sink tables"),
    (lambda text: text.replace("typ_3p30V_25C        2      0.020      0.150  b/CLK\n", ""),
     "clock tree table is empty"),
])
def test_garbled_clock_tree_fails(garble, message):
    with pytest.raises(ValueError, match=message):
        clock_tree(garble(TREE))


def test_repeated_sink_fails():
    text = TREE.replace("typ_3p30V_25C    b/CLK ", "typ_3p30V_25C    a/CLK ")
    with pytest.raises(ValueError, match="a/CLK is twice"):
        clock_tree(text)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_slew_in_both_orders(order):
    values = {"a": (0.3, 0.100, 0.090), "b": (0.3, 0.080, 0.150)}
    sinks = {name: values[name] for name in order}
    assert worst_slew(sinks) == (0.150, "b")
    assert spread({name: (latency, 0, 0) for name, latency in zip(order, (0.2, 0.5))}) == pytest.approx(0.3)


def test_worst_slew_tie_takes_the_first_name():
    assert worst_slew({"b": (0.3, 0.1, 0.1), "a": (0.3, 0.1, 0.1)}) == (0.1, "a")


def test_worst_slew_of_nothing_fails():
    with pytest.raises(ValueError, match="no clock sink"):
        worst_slew({})


def test_agreement_bound():
    assert agrees(0.3014, 0.300) and agrees(0.2986, 0.300)
    assert not agrees(0.3016, 0.300) and not agrees(0.2984, 0.300)


RULES = """\
rule                  slack  unit
max slew             0.7553  ns
max capacitance     -0.0001  pF
"""


def test_rule_slacks_read():
    assert rule_slacks(RULES) == {"max slew": 0.7553, "max capacitance": -0.0001}


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("-0.0001", "-0.000l"), "design rule row can't be read"),
    (lambda text: text.replace("max slew             0.7553  ns\n", ""), r"give \['max capacitance'\]"),
    (lambda text: text + "max slew             0.7553  ns\n", "max slew is twice"),
    (lambda text: text.replace("rule ", "check "), "0 design rule tables"),
])
def test_garbled_rules_fail(garble, message):
    with pytest.raises(ValueError, match=message):
        rule_slacks(garble(RULES))
