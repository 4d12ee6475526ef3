# ---------------------------------------------------------------------------
# setup.py -- characterisation conditions and corners of ed_hv
# ---------------------------------------------------------------------------
"""Thresholds, table indices and corners that every ed_hv cell is run at."""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SetupError(ValueError):
    """A corner file or a kit path that can't serve the characteriser."""


# ---------------------------------------------------------------------------
# Thresholds (as sg13g2_stdcell)
# ---------------------------------------------------------------------------

DELAY_SHARE = 0.5
SLEW_LOWER  = 0.2
SLEW_UPPER  = 0.8

# ---------------------------------------------------------------------------
# Table indices
# ---------------------------------------------------------------------------

# The top load is the gate of one ed_hv_hdrsw_8 (18 fF with VIN low, from
# benches/probes/hdrsw_gate_charge.sp) plus about 40 fF of routing.  The top
# slew is above the slowest output edge that ed_hv_inv_1 gives into that load
# at the slow corner.
SLEWS_NS = (0.02, 0.06, 0.17, 0.5, 1.5)
LOADS_PF = (0.001, 0.003, 0.008, 0.022, 0.06)

# pin capacitance: middle slew, lightest load
CONSTRAINT_SLEWS_NS = (0.02, 0.17, 0.5, 1.5)      # 4 by 4 constraint tables

CAPACITANCE_SLEW_NS = SLEWS_NS[len(SLEWS_NS) // 2]
CAPACITANCE_LOAD_PF = LOADS_PF[0]

# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------

START_NS    = 0.2           # quiet time before the first edge
SETTLE_NS   = 10.0          # after each ramp, for the output and the supply
MAX_STEP_NS = 0.01
SETTLED     = 0.01          # output within this share of a rail at window end

# Settling sized from pilots: two transients of each table at the fastest
# slew, one at each end of the load index, run with SETTLE_NS and read at a
# ladder of cuts. A pilot's need is the shortest cut from which the edge's
# energy stays within PILOT_SHARE of its whole window's and the output
# within SETTLED of its rail. Every other point takes the need interpolated
# over the load, times SETTLE_MARGIN, because the need falls as the slew
# grows. Each window is checked on its own: over its last TAIL_SHARE
# of settling the energy may move by ENERGY_SETTLED of itself at most.
SETTLE_MIN_NS   = 0.5
SETTLE_MARGIN   = 1.5

# A table whose pilots have not settled in their own window by the check
# above runs them again with the window doubled, at most PILOT_DOUBLINGS
# times.
PILOT_DOUBLINGS = 2
PILOT_SHARE     = 0.001
TAIL_SHARE      = 0.25
ENERGY_SETTLED  = 0.002
ENERGY_FLOOR_PJ = 1e-5      # for energies near zero

# ---------------------------------------------------------------------------
# Header switch
# ---------------------------------------------------------------------------

# VIN in both leakage states: the top of the supply range that the header
# serves, where its off current is specified.
SWITCH_VIN = 1.32           # V

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff",
                  "sf": "mos_sf", "fs": "mos_fs"}


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def read_corners(path: Path) -> list[Corner]:
    """Corners of a signoff limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SetupError(f"no corner file '{path}'") from None
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not entries:
        raise SetupError(f"{path}: no [[corner]] entry")

    corners = []
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SetupError(f"{path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        if entry["process"] not in MODEL_SECTIONS:
            raise SetupError(f"{path}: corner {entry['name']} has unknown process '{entry['process']}'")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"])))
    return corners


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

KIT = "ihp-sg13g2"

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SetupError(f"process kit '{KIT}' is not in PDK_ROOT ({root})")
    return kit


def model_libraries(netlist_text: str) -> list[str]:
    """Corner library files for the device kinds that a netlist uses."""
    libraries = []
    if "sg13_hv_" in netlist_text:
        libraries.append("cornerMOShv.lib")
    if "sg13_lv_" in netlist_text:
        libraries.append("cornerMOSlv.lib")
    if not libraries:
        raise SetupError("the netlist holds no sg13_hv or sg13_lv device")
    return libraries


def spiceinit() -> str:
    """The .spiceinit of a run folder: one thread, the kit's OSDI models."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* .spiceinit -- written by edris.charz for one worker's run folder",
             "set num_threads=1",
             "set ng_nomodcheck",
             "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SetupError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"
