# ---------------------------------------------------------------------------
# test_tools.py -- tool check names what is missing
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CHECK = ROOT / "scripts" / "check_tools.sh"
TOOLS = ["ngspice", "magic", "netgen", "yosys", "openroad", "sta", "klayout", "iverilog", "vvp",
         "patch", "signoff"]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def tool_dir(tmp_path, absent):
    """Link every tool but absent into a new folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in TOOLS:
        if tool == absent:
            continue
        found = shutil.which(tool)
        assert found, f"tool '{tool}' is not on PATH"
        (bin_dir / tool).symlink_to(found)
    return bin_dir


def run_check(env):
    bash = shutil.which("bash")
    assert bash, "bash is not on PATH"
    return subprocess.run([bash, str(CHECK)], env=env, capture_output=True,
                          text=True, timeout=60)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_all_present():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE is not set"

    result = run_check(dict(os.environ))

    assert result.returncode == 0, result.stderr
    for tool in TOOLS:
        assert tool in result.stdout
    assert os.environ["PYTHON_EXE"] in result.stdout


def test_missing_tool_named(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    bin_dir = tool_dir(tmp_path, "netgen")
    result  = run_check(dict(os.environ, PATH=str(bin_dir)))

    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        "edris: required tool 'netgen' is not on PATH"]


def test_unset_kit_root_named(tmp_path):
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)

    result = run_check(env)

    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_kit_named(tmp_path):
    result = run_check(dict(os.environ, PDK_ROOT=str(tmp_path)))

    assert result.returncode == 1
    assert "'ihp-sg13g2'" in result.stderr


def test_unset_flow_home_named():
    env = dict(os.environ)
    env.pop("FLOW_HOME", None)

    result = run_check(env)

    assert result.returncode == 1
    assert result.stderr.splitlines() == ["edris: FLOW_HOME is not set"]


def test_flow_home_without_orfs_named(tmp_path):
    result = run_check(dict(os.environ, FLOW_HOME=str(tmp_path)))

    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"edris: FLOW_HOME ({tmp_path}) holds no ORFS Makefile"]


# ---------------------------------------------------------------------------
# PYTHON_EXE
# ---------------------------------------------------------------------------

def test_unset_python_named():
    env = dict(os.environ)
    env.pop("PYTHON_EXE", None)

    result = run_check(env)

    assert result.returncode == 1
    assert result.stderr.splitlines() == ["edris: PYTHON_EXE is not set"]


def test_missing_python_named(tmp_path):
    absent = tmp_path / "python3"

    result = run_check(dict(os.environ, PYTHON_EXE=str(absent)))

    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"edris: PYTHON_EXE ({absent}) does not exist"]


def test_python_without_klayout_named(tmp_path):
    python = tmp_path / "python3"
    python.write_text("#!/bin/sh\nexit 1\n")
    python.chmod(0o755)

    result = run_check(dict(os.environ, PYTHON_EXE=str(python)))

    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"edris: PYTHON_EXE ({python}) can't import klayout.db"]


def test_python_not_executable_named(tmp_path):
    python = tmp_path / "python3"
    python.write_text("#!/bin/sh\nexit 0\n")
    python.chmod(0o644)

    result = run_check(dict(os.environ, PYTHON_EXE=str(python)))

    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"edris: PYTHON_EXE ({python}) is not an executable file"]
