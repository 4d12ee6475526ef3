=====================
ed_hv cell datasheet
=====================

This datasheet gives the measured figures of the ed_hv cells. The cells'
functions, sizes and drawing methods are listed in the README, and the
characterisation method in doc/characterisation.rst.

1. ed_hv_hdrsw_8 header switch
==============================

ed_hv_hdrsw_8 connects a swept low-voltage supply (VIN) to a gated
structure (VVDD) while EN is high. It is one sg13_hv_nmos of eight
1.0/0.45 um fingers, with its drain on VIN, its source on VVDD, its gate on
EN and its body on the substrate. EN is driven from the always-on rows, so
the gate sits at VAON. The cell is 15 sites wide and keeps the template's
rails, NWell strip and pSD, so a row runs through it unbroken. Its NWell
holds no device and is tied to VDD by the row's taps.

1.1 Pins
--------

The pins are given in the following table. Every signal pin is a Metal1
shape that covers at least one Metal2 track.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - EN
     - input
     - closes the switch when high (at VAON)
   * - VIN
     - inout
     - the swept supply, 0.2 to 1.32 V
   * - VVDD
     - inout
     - the gated supply of the structure
   * - VDD, VSS
     - power, ground
     - row rails. VDD ties the NWell strip, VSS the substrate through the
       taps.

1.2 On-resistance
-----------------

The on-resistance is taken with EN at the corner's VAON and 10 mV across
the closed switch, on the netlist that ``signoff extract`` writes. The
figures in the following table come from ``signoff run
signoff/ed_hv.toml`` of 2026-12-20 (its ``spec/values.csv``), on the tree
that added this page. The limit is 1000 ohm at every point.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - VIN 0.2 V
     - VIN 0.4 V
     - VIN 1.2 V
     - VIN 1.32 V
   * - typ_3p30V_25C
     - 194 ohm
     - 205 ohm
     - 295 ohm
     - 322 ohm
   * - slow_3p00V_125C
     - 312 ohm
     - 340 ohm
     - 599 ohm
     - 694 ohm

The highest VIN at which the closed switch stays at or below 1000 ohm is
1.54 V at slow_3p00V_125C, from the same run. At typ_3p30V_25C the bench
prints 2.02 V (``signoff sim signoff/ed_hv.toml hdrsw``, 2026-12-20), a
figure that no row judges.

Two figures are held to second sources in
``tests/figures/test_hdrsw_8_figures.py``. The on-resistance at VIN 0.4 V
(typical) must agree within 10 % with the reciprocal slope of a 0 to 20 mV
DC sweep on the same netlist, and the bench run at VIN equal to its own
reach at the slow corner must print 1000 ohm within 2 %. The test's slope
deck, run with ngspice on 2026-12-20, gave 205.2 ohm against the bench's
205.5 ohm, and ``signoff sim`` at the slow corner with VIN at 1.53812 V
gave 999.97 ohm.

The extraction holds capacitance only, so the figures leave out the
resistance of the Metal1 combs and the contacts. signoff's resistance
extraction (``parasitics = "rc"``) stops on this cell, because the cell
alone has no substrate tie and Magic then finds the transistors' body
unconnected. A hand estimate with the kit's typical interconnect
technology file (Metal1 0.110 ohm per square, 17 ohm per contact to Activ)
puts the left-out part near 6 ohm. The contacts take about 2.8 ohm (three
per column, four VIN columns and the VVDD columns in parallel), and the
two 0.20 um combs about 1.4 ohm each when the route meets them at one end.
That is 3 % of the lowest figure above and 1 % of the highest.

1.3 Off current
---------------

The off current is the current into VIN with EN low, VIN at 1.32 V and
VVDD at 0. The figures in the following table come from the same signoff
run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Current
     - Limit
     - Row
   * - typ_3p30V_25C
     - 0.32 pA
     - 5 pA
     - hdrsw_off_typ
   * - slow_3p00V_125C
     - 37.5 pA
     - 200 pA
     - hdrsw_off_slow
   * - typical devices at 125 C
     - 159 pA
     - 500 pA
     - hdrsw_off_hot

Fast devices at 125 C are not simulated for the header, because no ed_hv
corner holds them.

