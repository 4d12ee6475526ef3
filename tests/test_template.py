# ---------------------------------------------------------------------------
# test_template.py -- ed_hv template values and their rules
# ---------------------------------------------------------------------------

import pytest

from edris import template
from edris.template import ED_HV, TemplateError, load

# ---------------------------------------------------------------------------
# Published values
# ---------------------------------------------------------------------------


def test_values():
    assert ED_HV.height_um == pytest.approx(5.46)
    assert ED_HV.height_tracks == 13
    assert ED_HV.site_width_um == pytest.approx(0.50)
    assert ED_HV.m2_tracks(1.5) == [0.25, 0.75, 1.25]


# ---------------------------------------------------------------------------
# Cell size
# ---------------------------------------------------------------------------


def test_cell_on_grid():
    ED_HV.check_cell(1.5, 5.46)


@pytest.mark.parametrize("height", [5.465, 5.455, 5.04, 5.88])
def test_height_off_track_grid(height):
    with pytest.raises(TemplateError, match="height"):
        ED_HV.check_cell(1.5, height)


def test_block_of_rows_on_grid():
    ED_HV.check_cell(5.0, 16.38, rows=3)


@pytest.mark.parametrize("height, rows", [(16.38, 1), (5.46, 3), (16.385, 3), (16.375, 3)])
def test_block_height_must_be_its_rows(height, rows):
    with pytest.raises(TemplateError, match="height"):
        ED_HV.check_cell(5.0, height, rows=rows)


def test_block_of_no_rows_refused():
    with pytest.raises(TemplateError, match="at least one row"):
        ED_HV.check_cell(5.0, 0.0, rows=0)


@pytest.mark.parametrize("width", [1.505, 1.495, 0.0, 0.25])
def test_width_off_site_grid(width):
    with pytest.raises(TemplateError, match="width"):
        ED_HV.check_cell(width, 5.46)


def test_template_height_off_track_grid():
    with pytest.raises(TemplateError):
        load(overrides={"m1_track_um": 0.4213})


# ---------------------------------------------------------------------------
# Tap pitch
# ---------------------------------------------------------------------------


def test_tap_pitch_at_limit():
    assert load(overrides={"tap_pitch_um": 20.0}).tap_pitch_um == 20.0


def test_tap_pitch_past_limit():
    with pytest.raises(TemplateError, match="LU.a"):
        load(overrides={"tap_pitch_um": 20.005})


def test_latchup_distance_past_rule():
    with pytest.raises(TemplateError, match="LU.a"):
        load(overrides={"latchup_um": 20.005, "tap_pitch_um": 20.005})


# ---------------------------------------------------------------------------
# Kit and garbled values
# ---------------------------------------------------------------------------


def test_other_kit_refused():
    with pytest.raises(TemplateError, match="nokit"):
        load(kit="nokit")


@pytest.mark.parametrize("name, value", [
    ("height_tracks", "13"),
    ("height_tracks", 13.0),
    ("site_width_um", "0.5um"),
    ("rail_width_um", None),
    ("well_edge_um", float("nan")),
    ("tap_pitch_um", True),
    ("site_name", ""),
])
def test_garbled_value_fails(name, value):
    with pytest.raises(TemplateError, match=name):
        load(overrides={name: value})


def test_missing_value_fails():
    values = dict(template.ED_HV_VALUES)
    del values["well_edge_um"]
    with pytest.raises(TemplateError, match="missing"):
        template.Template.from_values(values)


def test_unknown_value_fails():
    with pytest.raises(TemplateError, match="unknown"):
        load(overrides={"site_widht_um": 0.5})


# ---------------------------------------------------------------------------
# Rules behind the values
# ---------------------------------------------------------------------------


def test_site_not_whole_tracks():
    with pytest.raises(TemplateError, match="Metal2"):
        load(overrides={"site_width_um": 0.75})


def test_active_margin_short_of_psd_enclosure():
    with pytest.raises(TemplateError, match="pSD.c"):
        load(overrides={"active_margin_um": 0.175})


def test_overhangs_just_short():
    with pytest.raises(TemplateError, match="NW.c1"):
        load(overrides={"nwell_overhang_um": 0.125})
    with pytest.raises(TemplateError, match="TGO.a"):
        load(overrides={"tgo_overhang_um": 0.085})


def test_tie_band_narrower_than_psd_width():
    with pytest.raises(TemplateError, match="pSD.a"):
        load(overrides={"tie_band_um": 0.305})


def test_well_edge_without_room():
    with pytest.raises(TemplateError, match="well edge"):
        load(overrides={"well_edge_um": 1.315})


# ---------------------------------------------------------------------------
# Pins on tracks
# ---------------------------------------------------------------------------


def test_pin_on_track():
    assert ED_HV.check_pin("A", 0.64, 0.86, 1.5) == [0.75]


def test_pin_between_tracks():
    with pytest.raises(TemplateError, match="no Metal2 track"):
        ED_HV.check_pin("Y", 0.98, 1.19, 2.0)
