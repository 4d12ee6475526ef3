# ---------------------------------------------------------------------------
# test_dfrbp_1_figures.py -- flip-flop Liberty against a second deck
# ---------------------------------------------------------------------------
"""CLK to Q figures of ed_hv_dfrbp_1 that signoff does not simulate on their own.

signoff's arcs check simulates one delay and slew of each arc and the sum
of rise_power and fall_power. Here each of them is compared alone at one
grid point with a deck written apart from the characteriser, tightly
enough that a swap of rise and fall, or an energy taken over the wrong
clock edge, fails.
"""

import pytest
from conftest import TYPICAL, built, entry, sharp, simulate

from edris import liberty

POINT_SLEW = 0.02           # ns, index_1[0]
POINT_LOAD = 0.06           # pF, index_2[4]
TOLERANCE  = 0.03

PAIRS = [("timing", "cell_rise", "rise_delay", "cell_fall", "fall_delay", 1e9),
         ("timing", "rise_transition", "rise_slew", "fall_transition", "fall_slew", 1e9),
         ("internal_power", "rise_power", "rise_energy", "fall_power", "fall_energy", 1e12)]


@pytest.fixture(scope="module")
def flop():
    library = liberty.read(built(TYPICAL))
    return library, liberty.find_cell(library, "ed_hv_dfrbp_1")


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    names = ["rise_delay", "fall_delay", "rise_slew", "fall_slew", "rise_energy",
             "fall_energy"]
    return simulate("dfrbp_1_clock_point.sp", "ed_hv_dfrbp_1", names,
                    tmp_path_factory.mktemp("flop_point"))


def related_group(pin, kind: str, related: str):
    groups = [group for group in pin.children(kind) if group.get("related_pin") == related]
    assert len(groups) == 1, f"{len(groups)} {kind} groups of {pin.name} related to {related}"
    return groups[0]


@pytest.mark.parametrize("kind, rise_name, rise_key, fall_name, fall_key, scale", PAIRS)
def test_clock_to_q_against_second_deck(flop, point, kind, rise_name, rise_key, fall_name,
                                        fall_key, scale):
    library, cell = flop
    group = related_group(liberty.find_pin(cell, "Q"), kind, "CLK")

    figures = {}
    for name, key in ((rise_name, rise_key), (fall_name, fall_key)):
        value, slew, load = entry(library, group, name, 0, 4)
        assert (slew, load) == (POINT_SLEW, POINT_LOAD), "the deck's point moved in the table"
        figures[name] = (value, point[key] * scale)

    assert sharp(figures[rise_name][1], figures[fall_name][1], TOLERANCE), \
        f"{rise_name} and {fall_name} too close to catch a swap"
    for name, (table, deck) in figures.items():
        assert table == pytest.approx(deck, rel=TOLERANCE), name
