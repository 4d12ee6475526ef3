# ---------------------------------------------------------------------------
# test_datasheet_figures.py -- kit comparison figures against hand readings
# ---------------------------------------------------------------------------
"""The datasheet's table against the committed Liberty and the kit's.

A missing Liberty, kit or datasheet section fails.
"""

import os
import re
from pathlib import Path

import pytest
from conftest import ROOT, built, entry

from edris import datasheet, liberty

VIEWS     = ROOT / "views" / "liberty" / "ed_hv_typ_3p30V_25C.lib"
KIT       = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DOCUMENT  = ROOT / "doc" / "datasheet.rst"
SECTION   = "Cells against sg13g2_stdcell"

SLEW = 0.06                 # ns, the ed_hv tables' index_1[1]
LOAD = 0.008                # pF, the ed_hv tables' index_2[2]

# ed_hv_inv_1 A to Y entries at (0.06 ns, 0.008 pF), views/liberty of commit 96dc15e
HAND_RISE = 0.073473
HAND_FALL = 0.057795

# sg13g2_inv_1 cell_rise entries at slews 0.0186, 0.0966 ns and loads 0.001, 0.0234 pF
KIT_ENTRIES = ((0.0205647, 0.0848969), (0.0398334, 0.127379))


def kit_path() -> Path:
    path = Path(os.environ["PDK_ROOT"]) / KIT
    if not path.is_file():
        pytest.fail(f"{path} is missing; the kit's Liberty is needed")
    return path


@pytest.fixture(scope="module")
def libraries():
    return liberty.read(built(VIEWS)), liberty.read(kit_path())


# ---------------------------------------------------------------------------
# One figure each side
# ---------------------------------------------------------------------------

def test_inverter_delay_at_grid_point(libraries):
    library, _ = libraries
    timing = liberty.find_pin(liberty.find_cell(library, "ed_hv_inv_1"), "Y").group("timing")
    for name, hand in (("cell_rise", HAND_RISE), ("cell_fall", HAND_FALL)):
        value, slew, load = entry(library, timing, name, 1, 2)
        assert (slew, load) == (SLEW, LOAD), "the stated point moved off the grid"
        assert value == hand, f"{name} changed since it was read"

    found = datasheet.worst_delay(library, "ed_hv_inv_1", "Y", ("A",), SLEW, LOAD)
    assert (found.pin, found.edge) == ("A", "rise")
    assert found.value == pytest.approx(HAND_RISE, rel=1e-9)
    assert abs(HAND_RISE - HAND_FALL) > 0.1 * HAND_RISE, "rise and fall too close to catch a swap"


def test_kit_inverter_delay_by_hand(libraries):
    _, kit = libraries
    across = (SLEW - 0.0186) / (0.0966 - 0.0186)
    up     = (LOAD - 0.001) / (0.0234 - 0.001)
    (a, b), (c, d) = KIT_ENTRIES
    below = a + up * (b - a)
    above = c + up * (d - c)
    hand  = below + across * (above - below)
    assert hand == pytest.approx(0.054746, abs=1e-6)

    found = datasheet.worst_delay(kit, "sg13g2_inv_1", "Y", ("A",), SLEW, LOAD)
    assert (found.pin, found.edge) == ("A", "rise")
    assert found.value == pytest.approx(hand, rel=1e-9)


# ---------------------------------------------------------------------------
# The datasheet's table
# ---------------------------------------------------------------------------

def test_datasheet_table_is_the_generator_output():
    text = DOCUMENT.read_text()
    start = text.find(SECTION)
    assert start >= 0, f"no section {SECTION} in {DOCUMENT}"
    following = re.search(r"\n\d+\. .+\n=+\n", text[start:])
    section = text[start:start + following.start()] if following else text[start:]

    command = f"--slew {SLEW} --load {LOAD}"
    assert command in section, f"the section does not state {command}"
    cells = re.findall(r"^   \* - (ed_hv_\w+)$", section, re.MULTILINE)
    assert cells, "no table rows in the section"

    generated = datasheet.build(built(VIEWS), kit_path(), SLEW, LOAD, cells)
    assert generated.strip() in section, "the table differs from the generator's output; run it again"
