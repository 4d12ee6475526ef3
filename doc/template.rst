==================
ed_hv row template
==================

The ed_hv cells sit in rows of their own site, ed_hv_site, on thick-oxide
sg13_hv devices. Every value below is defined once in ``edris/template.py``,
which the klayout.db generators, the c4m-flexcell canvas and the LEF writer
read. Rule names and sections are those of the SG13G2 Layout Rules
(Rev. 0.4). Rules that carry a DigiBnd variant are quoted at their DigiBnd
value (section 8.1 DigiBnd Layer), because every ed_hv cell is covered by
DigiBnd.

1. Figures
==========

The template's figures, with the rule that sets each one, are given in the
following table. Lengths are in um, and y is measured from the cell's bottom
edge.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Figure
     - Value
     - Rule and reason
   * - Metal1 track
     - 0.42
     - The horizontal Metal1 pitch of the kit's technology LEF. Cell heights
       are whole numbers of it, so that abutted rows keep the track grid.
   * - Height
     - 5.46 (13 tracks)
     - Between the rails there must be room for an NMOS row, a PMOS row and
       0.80 um around the well edge, which pSD.i1 and pSD.j1 (0.40 each way
       from a thick-oxide gate to the pSD edge) demand. 13 tracks leave 1.0
       and 1.9 um devices in ed_hv_inv_1.
   * - Site width
     - 0.50
     - One Metal2 pitch. c4m-flexcell needs its 1.00 um grid on thick-oxide
       devices (the Edris architecture, section 3), which is two sites, and
       klayout.db cells can use the half steps. Every cell width is a whole
       number of sites.
   * - Metal2 tracks
     - pitch 0.50, offset 0.25
     - Vertical tracks on the site centres. Mn.a (0.20) plus Mn.b (0.21) fit
       the pitch. Every signal pin must cover at least one track, which the
       LEF writer checks.
   * - Metal1 rails
     - 1.22, centred on the edge
     - VSS runs from -0.61 to 0.61 and VDD from 4.85 to 6.07, half inside
       each of two abutted rows. Other Metal1 keeps M1.e (0.22) from a rail,
       because a rail is wider than 0.3 um.
   * - NWell edge
     - 2.73
     - The same in every cell. NWell runs from there to 0.31 past the top
       edge and past both sides, so that P+Activ at the active margin meets
       NW.c1 (0.31) and the tap's NWell tie meets NW.e1 (0.24) in a cell
       checked alone. Abutted rows share NWell across the VDD edge.
   * - pSD edge
     - 2.73
     - pSD covers the PMOS half from the NWell edge to the top edge and runs
       exactly to both sides. It is not extended past the sides, because an
       overhang left 0.10 um necks where two rows met at a diagonal (pSD.a in
       the abutment check). The tap leaves a hole of at least 0.25 um2
       (pSD.l) over its NWell tie, closed inside the cell by a strip 0.31 um
       wide (pSD.a) along the top edge, so the tap is legal beside any
       cell, in either flip and at any offset of the next row. An earlier
       notch open to the top edge was closed only where the next row's
       pSD covered it, and left a 0.14 um neck when taps in neighbouring
       rows stood one site apart, as tapcell's staggered placement puts
       them. ed_hv_tap_array holds that arrangement (section 3).
   * - Tie band
     - 0 to 0.55
     - A pSD band under the VSS rail in every cell, so that the tap's
       substrate tie lies in a band that tiles along the row. N+Activ keeps
       pSD.d (0.18) from it, and an NFET gate keeps pSD.j1 (0.40).
   * - Active margin
     - 0.18
     - Activ keeps this far from the cell sides. Act.b (0.21) is met across
       every junction, and pSD.c (0.18) is met at a side where pSD ends.
   * - ThickGateOx
     - whole cell, 0.31 past it
     - The oxide covers the cell and overhangs it on every side, so that
       Activ at the active margin meets TGO.a (0.27) and abutted cells merge
       into one region (TGO.e, TGO.f, both 0.86).
   * - DigiBnd
     - the whole drawing
     - Grants the relaxed NW.c1, NW.d1, NW.e1 and NW.f1 of section 8.1.
   * - Tap pitch
     - at most 20
     - LU.a and LU.b (section 7.2 Latch-up Guidelines) allow at most 20 um
       from any P+Activ in NWell or N+Activ in PWell to a tie of its well.
       ed_hv_tap holds both ties. With taps at most 20 um apart, every active
       area lies within 20 um of a tap even at a row end, where a tap stands
       on one side only. The template refuses a larger pitch.

signoff's drc checks the cells in one flat array, in which each row cell
stands between two ed_hv_tap cells (placed.gds in build/signoff/ed_hv/drc).
The array is run through the kit's KLayout decks three times, and the kit's
maximal deck (sg13g2_maximal.drc) is one of them. The runs are given in the
following table, as read from front.log, back.log and extra.log and their
.cmd files in the same folder.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Run
     - Deck and mode
     - Rules run, as logged
     - Rules left out, as logged
   * - front
     - ihp-sg13g2.drc, table main, deep mode
     - FEOL and recommended rules, with LU.b in the 7.2 Latch-up table
     - BEOL, off-grid, angle, pin and forbidden-layer rules, and the
       pre-check rules
   * - back
     - ihp-sg13g2.drc, table main, flat mode
     - BEOL, off-grid, angle, pin, forbidden-layer and recommended rules
     - FEOL rules and the pre-check rules
   * - extra
     - sg13g2_maximal.drc, flat mode
     - 292 rule checks, each logged with its count of errors, LU.a, LU.c,
       LU.c1, LU.d and LU.d1 among them
     - None is named. LU.b is not in this deck.

