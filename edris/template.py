# ---------------------------------------------------------------------------
# template.py -- ed_hv row template, defined once
# ---------------------------------------------------------------------------
"""The ed_hv row template.

Every generator, the LEF writer and the OpenROAD platform read the template
from here. doc/template.rst gives the rule behind each value.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, fields

KIT = "ihp-sg13g2"

# drawing grid of the kit (SG13G2 Layout Rules, 3.1)
GRID_UM = 0.005


class TemplateError(ValueError):
    """A template value that breaks its rule, or one that can't be read."""


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

ED_HV_VALUES = {
    "kit":               KIT,
    "name":              "ed_hv",
    "site_name":         "ed_hv_site",
    "m1_track_um":       0.42,
    "height_tracks":     13,
    "site_width_um":     0.50,
    "m2_pitch_um":       0.50,
    "m2_offset_um":      0.25,
    "rail_width_um":     1.22,
    "well_edge_um":      2.73,
    "nwell_overhang_um": 0.31,
    "tgo_overhang_um":   0.31,
    "tie_band_um":       0.55,
    "active_margin_um":  0.18,
    "tap_pitch_um":      20.0,
    "latchup_um":        20.0,
}

# Layout rules the values are held to
ACTIVE_SPACE_UM    = 0.21   # Act.b
NW_ENCLOSURE_UM    = 0.31   # NW.c1 inside DigiBnd
NW_SPACE_UM        = 0.31   # NW.d1 inside DigiBnd
TGO_EXTENSION_UM   = 0.27   # TGO.a
PSD_ENCLOSURE_UM   = 0.18   # pSD.c
PSD_GATE_UM        = 0.40   # pSD.i1 and pSD.j1
PSD_WIDTH_UM       = 0.31   # pSD.a
M1_WIDE_SPACE_UM   = 0.22   # M1.e
LATCHUP_LIMIT_UM   = 20.0   # LU.a and LU.b


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    kit:               str
    name:              str
    site_name:         str
    m1_track_um:       float
    height_tracks:     int
    site_width_um:     float
    m2_pitch_um:       float
    m2_offset_um:      float
    rail_width_um:     float
    well_edge_um:      float
    nwell_overhang_um: float
    tgo_overhang_um:   float
    tie_band_um:       float
    active_margin_um:  float
    tap_pitch_um:      float
    latchup_um:        float

    @classmethod
    def from_values(cls, values: dict) -> "Template":
        names = {field.name: field.type for field in fields(cls)}
        unknown = sorted(set(values) - set(names))
        missing = sorted(set(names) - set(values))
        if unknown:
            raise TemplateError(f"unknown template value(s): {', '.join(unknown)}")
        if missing:
            raise TemplateError(f"missing template value(s): {', '.join(missing)}")

        parsed = {}
        for name, kind in names.items():
            parsed[name] = _parse(name, kind, values[name])
        template = cls(**parsed)
        template.check()
        return template

    # derived figures
    @property
    def height_um(self) -> float:
        return round(self.height_tracks * self.m1_track_um, 6)

    def width_um(self, sites: int) -> float:
        return round(sites * self.site_width_um, 6)

    def m2_tracks(self, width_um: float) -> list[float]:
        """Metal2 track positions inside a cell of the given width."""
        count = int(math.floor((width_um - self.m2_offset_um) / self.m2_pitch_um + 1e-9)) + 1
        return [round(self.m2_offset_um + k * self.m2_pitch_um, 6) for k in range(count)
                if self.m2_offset_um + k * self.m2_pitch_um < width_um - 1e-9]

    def tracks_covered(self, x0: float, x1: float, width_um: float) -> list[float]:
        return [x for x in self.m2_tracks(width_um) if x0 - 1e-9 <= x <= x1 + 1e-9]

    # rule checks
    def check(self) -> None:
        if self.kit != KIT:
            raise TemplateError(
                f"kit '{self.kit}' is not served: the ed_hv template is drawn for {KIT} only")
        if self.height_tracks <= 0:
            raise TemplateError(f"height_tracks must be positive, got {self.height_tracks}")
        for name in ("m1_track_um", "site_width_um", "m2_pitch_um", "rail_width_um"):
            if getattr(self, name) <= 0:
                raise TemplateError(f"{name} must be positive, got {getattr(self, name)}")
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float) and not on_grid(value):
                raise TemplateError(f"{field.name} = {value} is off the {GRID_UM} um drawing grid")

        # Metal2 tracks fit the site: every site holds whole tracks
        if not _is_multiple(self.site_width_um, self.m2_pitch_um):
            raise TemplateError(
                f"site width {self.site_width_um} um is not a whole number of "
                f"{self.m2_pitch_um} um Metal2 tracks")
        if not 0 <= self.m2_offset_um < self.m2_pitch_um:
            raise TemplateError(f"m2_offset_um {self.m2_offset_um} lies outside one pitch")

        if self.active_margin_um * 2 < ACTIVE_SPACE_UM:
            raise TemplateError(
                f"active margin {self.active_margin_um} um leaves abutted Activ closer than Act.b")
        if self.nwell_overhang_um + self.active_margin_um < NW_ENCLOSURE_UM:
            raise TemplateError("NWell overhang leaves P+Activ short of NW.c1")
        if self.tgo_overhang_um + self.active_margin_um < TGO_EXTENSION_UM:
            raise TemplateError("ThickGateOx overhang leaves Activ short of TGO.a")
        if self.active_margin_um < PSD_ENCLOSURE_UM:
            raise TemplateError("active margin leaves P+Activ short of pSD.c at the cell side")

        if self.tie_band_um < PSD_WIDTH_UM:
            raise TemplateError(f"tie band {self.tie_band_um} um is narrower than pSD.a")
        if self.tie_band_um > self.rail_width_um / 2 + M1_WIDE_SPACE_UM:
            raise TemplateError("tie band reaches past the room under the VSS rail")

        edge = self.well_edge_um
        room = PSD_GATE_UM + NW_SPACE_UM
        if not (self.rail_width_um / 2 + room <= edge <= self.height_um - self.rail_width_um / 2 - room):
            raise TemplateError(f"well edge {edge} um leaves no room for devices on one side")

        if self.latchup_um > LATCHUP_LIMIT_UM:
            raise TemplateError(f"latch-up distance {self.latchup_um} um is past LU.a/LU.b")
        if self.tap_pitch_um <= 0:
            raise TemplateError("tap pitch must be positive")
        if self.tap_pitch_um > self.latchup_um:
            raise TemplateError(
                f"tap pitch {self.tap_pitch_um} um is past the {self.latchup_um} um "
                f"of LU.a and LU.b")

    def check_cell(self, width_um: float, height_um: float, rows: int = 1) -> None:
        """Reject a cell whose size is off the site or track grid."""
        if rows < 1:
            raise TemplateError(f"a cell spans at least one row, got {rows}")
        height = round(rows * self.height_um, 6)
        if not _is_multiple(height_um, self.m1_track_um) or abs(height_um - height) > 1e-9:
            span = "" if rows == 1 else f" times {rows} rows"
            raise TemplateError(
                f"cell height {height_um} um is not the template's {self.height_um} um{span} "
                f"({self.height_tracks} tracks of {self.m1_track_um} um)")
        if width_um <= 0 or not _is_multiple(width_um, self.site_width_um):
            raise TemplateError(
                f"cell width {width_um} um is not a whole number of {self.site_width_um} um sites")

    def check_pin(self, pin: str, x0: float, x1: float, width_um: float) -> list[float]:
        """Return the Metal2 tracks that a pin covers; fail if it covers none."""
        tracks = self.tracks_covered(x0, x1, width_um)
        if not tracks:
            raise TemplateError(f"pin {pin} ({x0} to {x1} um) covers no Metal2 track")
        return tracks


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def on_grid(value: float) -> bool:
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _is_multiple(value: float, unit: float) -> bool:
    ratio = value / unit
    return abs(ratio - round(ratio)) < 1e-6 and round(ratio) >= 1


def _parse(name: str, kind, value):
    kind = kind if isinstance(kind, str) else kind.__name__
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise TemplateError(f"template value {name} must be a name, got {value!r}")
        return value
    if kind == "int":
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"template value {name} must be a whole number, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"template value {name} must be a number in um, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TemplateError(f"template value {name} must be finite, got {value!r}")
    return value


def load(kit: str = KIT, overrides: dict | None = None) -> Template:
    """The ed_hv template for a kit; any other kit is refused."""
    values = dict(ED_HV_VALUES)
    values["kit"] = kit
    values.update(overrides or {})
    return Template.from_values(values)


ED_HV = load()
