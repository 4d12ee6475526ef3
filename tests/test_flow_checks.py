# ---------------------------------------------------------------------------
# test_flow_checks.py -- row-fill and timing checks on small cases
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edris import liberty

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "flow"
ROWS    = ROOT / "flow" / "check_rows.tcl"
STA     = ROOT / "flow" / "sta.tcl"
LIBRARY = ROOT / "views" / "liberty" / "ed_hv_{corner}.lib"

CELL_LEFS = [ROOT / "views" / "lef" / f"ed_hv_{name}.lef" for name in ("site", "inv_1", "fill", "tap")]

CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
SUMMARY = re.compile(r"^(\S+)\s+(setup|hold)\s+(-?\d+\.\d{3})\s+(\S+)$")
TREE    = re.compile(r"^(\S+)\s+(\d+)\s+(-?\d+\.\d{3})\s+(\d+\.\d{3})\s+(\S+)$")
SINK    = re.compile(r"^(\S+)\s+(\S+/CLK)\s+(-?\d+\.\d{3})\s+(\d+\.\d{3})\s+(\d+\.\d{3})$")
RULES   = re.compile(r"^max (slew|capacitance)\s+(-?\d+\.\d{4})\s+(ns|pF)$")

# ports of edris_ctrl, so that constraint.sdc finds every one of them
PORTS = {
    "EN_RING_HV":   "output",
    "EN_SHIFT_64":  "output",
    "LOAD":         "input",
    "PARITY":       "output",
    "RESET_B":      "input",
    "SCAN_CLK":     "input",
    "SCAN_IN":      "input",
    "SCAN_OUT":     "output",
    "VIN_RING_LV":  "inout",
    "VIN_XOR3_HV":  "inout",
    "VIN_XOR3_LV":  "inout",
    "VVDD_RING_LV": "inout",
    "VVDD_XOR3_HV": "inout",
    "VVDD_XOR3_LV": "inout",
}