1.4 Capacitance and leakage
---------------------------

The Liberty figures are given in the following table. They come from the
``make charz`` run of 2026-12-20 on the tree that added this page, copied
into ``views/liberty``. VIN and VVDD are taken with the switch open.
Leakage is the power of every source at 1.32 V on VIN, with VVDD at 0
(EN low) or 1.32 V (EN high).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_3p30V_25C
     - slow_3p00V_125C
   * - EN capacitance
     - 18.07 fF
     - 17.16 fF
   * - VIN capacitance
     - 4.14 fF
     - 4.27 fF
   * - VVDD capacitance
     - 5.24 fF
     - 5.40 fF
   * - leakage, EN low
     - 0.428 pW
     - 49.5 pW
   * - leakage, EN high
     - 0.0080 pW
     - 0.461 pW

1.5 Area
--------

The cell is 7.50 by 5.46 um, which is 40.95 um2. The kit has no header
cell to compare with.

2. ed_hv_dfrbp_1 flip-flop
==========================

ed_hv_dfrbp_1 is a rising-edge D flip-flop with an active-low clear
(RESET_B) and both outputs (Q and Q_N). Its constraints are taken at the
push-out bound of doc/characterisation.rst (section 4). Each value is the
least offset at which Q takes its level with a delay at most 10 % above
the delay with the constrained pin clear of the edge, so a path that just
meets it arrives no later than the CLK to Q table says.

2.1 Minimum pulse widths
------------------------

Every pulse reaches its rail before it returns, so no pulse is narrower
than its ramp (the slew divided by 0.6). An entry marked "ramp" is the
ramp itself: a pulse as wide as its ramp already meets the bound, and the
flip-flop needs no wider one at that slew. The widths in ns are given in
the following table, from ``make charz`` of 2026-12-20 on commit 4523368.
The ``make views`` run of commit 96dc15e, whose Liberty is the committed
one, gave the same widths to the third decimal. Its report
(``build/charz/report.txt``) lists the entries limited by the ramp.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 14 14 16

   * - Pulse
     - Corner
     - 0.02 ns
     - 0.17 ns
     - 0.5 ns
     - 1.5 ns
   * - CLK high
     - typ_3p30V_25C
     - 0.190
     - 0.283 (ramp)
     - 0.833 (ramp)
     - 2.500 (ramp)
   * - CLK high
     - slow_3p00V_125C
     - 0.286
     - 0.313
     - 0.833 (ramp)
     - 2.500 (ramp)
   * - CLK low
     - typ_3p30V_25C
     - 0.385
     - 0.426
     - 0.833 (ramp)
     - 2.500 (ramp)
   * - CLK low
     - slow_3p00V_125C
     - 0.658
     - 0.658
     - 0.833 (ramp)
     - 2.500 (ramp)
   * - RESET_B low
     - typ_3p30V_25C
     - 0.268
     - 0.302
     - 0.833 (ramp)
     - 2.500 (ramp)
   * - RESET_B low
     - slow_3p00V_125C
     - 0.424
     - 0.466
     - 0.833 (ramp)
     - 2.500 (ramp)

3. Cells against sg13g2_stdcell
===============================

Every ed_hv cell is set beside its counterpart in the kit's sg13g2_stdcell
library. The ed_hv figures are at 3.3 V on thick-oxide devices
(typ_3p30V_25C), and the kit's at 1.2 V on thin-oxide devices (the kit's
typ_1p20V_25C Liberty). The area ratio is therefore the cost of thick
oxide, and the two delays are not a comparison of like drive.

3.1 Stated point
----------------

Every delay is taken at an input slew of 0.06 ns and an output load of
0.008 pF. The point is a grid entry of the ed_hv tables and lies inside
the kit's (0.0186 to 2.5074 ns and 0.001 to 0.3 pF), where it is
interpolated bilinearly. It is realistic for both libraries. An
ed_hv_inv_1 driving 8 fF gives output slews of 0.045 to 0.063 ns, and
sg13g2_inv_1 gives 0.038 to 0.048 ns. The load is about one ed_hv_inv_1
input (6.7 fF) or three sg13g2_inv_1 inputs (2.9 fF).

