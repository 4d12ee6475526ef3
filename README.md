# Edris

Edris is a cell library and test die for IHP SG13G2. Its core is ed_hv, an
always-on standard-cell library on thick-oxide sg13_hv devices, in rows of
its own site (ed_hv_site, 0.50 by 5.46 um). The row template is defined in
`edris/template.py` and published with its rules in `doc/template.rst`.

## 1. Cells

The cells built so far are listed in the following table. Each has a layout
generated into `build/gds` (never committed), a hand-written schematic in
`cells/ed_hv`, a LEF abstract written from the layout by a KLayout script
(`views/lef`), Liberty at both locked corners (`views/liberty`) and a Verilog
model (`views/verilog`).

| cell | function | size (um) | drawn with | notes |
|---|---|---|---|---|
| ed_hv_inv_1 | Y = !A | 1.50 x 5.46 | klayout.db (`edris/hv_cells.py`) | NMOS 1.0/0.45 um, PMOS 1.9/0.45 um |
| ed_hv_inv_4 | Y = !A | 4.00 x 5.46 | klayout.db (`edris/gate_cells.py`) | four fingers of ed_hv_inv_1's devices |
| ed_hv_buf_2 | X = A | 3.50 x 5.46 | klayout.db (`edris/gate_cells.py`) | an ed_hv_inv_1 stage, then two fingers of its devices |
| ed_hv_nand2_1 | Y = !(A & B) | 4.00 x 5.46 | klayout.db (`edris/gate_cells.py`) | two NMOS stacks of 1.0 um devices in parallel; PMOS 2 x 0.95 um per input |
| ed_hv_nor2_1 | Y = !(A \| B) | 4.00 x 5.46 | klayout.db (`edris/gate_cells.py`) | two PMOS stacks of 1.9 um devices in parallel; NMOS 2 x 0.5 um per input |
| ed_hv_xor3_1 | X = A ^ B ^ C | 13.00 x 5.46 | klayout.db (`edris/xor3_cells.py`) | input inverters and one complementary stage of four three-device branches a network; 30 devices, NMOS 0.30 um, PMOS 1.10 um |
| ed_hv_tie | L_HI = 1, L_LO = 0 | 1.50 x 5.46 | klayout.db (`edris/gate_cells.py`) | each output is a drain whose transistor the other output holds on; no gate on a rail |
| ed_hv_mux2_1 | X = S ? A1 : A0 | 6.00 x 5.46 | c4m-flexcell mux2, unchanged (`edris/c4m_cells.py`) | inverted inputs, transmission gates, output inverter; 12 devices |
| ed_hv_dfrbp_1 | Q, Q_N on rising CLK, RESET_B low clears | 16.00 x 5.46 | c4m-flexcell reset flip-flop, extended (`edris/c4m_cells.py`) | an added inverter column drives Q_N from Q; 30 devices |
| ed_hv_hdrsw_8 | VVDD = VIN while EN is high | 7.50 x 5.46 | klayout.db (`edris/switch_cells.py`) | header switch, sg13_hv_nmos 8 x 1.0/0.45 um; VIN and VVDD are INOUT signal pins |
| ed_hv_tap | NWell and substrate ties | 1.00 x 5.46 | klayout.db (`edris/physical_cells.py`) | the library's tap; tapless cells rely on it |
| ed_hv_fill | none | 0.50 x 5.46 | klayout.db (`edris/physical_cells.py`) | the library's filler, one site wide; closes a gap of any width |

ed_hv_mux2_1 and ed_hv_dfrbp_1 are generated with c4m-flexcell on a
StdCellCanvas made from the template, with rails 1.22 um wide inside the
cell, which is the only rail width at which c4m-flexcell's thick-oxide
layouts are clean. c4m-flexcell has a flip-flop with active-low reset and
one output, so `edris/c4m_cells.py` subclasses it and adds, right of its Q
column, a break in the active, a supply column and an inverter whose drain
column carries Q_N. Each layout is then put on the ed_hv frame. The pins
take the kit's names, c4m-flexcell's NWell, ThickGateOx and NWell tie are
replaced by the template's (the cells rely on ed_hv_tap, as the klayout.db
cells do), its pSD is cut at the cell sides, and a pin that covers no
Metal2 track gets a Metal1 tab to the nearest one. The cells pass signoff's
abutment check beside the klayout.db cells in every pair and flip.

