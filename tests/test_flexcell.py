# ---------------------------------------------------------------------------
# test_flexcell.py -- c4m-flexcell canvas and DRC report reading
# ---------------------------------------------------------------------------

from dataclasses import asdict
from pathlib import Path

import pytest

from edris import flexcell
from edris.template import ED_HV, TemplateError, load

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

def test_canvas_takes_template_values():
    before = asdict(ED_HV)
    canvas = flexcell.make_canvas()

    assert canvas._cell_height == ED_HV.height_um
    assert canvas._m1_vssrail_width == ED_HV.rail_width_um
    assert canvas._m1_vddrail_width == ED_HV.rail_width_um
    assert canvas._well_edge_height == ED_HV.well_edge_um
    assert canvas.routinggauge.pingrid_pitch == flexcell.PLACEMENT_GRID_UM
    assert asdict(ED_HV) == before == asdict(load())


def test_canvas_refuses_grid_off_sites():
    with pytest.raises(TemplateError, match="whole number"):
        flexcell.make_canvas(load(overrides={"site_width_um": 1.5}))


# ---------------------------------------------------------------------------
# DRC report
# ---------------------------------------------------------------------------

def test_counts_items_per_rule():
    counts = flexcell.count_items(CASES / "drc_two_rules.lyrdb")
    assert counts == {"M1.b": 2, "NW.c1.dig": 1}


def test_missing_report_fails(tmp_path):
    with pytest.raises(flexcell.DrcError):
        flexcell.count_items(tmp_path / "absent.lyrdb")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text((CASES / "drc_two_rules.lyrdb").read_text()[:900])
    with pytest.raises(flexcell.DrcError):
        flexcell.count_items(report)


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "no_items.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(flexcell.DrcError, match="items"):
        flexcell.count_items(report)


def test_item_of_undeclared_rule_fails(tmp_path):
    report = tmp_path / "undeclared.lyrdb"
    text   = (CASES / "drc_two_rules.lyrdb").read_text()
    report.write_text(text.replace("<category>'NW.c1.dig'</category>",
                                   "<category>'NW.x'</category>"))
    with pytest.raises(flexcell.DrcError, match="undeclared"):
        flexcell.count_items(report)