A delay is the greater of cell_rise and cell_fall over every timing arc
from the inputs in the Arc column to the output. The parenthesis names the
output edge that gives it and, for a cell of several inputs, the input.
The flip-flop's figure is its CLK to Q arc alone.

3.2 Area and delay
------------------

The width is the cell's sites times the 0.50 um site. The area is the
Liberty's, checked against the width times the 5.46 um height. ed_hv_tie
gives both levels, so its ratio is taken against sg13g2_tiehi and
sg13g2_tielo together.

The figures are given in the following table, followed by the sentences
that the command prints on each width target. They were generated on
2026-12-20 by this command, from the views/liberty of the ``make views``
run on the tree that added ed_hv_xor3_1. That run left every table of the
other cells as it was in commit 96dc15e, whose Liberty gave their rows.

.. code-block:: sh

   python -m edris.datasheet \
       --liberty views/liberty/ed_hv_typ_3p30V_25C.lib \
       --kit-liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
       --slew 0.06 --load 0.008

.. list-table::
   :header-rows: 1
   :widths: 15 7 7 17 10 6 12 13 13

   * - Cell
     - Width (um)
     - Area (um2)
     - Kit cell
     - Kit area (um2)
     - Ratio
     - Arc
     - ed_hv 3.3 V (ns)
     - Kit 1.2 V (ns)
   * - ed_hv_inv_1
     - 1.50
     - 8.19
     - sg13g2_inv_1
     - 5.44
     - 1.50
     - A to Y
     - 0.0735 (rise)
     - 0.0547 (rise)
   * - ed_hv_inv_4
     - 4.00
     - 21.84
     - sg13g2_inv_4
     - 10.89
     - 2.01
     - A to Y
     - 0.0411 (rise)
     - 0.0306 (rise)
   * - ed_hv_buf_2
     - 3.50
     - 19.11
     - sg13g2_buf_2
     - 9.07
     - 2.11
     - A to X
     - 0.1211 (fall)
     - 0.0898 (fall)
   * - ed_hv_nand2_1
     - 4.00
     - 21.84
     - sg13g2_nand2_1
     - 7.26
     - 3.01
     - A, B to Y
     - 0.0961 (A, rise)
     - 0.0793 (B, fall)
   * - ed_hv_nor2_1
     - 4.00
     - 21.84
     - sg13g2_nor2_1
     - 7.26
     - 3.01
     - A, B to Y
     - 0.0844 (A, rise)
     - 0.0967 (A, rise)
   * - ed_hv_mux2_1
     - 6.00
     - 32.76
     - sg13g2_mux2_1
     - 18.14
     - 1.81
     - A0, A1, S to X
     - 0.2994 (S, fall)
     - 0.1770 (S, fall)
   * - ed_hv_xor3_1
     - 13.00
     - 70.98
     - sg13g2_xor2_1
     - 14.52
     - 4.89
     - A, B to X
     - 0.5101 (A, fall)
     - 0.1331 (A, rise)
   * - ed_hv_dfrbp_1
     - 16.00
     - 87.36
     - sg13g2_dfrbp_1
     - 52.62
     - 1.66
     - CLK to Q
     - 0.5055 (rise)
     - 0.2284 (rise)
   * - ed_hv_tie
     - 1.50
     - 8.19
     - sg13g2_tiehi and sg13g2_tielo
     - 7.26 + 7.26
     - 0.56
     - none
     - none
     - none
   * - ed_hv_tap
     - 1.00
     - 5.46
     - none (the kit has no tap cell)
     - none
     - none
     - none
     - none
     - none
   * - ed_hv_fill
     - 0.50
     - 2.73
     - sg13g2_fill_1
     - 1.81
     - 1.50
     - none
     - none
     - none
   * - ed_hv_hdrsw_8
     - 7.50
     - 40.95
     - none (the kit has no header switch)
     - none
     - none
     - none
     - none
     - none

ed_hv_inv_4 is 4.00 um wide, within its 4.0 um target.

ed_hv_buf_2 is 3.50 um wide against its 3.0 um target. Its four contact columns and three gates need 3.15 um at Cnt.a, Cnt.f, Gat.a3 and the 0.18 um Activ margin, which rounds up to seven sites.