ed_hv_inv_1 was also generated with c4m-flexcell on an own StdCellCanvas
(`make trial`). That cell is clean in the kit's DRC deck but is 2.00 um wide
and its output pin covers no Metal2 track, so the library keeps the
klayout.db cell. `doc/template.rst` gives both trials beside the kit's
sg13g2_inv_1.

The Liberty files are written by the characteriser `edris/charz` from the
netlists that `signoff extract` writes, at typ_3p30V_25C and
slow_3p00V_125C. The Verilog models are generated from the typical Liberty
by `edris/verilog.py`, with each specify delay and timing check taken from
the middle entry of its tables. ed_hv_dfrbp_1 carries setup, hold,
recovery and removal as 4 by 4 tables and minimum pulse widths, each found by
a root finder as the least offset at which CLK to Q is at most 10 % above
its value with the pin clear of the edge. Both are committed with their generators and say so in their
banners. ed_hv_tap is in the Liberty with its area only, because it has no
signal pin and therefore no arc, capacitance or input state.
`doc/characterisation.rst` gives the method, the conditions and the checks.

ed_hv_hdrsw_8 gates a swept low-voltage supply (VIN) onto a structure
(VVDD) from the always-on rows. It has no logic output, so signoff judges it
by its bench `benches/hdrsw.sp` in place of the logic and arcs checks. The
bench prints the on-resistance with 10 mV across the closed switch, the off
current into VIN, and the highest VIN that the closed switch serves at
1 kohm. Its Liberty holds the capacitance of EN, and of VIN and VVDD with
the switch open, and leakage with EN low and high. `doc/datasheet.rst`
gives its figures.

ed_hv_tap_array is not a library cell. It holds taps over taps one site
apart in three rows of both flips, packed with ed_hv_fill, so that
signoff's drc and lvs run on the arrangement that tapcell's staggered taps
make. It is listed with `row = false` and has a CLASS BLOCK LEF and no
Liberty or Verilog model. `doc/template.rst` gives the physical cells.

The gates of `edris/gate_cells.py` are drawn on contact columns at the
contacted gate pitch (0.83 um), centred in the cell, with the NMOS row
below the well edge and the PMOS row above it. Drive 1 means the devices
of ed_hv_inv_1 scaled for a series stack, so that the worst pull-up and
pull-down match it. The NMOS row holds at most 1.38 um (pSD.j1 from the
tie band) and the PMOS row at most 1.93 um (pSD.i1 from the pSD's edge at
the cell top), so the stacks of ed_hv_nand2_1 and ed_hv_nor2_1 are two
fingers each. `doc/datasheet.rst` states where a cell misses its width target.

ed_hv_xor3_1 is drawn by `edris/xor3_cells.py` as a gate matrix. Every
gate poly crosses both device rows, the signals join their gates on Metal1
tracks between the rows, and the output's straps and the B inverter's
output reach across those tracks through poly jumpers. Its devices follow
section 6.3 of the thesis on Two-Phase Dynamic Ultra-Low Voltage logic
(the least NMOS, and a PMOS that matches it), and `doc/datasheet.rst`
gives the circuit, why it was chosen and its leakage in every input state.

The plan's other cells, structures and the die are not built yet. Each
stands as a row in `signoff/pending`.

## 2. Control block

edris_ctrl (`rtl/edris_ctrl.v`) is the always-on control of the die: a
six-bit scan chain clocked by SCAN_CLK, an update register loaded through
hold multiplexers on LOAD, a master enable bit ANDed into every structure
enable (ed_hv_nand2_1 and ed_hv_nor2_1), three ed_hv_hdrsw_8 headers driven
through ed_hv_inv_4 with their VIN and VVDD on block pins, two logic
enables, and the parity of the update register on PARITY through a tree of
three ed_hv_xor3_1, so that a tester can check a load without shifting it
out. The chain's flip-flops have no reset, so their RESET_B is tied high
through ed_hv_tie, which also ties the spare input of the parity tree's
root low. `make block` maps it with Yosys onto the typical
Liberty, places and routes it with OpenROAD-flow-scripts on ed_hv rows from
the platform sources in `flow/ed_hv`, with resizing and a clock tree of
ed_hv_buf_2 from CTS, checks that every row is filled, and times it with
OpenSTA at both corners. It is the routed block of `signoff/ed_hv.toml`.
`doc/edris_ctrl.rst` gives the pins, the register map, the flow and the
timing.