LU.a, LU.c, LU.c1, LU.d and LU.d1 are therefore run by the maximal deck on
each row cell placed between taps, and LU.b is run by the front run on the
same array. No log names a density or an antenna rule. signoff's own notes
say that density rules run only on cells with density = true, which no
ed_hv cell sets, and that antenna rules are not run.

The rules quoted above come from the sections of the SG13G2 Layout Rules
given in the following table.

.. list-table::
   :header-rows: 1

   * - Rules
     - Section
   * - NW.c1, NW.e1
     - 5.1 NWell, with the values of 8.1 DigiBnd Layer
   * - Act.b
     - 5.5 Activ
   * - TGO.a, TGO.e, TGO.f
     - 5.7 ThickGateOxide
   * - pSD.a, pSD.c, pSD.d, pSD.i1, pSD.j1, pSD.l
     - 5.10 pSD
   * - Cnt.c, Cnt.f
     - 5.14 Cont
   * - M1.e
     - 5.16 Metal1
   * - Mn.a, Mn.b
     - 5.17 Metal(n=2-5)
   * - LU.a, LU.b, LU.c, LU.c1, LU.d, LU.d1
     - 7.2.2 Additional Rules for Substrate and NWell Ties

2. Pin tracks
=============

The Metal2 tracks that each signal pin covers are given in the following
table, as ``make lef`` prints them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Pin
     - Tracks covered
   * - ed_hv_inv_1
     - 1.50 (3 sites)
     - A
     - 1 (x = 0.75)
   * - ed_hv_inv_1
     - 1.50 (3 sites)
     - Y
     - 1 (x = 1.25)
   * - ed_hv_tap
     - 1.00 (2 sites)
     - none
     - none
   * - ed_hv_fill
     - 0.50 (1 site)
     - none
     - none

3. Physical cells
=================

The row is closed by two cells with no logic, which the placer puts into
every position that logic leaves. ed_hv_tap holds an NWell tie under VDD
and a substrate tie under VSS, and is placed by tapcell at most 20 um
apart (section 1). ed_hv_fill is one site wide and holds the template's
frame alone: the rails, NWell, the pSD of the PMOS half, the tie band,
ThickGateOx and DigiBnd, all running across the cell from side to side.
Every gap of any number of sites can therefore be closed, so NWell stays
one strip along the row and pSD and ThickGateOx stay unbroken. An open
gap would leave NWell islands with no tie and break TGO.e, pSD.b, NW.b and
LU.a. ed_hv_fill is the library's filler (``FILL_CELLS`` of the flow in
flow/ed_hv/config.mk).

ed_hv_tap_array is not a library cell. It is three rows of ten sites, with
the middle row flipped, so that the lower pair of rows shares VDD and the
upper pair shares VSS. Each row holds two taps and is packed with
ed_hv_fill. Every tap of the middle row stands one site right of a tap in
each neighbouring row, or one site left, with one tap of each row mirrored
in x. signoff lists the array with ``row = false`` (LEF CLASS BLOCK, a
schematic of ports only), so its drc and lvs run on it while the abutment
and routed checks leave it out. The fault
``tests/faults/tap_open_notch.patch`` opens the tap's pSD hole to the top
edge again, and signoff's drc must then fail the array on pSD.a.

4. Inverter trials
==================

ed_hv_inv_1 was drawn two ways on this template, and the smaller clean one
is kept. The outcomes are given in the following table beside the kit's
inverter.

.. list-table::
   :header-rows: 1
   :widths: 28 18 12 42

   * - Trial
     - Size (um)
     - Area (um2)
     - Outcome and the run that gave it
   * - c4m-flexcell inv_x1 on the ed_hv canvas
     - 2.00 x 5.46
     - 10.92
     - Clean in the kit's DRC deck with density off, but its output pin
       (x 0.98 to 1.19) covers no Metal2 track (``make trial``,
       build/trial/report.txt).
   * - c4m-flexcell stock 3.3 V inv_x1, for comparison
     - 2.00 x 5.53
     - 11.06
     - Clean in the kit's DRC deck with density off. Its height is off the
       ed_hv track grid (``python -m edris.flexcell --stock --drc``).
   * - klayout.db ed_hv_inv_1 (kept)
     - 1.50 x 5.46
     - 8.19
     - drc, abutment, lvs, pex, lef and original pass (``signoff run
       signoff/ed_hv.toml``, figure ed_hv_inv_1.area_um2).
   * - kit sg13g2_inv_1, thin oxide
     - 1.44 x 3.78
     - 5.4432
     - The area in the kit's typ_1p20V_25C Liberty.

The kept inverter is 1.50 times the kit's area, and the c4m-flexcell one is
2.01 times. 1.50 um is the narrowest width the rules allow on this site. A
one-finger thick-oxide device needs a source contact, a 0.45 um gate and a
drain contact with Cnt.f (0.11) on either side of the gate, 0.83 um between
contact centres, plus Cnt.c and the active margin on each side. That is
more than two sites.