ed_hv_nand2_1 is 4.00 um wide against its 2.5 um target. A drive-1 NMOS stack needs 2.0 um devices, while pSD.j1 from the tie band holds the NMOS row to 1.38 um, so each stack is two fingers and the cell has five columns and four gates like ed_hv_inv_4.

ed_hv_nor2_1 is 4.00 um wide against its 2.5 um target. A drive-1 PMOS stack needs 3.8 um devices, while pSD.i1 from the pSD's edge at the cell top holds the PMOS row to 1.93 um, so each stack is two fingers and the cell has five columns and four gates like ed_hv_inv_4.

ed_hv_tie is 1.50 um wide, within its 1.5 um target.

The width targets are 4.0 um for ed_hv_inv_4, 3.0 um for ed_hv_buf_2,
2.5 um for ed_hv_nand2_1 and ed_hv_nor2_1, and 1.5 um for ed_hv_tie. Drive 1
means the devices of ed_hv_inv_1 scaled for a series stack, so that the
worst pull-up and pull-down match it.

Two figures are held to second sources in
``tests/figures/test_datasheet_figures.py``. The ed_hv_inv_1 delay must
equal the cell_rise grid entry read from the Liberty (0.073473 ns, against a
cell_fall of 0.0578 ns), and the sg13g2_inv_1 delay must equal a bilinear
interpolation written out by hand from four entries of the kit's cell_rise
table (0.05475 ns). The same test checks that the table above is the
command's output on the committed Liberty.

4. ed_hv_xor3_1 three-input XOR
===============================

ed_hv_xor3_1 gives X = A ^ B ^ C in one complementary stage, fed by three
input inverters that give AN, BN and CN. Each network of the stage holds
four branches of three devices in series, one branch for each input state
that drives X to that network's rail. The cell has 30 transistors, six in
the inverters and 24 in the stage. The hand-written schematic is
``cells/ed_hv/ed_hv_xor3_1.spice``.

4.1 Circuit
-----------

The branches are given in the following table. Each row is one branch of
the drawn order, and its NMOS and PMOS sit on the same three gates.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Gates
     - Between
     - NMOS pulls X low for ABC
     - PMOS pulls X high for ABC
   * - AN, BN, CN
     - VSS or VDD and X
     - 000
     - 111
   * - AN, B, C
     - X and VSS or VDD
     - 011
     - 100
   * - A, BN, C
     - VSS or VDD and X
     - 101
     - 010
   * - A, B, CN
     - X and VSS or VDD
     - 110
     - 001

The devices follow section 6.3 of the thesis on Two-Phase Dynamic
Ultra-Low Voltage logic, which sizes its XOR3 with the least NMOS and a
PMOS strengthened to match it. Every NMOS is 0.30/0.45 um, the least
thick-oxide width of the kit, and every PMOS 1.10/0.45 um. A three-device
stack of 1.10 um PMOS conducts 1.0001 times the current of the NMOS stack
with VDD across each and every gate on, at tt, 25 C and 3.3 V
(``benches/probes/xor3_pmos_match.sp``, run with ngspice on 2026-12-20).
Note that the same probe shows the match reversing below threshold. At
0.4 V the 1.10 um PMOS stack conducts 5.9 times the NMOS stack, and at
0.2 V 7.9 times, and even a 0.30 um PMOS stack conducts 3.4 and 4.7 times.
No PMOS width matches the NMOS there, so the match is taken at the
library's nominal supply.

The form was chosen because every path from X to a rail is exactly three
devices in both networks and in all eight input states, so the sizing rule
gives the same pull-up and pull-down in every state. The two networks
hold the same four sets of gate signals, so one gate poly serves an NMOS
and a PMOS, and no node inside a branch needs a contact. Two other static
forms were set aside. Sharing the A and AN devices between two branches
saves four devices, but joins two branches at an inner node in each
network, which then needs a contact and a Metal1 strap in both rows. Two
cascaded XOR2 stages need 24 devices, but put four stages (inverter, XOR2,
inverter, XOR2) between A and X rather than two. The thin-oxide twin
ed_lv_xor3_1 is to keep the same 30-device circuit and branch order.