## 3. Dependencies

The Python packages are pinned in `requirements.txt` and installed into
`.venv` by the Makefile. The parts that use each package are given in the
following table. Every named package is served by PyPI.

| package | version | used by |
|---|---|---|
| PDKMaster | 0.12.1 | the c4m-flexcell cells (`edris/c4m_cells.py`) and trial (`edris/flexcell.py`) |
| c4m-flexcell | 0.4.7 | ed_hv_mux2_1, ed_hv_dfrbp_1, and the trial's inv_x1 |
| c4m-pdk-ihpsg13g2 | 0.1.3 | the SG13G2 technology for PDKMaster |
| klayout | 0.30.12 | the cell generators, the LEF writer, the trial's GDS export |
| pytest | 9.2.0 | unit tests |

The build also calls the tools below, which must be on PATH. `make tools`
stops with a message naming any that is missing.

| tool | used for |
|---|---|
| signoff | the project's sign-off (every check), and `signoff extract` for the netlists that the characteriser simulates |
| klayout | called by signoff for the kit's DRC deck; the c4m-flexcell trial runs the same deck through `$PYTHON_EXE` |
| ngspice | the characteriser and its second simulations; also called by signoff |
| magic, netgen | called by signoff for extraction and LVS |
| iverilog, vvp | unit tests that run the generated Verilog models and the control block's bench |
| patch | the unit test that plants the control block's enable swap |
| yosys, openroad, sta | the control block's synthesis, place and route and timing; also called by signoff |

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`, `FLOW_HOME`
at the `flow` folder of OpenROAD-flow-scripts, and `PYTHON_EXE` must name a
Python that can import `klayout.db`. `make tools` checks all three.

## 4. Sign-off

`signoff` is the sign-off of this project, and the build needs it. Its last
line is the verdict, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`
with its reason. A CI stage passes only when signoff exits with status 0
and its last line is `SIGNOFF PASS` or `SIGNOFF OPEN`
(`scripts/signoff_stage.sh`). A run that is killed or crashes prints
neither, so the stage fails.

`signoff/ed_hv.toml` includes `signoff/ed_hv.limits.toml`, an equal copy of
the locked limits (kind cells, the corners typ_3p30V_25C and
slow_3p00V_125C, and the spec rows of the header switch). It names the
Liberty file of each corner, holds the committed LEF, Liberty and Verilog
equal to the rebuilt ones, and names the routed edris_ctrl as `[routed]`.
`signoff/ed_hv_1v2.limits.toml` is the locked copy for the 1.2 V
configuration, which is not written yet. No release is cut while
`signoff/pending` holds a row.

## 5. Build and test

| command | does |
|---|---|
| `make` | checks the tools, builds the layouts, LEF, Liberty and Verilog, routes the control block, runs the ed_hv sign-off |
| `make test` | the test command: tools, unit tests, layouts, LEF, the c4m-flexcell trial with the kit's DRC, characterisation, the figure checks, the control block, then every sign-off configuration |
| `make block` | places and routes edris_ctrl into `build/edris_ctrl` and checks `flow/edris_ctrl/timing.txt` against its run |
| `make charz` | extracts the cells with signoff, characterises them into `build/liberty` and writes `build/verilog`; prints the run report |
| `make figures` | compares Liberty figures that signoff does not simulate on their own with second simulations (`tests/figures`) |
| `make charz-budget` | the characterisation benchmark, by hand: every cell into `build/charz_budget` with 4 workers, failing over 1200 CPU s or where a table moves past the rebuilt tolerance of `views/liberty` |
| `make views` | copies rebuilt LEF, Liberty and Verilog into `views/` after a layout or characterisation change |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which installs what it needs, calls `make test`, prints
each stage's wall time (the control block's as `stage block`) and the core
count, the characteriser's report of transients and CPU time per cell and
corner, and `signoff/pending` at its end.
