# ---------------------------------------------------------------------------
# test_ctrl_rtl.py -- edris_ctrl bench on clean and planted-bug RTL
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
RTL    = ROOT / "rtl"
FAULTS = ROOT / "tests" / "faults"
MODELS = [ROOT / "views" / "verilog" / f"ed_hv_{cell}.v"
          for cell in ("hdrsw_8", "inv_4", "nand2_1", "nor2_1", "xor3_1")]

VERDICT = re.compile(r"^edris_ctrl_tb: (PASS|FAIL \((\d+) errors\))$")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def tool(name):
    """Path of a tool on PATH; a missing one fails the test."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the edris_ctrl bench cannot run without it")
    return path


def cell_models(models=MODELS):
    """The cell models that the RTL instantiates; a missing one fails the test."""
    for model in models:
        if not model.is_file():
            pytest.fail(f"no cell model {model}; the edris_ctrl bench cannot run without it")
    return models


def simulate(rtl_dir, models, build_dir):
    """Compile and run the bench; return its verdict, stdout and exit status."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    compiled = build_dir / "edris_ctrl_tb.vvp"

    built = subprocess.run([iverilog, "-g2012", "-o", str(compiled),
                            str(rtl_dir / "edris_ctrl_tb.v"), str(rtl_dir / "edris_ctrl.v"),
                            *map(str, models)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr

    run = subprocess.run([vvp, "-n", str(compiled)], cwd=build_dir,
                         capture_output=True, text=True, timeout=120)
    verdicts = [line for line in run.stdout.splitlines() if VERDICT.match(line)]
    assert len(verdicts) == 1, f"no single verdict line:\n{run.stdout}{run.stderr}"
    return verdicts[0], run.stdout, run.returncode


def planted_failure(patch_name, build_dir):
    """Run the bench on a patched copy of rtl/, which must fail; return its stdout."""
    patch = tool("patch")
    shutil.copytree(RTL, build_dir / "rtl")
    (build_dir / "views" / "verilog").mkdir(parents=True)
    models = [Path(shutil.copy(model, build_dir / "views" / "verilog")) for model in cell_models()]

    applied = subprocess.run([patch, "-p1", "-i", str(FAULTS / patch_name)], cwd=build_dir,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    verdict, stdout, status = simulate(build_dir / "rtl", models, build_dir)

    assert verdict.startswith("edris_ctrl_tb: FAIL"), stdout
    assert int(VERDICT.match(verdict).group(2)) > 0
    assert status != 0
    return stdout


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def test_clean_rtl_passes(tmp_path):
    verdict, stdout, status = simulate(RTL, cell_models(), tmp_path)

    assert verdict == "edris_ctrl_tb: PASS", stdout
    assert stdout.splitlines()[-1] == verdict
    assert status == 0, stdout


def test_swapped_enables_fail(tmp_path):
    stdout = planted_failure("ctrl_enable_swap.patch", tmp_path)

    assert "EN_RING_HV is on" in stdout and "EN_SHIFT_64 is on" in stdout


def test_flipped_parity_fails(tmp_path):
    stdout = planted_failure("ctrl_parity_flip.patch", tmp_path)
    errors = [line for line in stdout.splitlines() if line.startswith("error:")]

    assert errors and all("PARITY is" in line for line in errors), stdout
    assert any("after LOAD of" in line for line in errors), stdout


def test_missing_cell_model_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no cell model"):
        cell_models([*MODELS, tmp_path / "ed_hv_missing.v"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        tool("iverilog")