SPEF_DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
OUTPUTS         = {"ed_hv_inv_1": {"Y"}, "ed_hv_mux2_1": {"X"}, "ed_hv_dfrbp_1": {"Q", "Q_N"}}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def tool(name):
    """Path of a tool on PATH; a missing one fails the test."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the flow checks cannot run without it")
    return path


def tech_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; the ihp-sg13g2 technology LEF is needed")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        pytest.fail(f"no technology LEF at {path}")
    return path


def build_db(tmp_path, case):
    """Read the LEFs and a case DEF with openroad; return the written database."""
    odb    = tmp_path / f"{case}.odb"
    script = tmp_path / "build_db.tcl"
    lines  = [f"read_lef {{{lef}}}" for lef in (tech_lef(), *CELL_LEFS)]
    lines += [f"read_def {{{CASES / case}.def}}", f"write_db {{{odb}}}"]
    script.write_text("\n".join(lines) + "\n")

    built = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert built.returncode == 0 and odb.is_file(), built.stdout + built.stderr
    return odb


def check_rows(odb):
    """Run check_rows.tcl on odb, or with EDRIS_ODB unset when odb is None."""
    env = {key: value for key, value in os.environ.items() if key != "EDRIS_ODB"}
    if odb is not None:
        env["EDRIS_ODB"] = str(odb)
    return subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(ROWS)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def verdict(run, prefix):
    lines = [line for line in run.stdout.splitlines() if line.startswith(prefix)]
    assert lines, f"no '{prefix}' line:\n{run.stdout}{run.stderr}"
    return lines


def timing(results, report=None):
    """Run sta.tcl on a results folder from the repository root."""
    env = {key: value for key, value in os.environ.items() if key != "EDRIS_TIMING_REPORT"}
    env["EDRIS_RESULTS"] = str(results)
    if report is not None:
        env["EDRIS_TIMING_REPORT"] = str(report)
    return subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def summary(run):
    """(corner, check) -> (slack, endpoint) from the summary table."""
    rows = {}
    for line in run.stdout.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) in CORNERS:
            rows[match.group(1), match.group(2)] = (float(match.group(3)), match.group(4))
    return rows


def clock_tree(run):
    """corner -> (sinks, skew, slew, worst sink), and (corner, sink) -> (latency, rise, fall)."""
    tree, sinks = {}, {}
    for line in run.stdout.splitlines():
        match = TREE.match(line)
        if match and match.group(1) in CORNERS:
            tree[match.group(1)] = (int(match.group(2)), float(match.group(3)),
                                    float(match.group(4)), match.group(5))
        match = SINK.match(line)
        if match and match.group(1) in CORNERS:
            sinks[match.group(1), match.group(2)] = tuple(float(match.group(i)) for i in (3, 4, 5))
    return tree, sinks


def rule_slacks(run):
    """Worst slack of each design rule, from the summary."""
    slacks = {}
    for match in map(RULES.match, run.stdout.splitlines()):
        if match:
            assert match.group(1) not in slacks, f"max {match.group(1)} twice:\n{run.stdout}"
            slacks[match.group(1)] = float(match.group(2))
    assert set(slacks) == {"slew", "capacitance"}, f"no design-rule summary:\n{run.stdout}"
    return slacks


def write_block(folder, cells, caps=None):
    """Write an edris_ctrl netlist of cells and a SPEF of its nets.

    cells maps an instance to (cell, {pin: net}); caps gives a net a load in pF
    other than 1 fF. A net of one pin gets no SPEF net, as OpenROAD writes it.
    """
    caps = caps or {}
    folder.mkdir()

    # node, whether it drives the net, its *CONN line
    nets = {port: [(port, direction == "input", f"*P {port} {SPEF_DIRECTIONS[direction]}")]
            for port, direction in PORTS.items()}
    for instance, (cell, pins) in cells.items():
        for pin, net in pins.items():
            drives = pin in OUTPUTS[cell]
            nets.setdefault(net, []).append(
                (f"{instance}:{pin}", drives, f"*I {instance}:{pin} {'O' if drives else 'I'}"))

    verilog  = [f"module edris_ctrl ({', '.join(PORTS)});"]
    verilog += [f" {direction} {port};" for port, direction in PORTS.items()]
    verilog += [f" wire {net};" for net in nets if net not in PORTS]
    for instance, (cell, pins) in cells.items():
        verilog.append(f" {cell} {instance} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    verilog.append("endmodule")
    (folder / "6_final.v").write_text("\n".join(verilog) + "\n")

    spef = ['*SPEF "ieee 1481-1999"', '*DESIGN "edris_ctrl"', '*DATE ""', '*VENDOR ""',
            '*PROGRAM ""', '*VERSION ""', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
            '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER []',
            '*T_UNIT 1 NS', '*C_UNIT 1 PF', '*R_UNIT 1 OHM', '*L_UNIT 1 HENRY', '']
    for net, nodes in nets.items():
        if len(nodes) < 2:
            continue
        total  = caps.get(net, 0.001)
        driver = next(node for node, drives, _ in nodes if drives)
        loads  = [node for node, drives, _ in nodes if not drives]
        spef  += [f"*D_NET {net} {total}", "*CONN", *(conn for _, _, conn in nodes), "*CAP"]
        spef  += [f"{i} {node} {total / len(nodes)}" for i, (node, _, _) in enumerate(nodes, 1)]
        spef  += ["*RES", *(f"{i} {driver} {load} 10" for i, load in enumerate(loads, 1))]
        spef  += ["*END", ""]
    (folder / "6_final.spef").write_text("\n".join(spef))
    return folder


def one_flop(folder, reset_load=0.001):
    """A toggling flip-flop on SCAN_CLK, reset by RESET_B, driving SCAN_OUT."""
    return write_block(folder, {
        "flop": ("ed_hv_dfrbp_1", {"CLK": "SCAN_CLK", "D": "toggle", "RESET_B": "RESET_B",
                                   "Q": "SCAN_OUT", "Q_N": "toggle"}),
    }, caps={"RESET_B": reset_load})


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["openroad", "sta"])
def test_missing_tool_fails(tmp_path, monkeypatch, name):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(pytest.fail.Exception, match=f"{name} is not on PATH"):
        tool(name)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def test_packed_rows_pass(tmp_path):
    run = check_rows(build_db(tmp_path, "packed"))

    assert run.returncode == 0, run.stdout + run.stderr
    assert verdict(run, "rows:") == ["rows: 2 rows filled, check_placement clean"]


# one site of 500 dbu empty, the smallest gap a row can have
GAPS = {
    "gap_middle": ("ROW_1", 4500, 5000),
    "gap_right":  ("ROW_0", 5500, 6000),
    "gap_left":   ("ROW_1", 1000, 1500),
}

@pytest.mark.parametrize("case, row, start, end", [(case, *gap) for case, gap in GAPS.items()], ids=GAPS.keys())
def test_one_site_gap_fails(tmp_path, case, row, start, end):
    run = check_rows(build_db(tmp_path, case))

    assert run.returncode == 1, run.stdout + run.stderr
    assert verdict(run, "rows:") == [f"rows: gap in {row} from {start} to {end} dbu",
                                     "rows: failed: 1 gap(s)"]


def test_overlap_fails(tmp_path):
    run = check_rows(build_db(tmp_path, "overlap"))

    assert run.returncode == 1, run.stdout + run.stderr
    assert verdict(run, "rows:") == ["rows: failed: check_placement: DPL-0033"]
    assert "inv_1 (ed_hv_inv_1) overlaps inv_0 (ed_hv_inv_1)" in run.stdout + run.stderr


def test_no_rows_fails(tmp_path):
    odb = build_db(tmp_path, "no_rows")
    run = check_rows(odb)

    assert run.returncode == 1, run.stdout + run.stderr
    assert verdict(run, "rows:") == [f"rows: failed: {odb} has no row"]


DATABASES = {
    "unset":   (None,           "EDRIS_ODB is not set"),
    "missing": ("none.odb",     "missing"),
    "garbled": ("garbled.odb",  "can't read"),
}

@pytest.mark.parametrize("name, message", DATABASES.values(), ids=DATABASES.keys())
def test_bad_database_fails(tmp_path, name, message):
    (tmp_path / "garbled.odb").write_text("edris rows\n")
    run = check_rows(None if name is None else tmp_path / name)

    assert run.returncode == 1, run.stdout + run.stderr
    lines = verdict(run, "rows:")
    assert len(lines) == 1 and lines[0].startswith(f"rows: failed: {message}")


# ---------------------------------------------------------------------------
# Timing inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["6_final.spef", "6_final.v"])
def test_missing_result_fails(tmp_path, missing):
    results = one_flop(tmp_path / "results")
    (results / missing).unlink()
    run = timing(results)

    assert run.returncode != 0
    assert verdict(run, "timing:") == [f"timing: failed: missing {results / missing}"]


def cut_in_net(text):
    """The SPEF cut off inside the name of a net halfway through."""
    return text[: text.index("*D_NET", len(text) // 2) + len("*D_NET *")]


def cut_between_nets(text):
    """The SPEF cut off after a whole net halfway through."""
    return text[: text.index("*END\n", len(text) // 2) + len("*END\n")]


CUTS = {
    "in_net":       (cut_in_net,       "syntax error"),
    "between_nets": (cut_between_nets, "not in"),
}

@pytest.mark.parametrize("cut, message", CUTS.values(), ids=CUTS.keys())
def test_truncated_spef_fails(tmp_path, cut, message):
    results = one_flop(tmp_path / "results")
    spef    = results / "6_final.spef"
    spef.write_text(cut(spef.read_text()))
    run = timing(results)

    assert run.returncode != 0
    assert "timing: read" not in run.stdout
    assert message in run.stdout + run.stderr
    assert str(spef) in run.stdout + run.stderr


# ---------------------------------------------------------------------------
# Timing of small blocks
# ---------------------------------------------------------------------------

def test_inverter_alone_fails(tmp_path):
    results = write_block(tmp_path / "results", {
        "through": ("ed_hv_inv_1", {"A": "SCAN_IN", "Y": "SCAN_OUT"}),
    })
    run = timing(results)

    assert run.returncode != 0
    assert verdict(run, "timing:") == [f"timing: failed: no register in {results / '6_final.v'}"]


def test_unclocked_register_fails(tmp_path):
    results = write_block(tmp_path / "results", {
        "flop": ("ed_hv_dfrbp_1", {"CLK": "LOAD", "D": "SCAN_IN", "RESET_B": "RESET_B",
                                   "Q": "SCAN_OUT", "Q_N": "spare"}),
    })
    run = timing(results)

    assert run.returncode != 0
    assert verdict(run, "timing:") == ["timing: failed: no setup path at typ_3p30V_25C"]


# A heavy RESET_B net slows the recovery check of the asynchronous group below
# the SCAN_CLK paths, so the worst setup path moves from one group to the other.
RESET_LOADS = {
    "clock_group_worst": (0.001, "SCAN_OUT"),
    "reset_group_worst": (0.5,   "flop/RESET_B"),
}

@pytest.mark.parametrize("load, endpoint", RESET_LOADS.values(), ids=RESET_LOADS.keys())
def test_worst_setup_of_both_groups(tmp_path, load, endpoint):
    run = timing(one_flop(tmp_path / "results", load))

    assert run.returncode == 0, run.stdout + run.stderr
    rows = summary(run)
    assert len(rows) == 4
    for corner in CORNERS:
        assert rows[corner, "setup"][1] == endpoint

    # each corner reads its own library
    assert rows["typ_3p30V_25C", "setup"][0] != rows["slow_3p00V_125C", "setup"][0]
    assert rows["typ_3p30V_25C", "hold"][0]  != rows["slow_3p00V_125C", "hold"][0]


# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

def two_flops(folder, late):
    """Two flip-flops on SCAN_CLK, the one named late behind two inverters
    whose second drives a heavy net, so that it has the later latency and
    the slower slew."""
    early = "flop_b" if late == "flop_a" else "flop_a"
    return write_block(folder, {
        early:     ("ed_hv_dfrbp_1", {"CLK": "SCAN_CLK", "D": "SCAN_IN", "RESET_B": "RESET_B",
                                      "Q": "SCAN_OUT", "Q_N": "early_n"}),
        "delay_1": ("ed_hv_inv_1",   {"A": "SCAN_CLK", "Y": "clock_n"}),
        "delay_2": ("ed_hv_inv_1",   {"A": "clock_n", "Y": "clock_late"}),
        late:      ("ed_hv_dfrbp_1", {"CLK": "clock_late", "D": "SCAN_OUT", "RESET_B": "RESET_B",
                                      "Q": "EN_RING_HV", "Q_N": "late_n"}),
    }, caps={"clock_late": 0.04})


# the late sink sorted first and last, so that neither order picks it
@pytest.mark.parametrize("late", ["flop_a", "flop_b"])
def test_skew_and_worst_slew_of_two_sinks(tmp_path, late):
    run = timing(two_flops(tmp_path / "results", late))

    assert run.returncode == 0, run.stdout + run.stderr
    tree, sinks = clock_tree(run)
    early = "flop_b" if late == "flop_a" else "flop_a"
    for corner in CORNERS:
        count, skew, slew, worst = tree[corner]
        late_row, early_row = sinks[corner, f"{late}/CLK"], sinks[corner, f"{early}/CLK"]

        assert count == 2
        assert late_row[0] > early_row[0] > 0
        assert skew == pytest.approx(late_row[0] - early_row[0], abs=0.0015)
        assert worst == f"{late}/CLK"
        assert slew == max(late_row[1:]) > max(early_row[1:])


def test_falling_edge_sink_latency(tmp_path):
    """A sink behind one inverter takes the falling edge, half a period later;
    its latency counts from that edge, so it stays near the inverter's delay."""
    results = write_block(tmp_path / "results", {
        "rising":  ("ed_hv_dfrbp_1", {"CLK": "SCAN_CLK", "D": "SCAN_IN", "RESET_B": "RESET_B",
                                      "Q": "SCAN_OUT", "Q_N": "rising_n"}),
        "invert":  ("ed_hv_inv_1",   {"A": "SCAN_CLK", "Y": "clock_n"}),
        "falling": ("ed_hv_dfrbp_1", {"CLK": "clock_n", "D": "SCAN_OUT", "RESET_B": "RESET_B",
                                      "Q": "EN_RING_HV", "Q_N": "falling_n"}),
    })
    run = timing(results)

    assert run.returncode == 0, run.stdout + run.stderr
    tree, sinks = clock_tree(run)
    for corner in CORNERS:
        falling, rising = sinks[corner, "falling/CLK"][0], sinks[corner, "rising/CLK"][0]
        assert 0 < falling - rising < 1.0
        assert tree[corner][1] == pytest.approx(falling - rising, abs=0.0015)


