# ---------------------------------------------------------------------------
# conftest.py -- helpers of the figure checks
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from edris import liberty
from edris.charz import measure, run
from edris.charz.decks import Deck

ROOT    = Path(__file__).resolve().parent.parent.parent
CASES   = ROOT / "tests" / "cases" / "charz"
TYPICAL = ROOT / "build" / "liberty" / "ed_hv_typ_3p30V_25C.lib"


def built(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make charz first")
    return path


def deck(case: str, cell: str, key: str = "", fields: dict | None = None,
         corner: str = "typ_3p30V_25C", expected: list[str] | None = None,
         optional: list[str] | None = None) -> Deck:
    """A hand-written deck of tests/cases/charz on the cell's extracted netlist,
    with {models}, {netlist} and each of fields filled in."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    netlist = built(ROOT / "build" / "extracted" / f"{cell}.spice")
    text = (CASES / case).read_text()
    for name, value in {"models": models, "netlist": netlist, **(fields or {})}.items():
        text = text.replace(f"{{{name}}}", str(value))
    left = sorted(set(re.findall(r"\{(\w+)\}", text)))
    if left:
        pytest.fail(f"{case}: no value for {', '.join(left)}")
    return Deck(key or case.removesuffix(".sp"), cell, corner, "check", text, expected or [],
                optional or [])


def simulate(case: str, cell: str, expected: list[str], folder: Path) -> dict:
    """One hand-written deck at typ_3p30V_25C, its measures by name."""
    job = deck(case, cell, expected=expected)
    results = run.run_all([job], folder, workers=1)
    return measure.parse(results[job.key].output, expected, job.key)


def entry(library, group, name: str, row: int, column: int) -> tuple:
    table = liberty.table(group.group(name), library)
    return table.values[row][column], table.index_1[row], table.index_2[column]


def sharp(rise: float, fall: float, tolerance: float) -> bool:
    """Rise and fall lie far enough apart that a swap fails the tolerance."""
    return abs(rise - fall) > 2 * tolerance * max(abs(rise), abs(fall))
