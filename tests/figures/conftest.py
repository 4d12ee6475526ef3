# ---------------------------------------------------------------------------
# conftest.py -- helpers of the figure checks
# ---------------------------------------------------------------------------

import os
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


def simulate(case: str, cell: str, expected: list[str], folder: Path) -> dict:
    """A hand-written deck of tests/cases/charz on the cell's extracted netlist."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    netlist = built(ROOT / "build" / "extracted" / f"{cell}.spice")
    text = (CASES / case).read_text()
    text = text.replace("{models}", str(models)).replace("{netlist}", str(netlist))
    deck = Deck(case.removesuffix(".sp"), cell, "typ_3p30V_25C", "check", text, expected)
    results = run.run_all([deck], folder, workers=1)
    return measure.parse(results[deck.key].output, expected, deck.key)


def entry(library, group, name: str, row: int, column: int) -> tuple:
    table = liberty.table(group.group(name), library)
    return table.values[row][column], table.index_1[row], table.index_2[column]


def sharp(rise: float, fall: float, tolerance: float) -> bool:
    """Rise and fall lie far enough apart that a swap fails the tolerance."""
    return abs(rise - fall) > 2 * tolerance * max(abs(rise), abs(fall))