4.2 Layout
----------

The cell is 13.00 by 5.46 um (26 sites), which is 70.98 um2. It is drawn
by ``edris/xor3_cells.py`` as a gate matrix. Every gate poly crosses both
rows, so each of the 15 gate columns carries one NMOS and one PMOS of the
same signal. The NMOS row lies on pSD.j1 from the tie band, and the PMOS
row stops 0.40 um below the top edge, where pSD.i1 meets the pSD that ends
at the cell top. The signals join their gates on five Metal1 tracks
between the rows. AN's track stops left of where CN's starts, so the two
share one. The output's NMOS columns join in a strap above the NMOS row and
its PMOS columns in a strap below the PMOS row, and a poly jumper above the
middle supply column joins the two straps under the tracks. The B
inverter reaches its tracks through a poly jumper above its output column
in the same way. The A and C inverters sit at the cell sides, where their
output columns join both rows in Metal1. The width is set by the 15 gates,
the Gat.b1 spacing (0.25 um) inside each three-device run, the Gat.b
spacing (0.18 um) around the two jumpers, and an Activ break (Act.b)
between the B inverter and the stage.

4.3 Pins
--------

The pins are given in the following table. Each is a Metal1 shape that
covers a Metal2 track with room for a whole Via1.

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 36

   * - Pin
     - Direction
     - Shape
     - Metal2 tracks covered (um)
   * - A
     - input
     - pad on the A inverter's gate, above the NMOS row
     - 0.75
   * - B
     - input
     - pad on the B inverter's gate, below the PMOS row
     - 1.25
   * - C
     - input
     - pad on the C inverter's gate, above the NMOS row
     - 12.25
   * - X
     - output
     - the output strap above the NMOS row
     - 5.25 to 9.25 (nine tracks)

4.4 Delay
---------

Section 3 sets the cell beside sg13g2_xor2_1, the nearest kit cell. The
kit cell has no third input, so the delay is taken over A and B alone.
The cell is slow by design, with the least NMOS in a three-device stack.
Its rising output transition at the slow corner, from A with a 0.06 ns
input slew, is 1.41 ns at 0.022 pF and 3.16 ns at 0.06 pF (views/liberty
of the run of section 4.5). It therefore
passes the 1.5 ns max_transition below the 0.06 pF max_capacitance that
the Liberty gives every output. STA reports such a load as a slew
violation, and the cell's output pin does not yet carry a max_capacitance
of its own.

The heaviest pilots of this cell do not settle in 10 ns, so its tables
take the characteriser's doubled pilot windows (doc/characterisation.rst,
section 2). They make the cell the costliest combinational one to
characterise.

4.5 Leakage
-----------

The leakage_power of every input state is given in the following table, at
both corners. The last row gives the greatest and every state within 1 %
of it. The figures come from the ``make views`` run of 2026-12-20 on the
tree that added this section, and the table is the output of ``python -m
edris.datasheet --leakage ed_hv_xor3_1`` on both files of views/liberty.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - State (when)
     - typ_3p30V_25C (pW)
     - slow_3p00V_125C (pW)
   * - !A&!B&!C
     - 1.59
     - 338
   * - !A&!B&C
     - 1.13
     - 126
   * - !A&B&!C
     - 1.12
     - 126
   * - !A&B&C
     - 2.15
     - 436
   * - A&!B&!C
     - 1.13
     - 126
   * - A&!B&C
     - 2.16
     - 436
   * - A&B&!C
     - 2.15
     - 436
   * - A&B&C
     - 1.69
     - 224
   * - greatest
     - 2.16 (!A&B&C, A&!B&C, A&B&!C)
     - 436 (!A&B&C, A&!B&C, A&B&!C)

The three states with one input low leak most, and the three with two
inputs low least. ``tests/figures/test_xor3_1_figures.py`` holds the
typical figure of !A&B&C to a DC operating point that a deck written apart
from the characteriser takes on the extracted netlist
(``tests/cases/charz/xor3_1_leakage_point.sp``), within 25 %. The deck,
run with ngspice on 2026-12-20, gave 2.15455 pW against the Liberty's
2.15461 pW.
