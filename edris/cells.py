# ---------------------------------------------------------------------------
# cells.py -- ed_hv cells built so far, with their pins
# ---------------------------------------------------------------------------
"""Cells of the ed_hv library that the build draws now.

Pin names follow sg13g2_stdcell. Directions and uses are those that the LEF
writer needs, and each output's function, in Liberty syntax, is what the
characteriser simulates and writes.
"""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str          # INPUT, OUTPUT or INOUT
    use:       str          # SIGNAL, POWER or GROUND
    function:  str = ""     # outputs, in Liberty syntax


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop's state, in the terms of a Liberty ff group."""
    clocked_on: str         # the clock pin
    next_state: str         # the data pin
    clear:      str = ""    # Liberty expression, true while the state is forced to 0
    states:     tuple = ("IQ", "IQN")


@dataclass(frozen=True)
class Cell:
    name:      str
    sites:     int
    lef_class: str
    pins:      tuple
    flop:      Flop | None = None
    rows:      int = 1      # a block (LEF CLASS BLOCK) may span several rows

    @property
    def row(self) -> bool:
        """True for a cell that is placed in a row on the site."""
        return self.lef_class != "BLOCK"

    def signal_pins(self, direction: str) -> list[str]:
        return [pin.name for pin in self.pins if pin.use == "SIGNAL" and pin.direction == direction]

    @property
    def rails(self) -> dict:
        return {pin.name: pin.use for pin in self.pins if pin.use in ("POWER", "GROUND")}

    @property
    def functions(self) -> dict:
        return {pin.name: pin.function for pin in self.pins if pin.direction == "OUTPUT"}


RAILS = (Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))

CELLS = {
    "ed_hv_inv_1": Cell("ed_hv_inv_1", 3, "CORE",
                        (Pin("A", "INPUT", "SIGNAL"), Pin("Y", "OUTPUT", "SIGNAL", "!A")) + RAILS),
    "ed_hv_inv_4": Cell("ed_hv_inv_4", 8, "CORE",
                        (Pin("A", "INPUT", "SIGNAL"), Pin("Y", "OUTPUT", "SIGNAL", "!A")) + RAILS),
    "ed_hv_buf_2": Cell("ed_hv_buf_2", 7, "CORE",
                        (Pin("A", "INPUT", "SIGNAL"), Pin("X", "OUTPUT", "SIGNAL", "A")) + RAILS),
    "ed_hv_nand2_1": Cell("ed_hv_nand2_1", 8, "CORE",
                          (Pin("A", "INPUT", "SIGNAL"), Pin("B", "INPUT", "SIGNAL"),
                           Pin("Y", "OUTPUT", "SIGNAL", "!(A&B)")) + RAILS),
    "ed_hv_nor2_1": Cell("ed_hv_nor2_1", 8, "CORE",
                         (Pin("A", "INPUT", "SIGNAL"), Pin("B", "INPUT", "SIGNAL"),
                          Pin("Y", "OUTPUT", "SIGNAL", "!(A|B)")) + RAILS),
    "ed_hv_xor3_1": Cell("ed_hv_xor3_1", 26, "CORE",
                         (Pin("A", "INPUT", "SIGNAL"), Pin("B", "INPUT", "SIGNAL"),
                          Pin("C", "INPUT", "SIGNAL"),
                          Pin("X", "OUTPUT", "SIGNAL", "A^B^C")) + RAILS),
    "ed_hv_tie": Cell("ed_hv_tie", 3, "CORE",
                      (Pin("L_HI", "OUTPUT", "SIGNAL", "1"),
                       Pin("L_LO", "OUTPUT", "SIGNAL", "0")) + RAILS),
    "ed_hv_mux2_1": Cell("ed_hv_mux2_1", 12, "CORE",
                         (Pin("A0", "INPUT", "SIGNAL"), Pin("A1", "INPUT", "SIGNAL"),
                          Pin("S", "INPUT", "SIGNAL"),
                          Pin("X", "OUTPUT", "SIGNAL", "(!S&A0) | (S&A1)")) + RAILS),
    "ed_hv_dfrbp_1": Cell("ed_hv_dfrbp_1", 32, "CORE",
                          (Pin("CLK", "INPUT", "SIGNAL"), Pin("D", "INPUT", "SIGNAL"),
                           Pin("RESET_B", "INPUT", "SIGNAL"),
                           Pin("Q", "OUTPUT", "SIGNAL", "IQ"),
                           Pin("Q_N", "OUTPUT", "SIGNAL", "IQN")) + RAILS,
                          Flop(clocked_on="CLK", next_state="D", clear="!RESET_B")),
    "ed_hv_hdrsw_8": Cell("ed_hv_hdrsw_8", 15, "CORE",
                          (Pin("EN", "INPUT", "SIGNAL"), Pin("VIN", "INOUT", "SIGNAL"),
                           Pin("VVDD", "INOUT", "SIGNAL")) + RAILS),
    "ed_hv_tap":   Cell("ed_hv_tap", 2, "CORE WELLTAP", RAILS),
    "ed_hv_fill":  Cell("ed_hv_fill", 1, "CORE SPACER", RAILS),

    # taps over taps one site apart, in rows of both flips, for drc and lvs
    "ed_hv_tap_array": Cell("ed_hv_tap_array", 10, "BLOCK", RAILS, rows=3),
}
