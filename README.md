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
| ed_hv_tap | NWell and substrate ties | 1.00 x 5.46 | klayout.db (`edris/hv_cells.py`) | the library's tap; tapless cells rely on it |

ed_hv_inv_1 was also generated with c4m-flexcell on an own StdCellCanvas
(`make trial`). That cell is clean in the kit's DRC deck but is 2.00 um wide
and its output pin covers no Metal2 track, so the library keeps the
klayout.db cell. `doc/template.rst` gives both trials beside the kit's
sg13g2_inv_1.

The Liberty files are written by the characteriser `edris/charz` from the
netlists that `signoff extract` writes, at typ_3p30V_25C and
slow_3p00V_125C. The Verilog models are generated from the typical Liberty
by `edris/verilog.py`, with each specify delay taken from the middle entry
of its tables. Both are committed with their generators and say so in their
banners. ed_hv_tap is in the Liberty with its area only, because it has no
signal pin and therefore no arc, capacitance or input state.
`doc/characterisation.rst` gives the method, the conditions and the checks.

The plan's other cells, structures, the control block and the die are not
built yet. Each stands as a row in `signoff/pending`.

## 2. Dependencies

The Python packages are pinned in `requirements.txt` and installed into
`.venv` by the Makefile. The parts that use each package are given in the
following table. Every named package is served by PyPI.

| package | version | used by |
|---|---|---|
| PDKMaster | 0.12.1 | the c4m-flexcell trial (`edris/flexcell.py`) |
| c4m-flexcell | 0.4.7 | the trial's StdCellCanvas and inv_x1 generator |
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
| iverilog, vvp | a unit test that runs the generated Verilog models |
| yosys, openroad | called by signoff and, later, by the control block flow |

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`.

## 3. Sign-off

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
Liberty file of each corner and holds the committed LEF, Liberty and
Verilog equal to the rebuilt ones. No release is cut while
`signoff/pending` holds a row.

## 4. Build and test

| command | does |
|---|---|
| `make` | checks the tools, builds the layouts, LEF, Liberty and Verilog, runs the ed_hv sign-off |
| `make test` | the test command: tools, unit tests, layouts, LEF, the c4m-flexcell trial with the kit's DRC, characterisation, the figure checks, then every sign-off configuration |
| `make charz` | extracts the cells with signoff, characterises them into `build/liberty` and writes `build/verilog`; prints the run report |
| `make figures` | compares Liberty figures that signoff does not simulate on their own with second simulations (`tests/figures`) |
| `make views` | copies rebuilt LEF, Liberty and Verilog into `views/` after a layout or characterisation change |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which installs what it needs, calls `make test`, prints
each stage's wall time and the core count, the characteriser's report of
transients and CPU time per cell and corner, and `signoff/pending` at its
end.
