# ---------------------------------------------------------------------------
# test_stage.py -- sign-off stage judges exit status and verdict
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
STAGE = ROOT / "scripts" / "signoff_stage.sh"

HALF_LOG = ["signoff: reading config", "drc: 0 faults", "lvs: running"]

CASES = {
    "killed_silent": ([],                          137, False),
    "half_log":      (HALF_LOG,                    0,   False),
    "open":          (HALF_LOG + ["SIGNOFF OPEN"], 0,   True),
    "pass":          (HALF_LOG + ["SIGNOFF PASS"], 0,   True),
    "fail":          (HALF_LOG + ["SIGNOFF FAIL"], 1,   False),
    "pass_exit_1":   (HALF_LOG + ["SIGNOFF PASS"], 1,   False),
    "open_summary":  (HALF_LOG + ["SIGNOFF OPEN ed_hv (not signed off): 9 passed; open: routed"], 0, True),
    "pass_summary":  (HALF_LOG + ["SIGNOFF PASS ed_hv"],  0, True),
    "partial":       (HALF_LOG + ["SIGNOFF PARTIAL ed_hv (not signed off): 4 passed"], 0, False),
    "fail_exit_0":   (HALF_LOG + ["SIGNOFF FAIL ed_hv (not signed off)"], 0, False),
    "error_exit_0":  (HALF_LOG + ["SIGNOFF ERROR ed_hv"], 0, False),
    "opened":        (HALF_LOG + ["SIGNOFF OPENED"],     0, False),
    "verdict_quoted": (HALF_LOG + ["note: SIGNOFF PASS"], 0, False),
    "verdict_early": (["SIGNOFF PASS"] + HALF_LOG,        0, False),
}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def stand_in(directory, lines, status):
    """Write a signoff command that prints lines and exits with status."""
    body = ["#!/usr/bin/env bash"]
    if lines:
        body += ["cat <<'LOG'", *lines, "LOG"]
    body += [f"exit {status}"]

    script = directory / "signoff"
    script.write_text("\n".join(body) + "\n")
    script.chmod(0o755)


def run_stage(tmp_path, config, lines, status):
    """Run the stage on config with the stand-in first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stand_in(bin_dir, lines, status)

    env = dict(os.environ,
               PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
               EDRIS_STAGE_DIR=str(tmp_path / "stage"))
    return subprocess.run(["bash", str(STAGE), str(config)],
                          cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=60)


def run_dummy(tmp_path, lines, status):
    config = tmp_path / "dummy.toml"
    config.write_text("")
    return run_stage(tmp_path, config, lines, status)


# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lines, status, passes", CASES.values(), ids=CASES.keys())
def test_verdict(tmp_path, lines, status, passes):
    result = run_dummy(tmp_path, lines, status)

    assert (result.returncode == 0) is passes, result.stdout + result.stderr
    assert "stage signoff dummy:" in result.stdout

    out = tmp_path / "stage" / "dummy.out"
    assert out.read_text().splitlines() == lines


# ---------------------------------------------------------------------------
# Messages
# ---------------------------------------------------------------------------

def test_names_both_conditions(tmp_path):
    result = run_dummy(tmp_path, [], 137)

    assert "exited with status 137" in result.stderr
    assert "empty output" in result.stderr


def test_names_missing_verdict(tmp_path):
    result = run_dummy(tmp_path, HALF_LOG, 0)

    assert "exited with status" not in result.stderr
    assert "last line is 'lvs: running'" in result.stderr


def test_names_bad_status(tmp_path):
    result = run_dummy(tmp_path, HALF_LOG + ["SIGNOFF PASS"], 1)

    assert "exited with status 1" in result.stderr
    assert "last line is" not in result.stderr


def test_missing_config_fails(tmp_path):
    result = run_stage(tmp_path, tmp_path / "none.toml", ["SIGNOFF PASS"], 0)

    assert result.returncode == 1
    assert "no configuration file" in result.stderr