def test_sink_of_both_clock_edges_fails(tmp_path):
    """A clock pin that SCAN_CLK reaches rising through one mux input and
    inverted through the other has no single latency."""
    results = write_block(tmp_path / "results", {
        "invert": ("ed_hv_inv_1",   {"A": "SCAN_CLK", "Y": "clock_n"}),
        "choose": ("ed_hv_mux2_1",  {"A0": "SCAN_CLK", "A1": "clock_n", "S": "LOAD", "X": "clock_any"}),
        "flop":   ("ed_hv_dfrbp_1", {"CLK": "clock_any", "D": "SCAN_IN", "RESET_B": "RESET_B",
                                     "Q": "SCAN_OUT", "Q_N": "flop_n"}),
    })
    run = timing(results)

    assert run.returncode != 0
    assert verdict(run, "timing:") == ["timing: failed: flop/CLK has 2 rising clock arrivals at typ_3p30V_25C"]


# ---------------------------------------------------------------------------
# Design rules
# ---------------------------------------------------------------------------

def reset_pin_caps():
    caps = []
    for corner in CORNERS:
        pin = liberty.find_pin(liberty.find_cell(liberty.read(str(LIBRARY).format(corner=corner)),
                                                 "ed_hv_dfrbp_1"), "RESET_B")
        caps += [float(pin.get(kind)) for kind in ("capacitance", "rise_capacitance", "fall_capacitance")]
    return caps


