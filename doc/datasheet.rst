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
2026-12-20 from views/liberty of commit 96dc15e (the Liberty of the ``make
views`` run on that tree) by this command.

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

ed_hv_nor2_1 is 4.00 um wide against its 2.5 um target. A drive-1 PMOS stack needs 3.8 um devices, while Act.b to the flipped row above holds the PMOS row to 2.225 um, so each stack is two fingers and the cell has five columns and four gates like ed_hv_inv_4.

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
