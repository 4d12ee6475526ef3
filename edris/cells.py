# ---------------------------------------------------------------------------
# cells.py -- ed_hv cells built so far, with their pins
# ---------------------------------------------------------------------------
"""Cells of the ed_hv library that the build draws now.

Pin names follow sg13g2_stdcell. Directions and uses are those that the
LEF writer and the Verilog models need.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str          # INPUT, OUTPUT or INOUT
    use:       str          # SIGNAL, POWER or GROUND


@dataclass(frozen=True)
class Cell:
    name:      str
    sites:     int
    lef_class: str
    pins:      tuple


RAILS = (Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))

CELLS = {
    "ed_hv_inv_1": Cell("ed_hv_inv_1", 3, "CORE",
                        (Pin("A", "INPUT", "SIGNAL"), Pin("Y", "OUTPUT", "SIGNAL")) + RAILS),
    "ed_hv_tap":   Cell("ed_hv_tap", 2, "CORE WELLTAP", RAILS),
}