def driver_limit():
    limits = set()
    for corner in CORNERS:
        pin = liberty.find_pin(liberty.find_cell(liberty.read(str(LIBRARY).format(corner=corner)),
                                                 "ed_hv_inv_1"), "Y")
        limits.add(float(pin.get("max_capacitance")))
    assert len(limits) == 1, f"ed_hv_inv_1 has max_capacitance {limits} at the corners"
    return limits.pop()


# RESET_B's net half a femtofarad within and past the modelled driver's limit,
# with the flip-flop's pin capacitance taken at its largest and least
@pytest.mark.parametrize("side", ["within", "past"])
def test_port_load_at_the_limit(tmp_path, side):
    limit, caps = driver_limit(), reset_pin_caps()
    wire = limit - max(caps) - 0.0005 if side == "within" else limit - min(caps) + 0.0005
    run = timing(one_flop(tmp_path / "results", wire))

    assert run.returncode == 0, run.stdout + run.stderr
    slack = rule_slacks(run)["capacitance"]
    rules = run.stdout.split("=== design rules")[1]
    if side == "within":
        assert 0 < slack <= 0.0006
        assert not re.search(r"^RESET_B .*\(VIOLATED\)$", rules, re.M)
    else:
        assert -0.0007 <= slack < 0
        assert re.search(r"^RESET_B .*\(VIOLATED\)$", rules, re.M)
