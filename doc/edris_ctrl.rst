========================
edris_ctrl control block
========================

edris_ctrl is the always-on control of the Edris die. A six-bit scan chain
of ed_hv_dfrbp_1, clocked by SCAN_CLK, feeds an update register through
ed_hv_mux2_1 hold multiplexers, so the enables of the test structures
change only on a LOAD cycle. Each structure enable is its own update bit
ANDed with a master enable bit. Three of the enables close ed_hv_hdrsw_8
headers inside the block through an ed_hv_nand2_1 and an ed_hv_inv_4
driver, whose VIN and VVDD are block pins, and two leave the block as logic
enables from an ed_hv_nor2_1 each. A tree of three ed_hv_xor3_1 gives the
parity of the update register on PARITY. SCAN_CLK reaches the flip-flops
through a clock tree of ed_hv_buf_2. The RTL is ``rtl/edris_ctrl.v``. The
block is placed and routed on ed_hv rows by ``make block`` and is the routed
block of ``signoff/ed_hv.toml``.

1. Pins
=======

The block's pins are given in the following table. VDD and VSS are the
power grid's pins on Metal4 and are not in the RTL.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pin
     - Direction
     - Function
   * - SCAN_CLK
     - input
     - scan clock, 10 MHz. The chain shifts and the update register loads on
       its rising edge.
   * - RESET_B
     - input
     - asynchronous reset, active low. Clears the update register and
       SCAN_OUT, so every enable is off. The chain has no reset.
   * - SCAN_IN
     - input
     - serial data into bit 0 of the chain
   * - LOAD
     - input
     - while high at a rising edge of SCAN_CLK, the update register takes
       the chain's contents
   * - SCAN_OUT
     - output
     - bit 5 of the chain, retimed on the falling edge of SCAN_CLK
   * - PARITY
     - output
     - XOR of the six update bits, 0 after reset
   * - EN_RING_HV
     - output
     - logic enable of ring_hv (bits 3 and 5)
   * - EN_SHIFT_64
     - output
     - logic enable of shift_64 (bits 4 and 5)
   * - VIN_RING_LV, VVDD_RING_LV
     - inout
     - swept supply and gated supply of ring_lv, through u_hdr_ring_lv
   * - VIN_XOR3_LV, VVDD_XOR3_LV
     - inout
     - swept supply and gated supply of xor3_lv, through u_hdr_xor3_lv
   * - VIN_XOR3_HV, VVDD_XOR3_HV
     - inout
     - swept supply and gated supply of xor3_hv, through u_hdr_xor3_hv
   * - VDD, VSS
     - power, ground
     - VAON and ground of the ed_hv rows

2. Register map
===============

The update register holds one enable per structure and the master enable,
as given in the following table. Every bit resets to 0 (off). A structure
is enabled while its own bit and bit 5 are both 1. A header's enable drives
the EN pin of its ed_hv_hdrsw_8 through ed_hv_inv_4, so it closes the
header and connects VIN to VVDD. The logic enables are the NOR of the two
bits' inverted outputs (Q_N), so they need no inverter.

.. list-table::
   :header-rows: 1
   :widths: 8 18 30 44

   * - Bit
     - Enable
     - Drives
     - Structure
   * - 0
     - ring_lv
     - EN of u_hdr_ring_lv
     - sg13g2_inv_1 ring on VRLV
   * - 1
     - xor3_lv
     - EN of u_hdr_xor3_lv
     - ed_lv_xor3_1 array on VXLV
   * - 2
     - xor3_hv
     - EN of u_hdr_xor3_hv
     - ed_hv_xor3_1 array on VXHV
   * - 3
     - ring_hv
     - EN_RING_HV
     - ed_hv_inv_1 ring on VRHV, enabled by logic
   * - 4
     - shift_64
     - EN_SHIFT_64
     - 64-stage shift register on VSR, enabled by logic
   * - 5
     - master
     - every enable above
     - none

3. Operation
============

The tester holds LOAD low and shifts six bits in on SCAN_IN, bit 5 first,
one bit on each rising edge of SCAN_CLK. The enables do not move while the
chain shifts. It then holds LOAD high for one rising edge, at which the
update register takes the chain's contents and every enable changes
together. The chain shifts at that edge as well. A pattern that differs
from the loaded one only in bit 5 switches every structure off, or back on,
while the structure bits keep their values.

SCAN_OUT carries bit 5 of the chain from the falling edge of SCAN_CLK, so a
tester that samples on the rising edge sees half a period of hold. Sampled
at the LOAD edge and at the five rising edges after it, SCAN_OUT gives the
loaded bits 5 down to 0, which reads the pattern back. RESET_B low clears
the update register and SCAN_OUT at once, with or without the clock. The
chain holds data only until the next LOAD, so it has no reset and keeps
shifting while RESET_B is low. Its contents after power-up are unknown until
six bits have been shifted in.

PARITY gives the parity of the update register, which lets a tester check a
load without shifting the pattern out. Two ed_hv_xor3_1 take bits 2 to 0 and
bits 5 to 3, and a third combines their outputs, with its C input tied low
because ed_hv has no two-input XOR. PARITY is combinational from the update
register. It changes only after a LOAD edge or when RESET_B falls, and it
does not move while the chain shifts.

4. Verification of the RTL
==========================

``rtl/edris_ctrl_tb.v`` is a self-checking Icarus Verilog bench. It resets
the block and checks every enable off, shifts a pattern in, checks that no
enable moves before LOAD, loads it and checks each enable by name, and reads
the pattern back on SCAN_OUT. PARITY is checked against the XOR of the
loaded pattern after every LOAD, after each shift before the next LOAD and
after the read-back, and must be 0 during and after a reset. A header counts
as closed when VVDD follows VIN at both levels, and as open when VVDD
floats. The bench keeps a model of the chain, which shifts during reset as
the block's does, and checks SCAN_OUT against it at every rising edge. A bit
that the model does not know (the chain before six bits have gone in) must
be unknown in the block as well. The patterns are 110110 and 101001 without
a reset between them, 010110 and 011111 with the master enable clear, a
walking one under the master enable followed by the master enable alone, and
a walking zero under it, with resets in between, so that any two crossed
bits differ in some pattern. The bench ends with one line,
``edris_ctrl_tb: PASS`` or ``edris_ctrl_tb: FAIL (N errors)``.

``tests/test_ctrl_rtl.py`` runs the bench with the Verilog models of the
instantiated cells (views/verilog), on the RTL, where it must pass, and on
copies of ``rtl/`` with a planted bug applied, where it must fail. The
planted bugs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Patch in tests/faults
     - Bug
   * - ctrl_enable_swap.patch
     - crosses the update bits behind EN_RING_HV and EN_SHIFT_64
   * - ctrl_parity_flip.patch
     - inverts update bit 0 at its input to the parity tree, so that every
       error the bench reports names PARITY

5. Implementation
=================

5.1 Synthesis
-------------

Yosys maps the RTL with the ed_hv typical Liberty (``flow/edris_ctrl/synth.ys``).
The decode gates, the header drivers and the parity tree are instantiated in
the RTL, as the headers are, so that their cells are the ones chosen. The
flip-flops are mapped by dfflibmap, which takes the inverted update bits of
the logic enables from Q_N, and the hold multiplexers and the inverter of
the falling-edge clock by a one-to-one map (``flow/ed_hv/gates_map.v``). ABC
is not needed. The chain's flip-flops have RESET_B tied high and the last
ed_hv_xor3_1 of the parity tree has C tied low. The hilomap pass gives every
constant pin its own ed_hv_tie, and the netlist must hold no constant after
that, which ``scripts/block.sh`` checks.

5.2 Platform
------------

``scripts/block.sh`` assembles the ORFS platform in build/platform/ed_hv
from flow/ed_hv (config.mk, make_tracks.tcl, pdn.tcl, tapcell.tcl), the
kit's technology LEF and KLayout layer files, ORFS's RC and extraction
rules of ihp-sg13g2, and the built cell LEF, GDS and Liberty. The site LEF
and every row cell's LEF are joined into one file, because ORFS reads a
single cell LEF, and the copied .lyt names its layer map by an absolute
path, because the GDS merge looks for the map under FLOW_HOME otherwise.

The platform's figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Value
   * - Tracks
     - Metal1 at 0.42 um from 0, so the rails lie on tracks. Metal2 to
       Metal5 at 0.50 um from 0.25, on the cells' Metal2 grid.
   * - Signal layers
     - Metal2 to Metal5
   * - Power grid
     - Metal1 follow-pins 1.22 um wide over the cells' rails, and Metal4
       straps 1.60 um wide, 20 um apart for each net, VSS at x = 10, 30, 50
       and 70 um and VDD at 20, 40 and 60 um, connected straight down to Metal1
       and carried to the die edge as the block's supply pins
   * - Taps
     - ed_hv_tap by tapcell with ``-distance 10``, which puts a tap every
       20 um in each row and shifts alternate rows by 10 um
   * - Row ends
     - ed_hv_fill at both ends of every row (tapcell's end cap), because
       the P+ active of ed_hv_dfrbp_1 and ed_hv_mux2_1 lies 0.105 um inside
       their side and relies on the neighbour's pSD for the 0.18 um of
       pSD.c
   * - Buffers and ties
     - ed_hv_buf_2 for port buffers, repair and the clock tree
       (MIN_BUF_CELL_AND_PORTS, CTS_BUF_LIST), ed_hv_tie L_HI and L_LO for
       TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT
   * - Filler
     - ed_hv_fill in every site that no other cell takes
   * - Floorplan
     - die 80.00 by 81.90 um, core 70.00 by 70.98 um from (5.00, 5.46),
       13 rows of 140 sites, placement density 0.55, OR_SEED 7

5.3 Flow steps
--------------

``make block`` runs every ORFS step from the synthesised netlist. The
floorplan gives each tie its own instance beside its load
(repair_tie_fanout), global placement is timing-driven and buffers the
logic ports, repair_design fixes slew and capacitance, clock_tree_synthesis
builds the SCAN_CLK tree of ed_hv_buf_2, and repair_timing runs after CTS
and after global routing. Only antenna repair is left out
(SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT), because ed_hv has no
antenna diode. The six VIN and VVDD nets are marked dont_touch before the
floorplan (``flow/edris_ctrl/dont_touch.tcl``). Each joins an inout port to
an inout header pin, for which repair_design stops after global routing
(RSZ-0074, no tree can be built from the routes), and they carry supplies
that must not be buffered in any case.

5.4 Contents
------------

The figures in this section and the next come from ``make block`` on
2026-12-21 at commit 1efa6ca, which takes each input's capacitance in its
greatest side state, with the views/liberty of its ``make views`` run.
The routed block holds the cells in the following table, counted in its
final netlist (6_final.v) and, for taps and fillers, in its final DEF.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Cell
     - Count
     - Use
   * - ed_hv_dfrbp_1
     - 13
     - six chain bits, six update bits, SCAN_OUT
   * - ed_hv_mux2_1
     - 6
     - hold multiplexers of the update register
   * - ed_hv_nand2_1
     - 3
     - header enables, each bit with the master enable
   * - ed_hv_inv_4
     - 3
     - header gate drivers
   * - ed_hv_nor2_1
     - 2
     - logic enables, from the Q_N of each bit and of the master enable
   * - ed_hv_xor3_1
     - 3
     - parity tree of the update register
   * - ed_hv_buf_2
     - 14
     - clock tree (3), a dummy load that CTS placed on the lighter branch
       of the tree to balance it (1), port buffers of LOAD, RESET_B,
       SCAN_IN and the four outputs (7), and three that repair_design put
       on the fanout of RESET_B, LOAD and the master enable bit
   * - ed_hv_inv_1
     - 1
     - clock of the falling-edge SCAN_OUT flip-flop
   * - ed_hv_tie
     - 7
     - RESET_B of the chain's flip-flops (L_HI), one tie each, and the
       parity tree root's spare input (L_LO)
   * - ed_hv_hdrsw_8
     - 3
     - headers of ring_lv, xor3_lv and xor3_hv
   * - ed_hv_tap
     - 45
     - well taps
   * - ed_hv_fill
     - 933
     - filler

The cells other than fillers cover 2,422 um2, 49 % of the core (the flow's
6_report.log). ``flow/check_rows.tcl`` fails the stage when
check_placement finds a fault or any site of a row is left empty.

6. Timing
=========

OpenSTA times the routed netlist with the parasitics that the flow extracts
(6_final.spef) at both corners of ed_hv, each with its own Liberty
(``flow/sta.tcl``). SCAN_CLK runs at 10 MHz (100 ns). The inputs and
outputs have 20 ns of external delay each, the inputs are driven by
ed_hv_inv_1 and the outputs carry 5 fF. The six VIN and VVDD pins carry
supplies and are not timed. The clock reaches the flip-flops through its
tree and is taken as propagated.

The worst slacks and the clock tree are given in the following table, from
``flow/edris_ctrl/timing.txt``, which ``make block`` writes and compares
with the committed copy on every run. The latency of a sink is the arrival
of the rising edge at its CLK pin less the time of the SCAN_CLK edge that
sends it. The skew is the spread of latency over all 13 sinks, and the
slew is the greatest rising or falling slew at any of them.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - typ_3p30V_25C
     - slow_3p00V_125C
   * - Setup slack (ns)
     - 28.958 at SCAN_OUT
     - 28.400 at SCAN_OUT
   * - Hold slack (ns)
     - 0.494 at D of shift_q_ed_hv_dfrbp_1_Q
     - 0.759 at D of shift_q_ed_hv_dfrbp_1_Q
   * - Clock skew (ns)
     - 0.074
     - 0.105
   * - Clock slew at the sinks (ns)
     - 0.142
     - 0.223
   * - Latency of the rising-edge sinks (ns)
     - 0.347 to 0.355
     - 0.529 to 0.540

Setup has a wide margin because the paths are one flip-flop long at a
period set by the tester. PARITY is timed with the other outputs, and its
path through the two levels of the parity tree is not the worst. The tree
is two levels of ed_hv_buf_2, a root buffer and one buffer for each
branch. One branch drives seven flip-flops, and the other five, the
inverter of the SCAN_OUT flip-flop and the dummy load, so the 12
rising-edge sinks lie within 8 ps (typical) and 11 ps (slow) of each
other. The skew is that of the SCAN_OUT flip-flop, whose clock passes the
inverter of the falling edge as well and arrives 74 ps (typical) and
105 ps (slow) after the earliest of the others. Its paths start or end
half a period away from the chain's edges, so that skew reaches no hold
check. The worst hold path runs from shift_q_ed_hv_dfrbp_1_Q_4 on the
branch of seven to shift_q_ed_hv_dfrbp_1_Q on the other, which takes
SCAN_CLK 6 ps (typical) and 10 ps (slow) later, so its margin is the
flip-flop's clock-to-Q less its hold time and that skew.

The design rules are met at both corners. The largest capacitance against
its limit is 0.044 pF on the output of the clock tree's branch buffer
clkbuf_1_1_0_SCAN_CLK (0.060 pF limit), and the largest slew 1.139 ns, at
the output of the parity tree's low ed_hv_xor3_1 (1.5 ns limit). SCAN_CLK
drives only the root buffer and RESET_B only its port buffer, and the
design rules above hold both within the 0.06 pF max_capacitance of their
modelled ed_hv_inv_1 driver.

``tests/test_ctrl_timing.py`` takes the clock-to-Q delay of the worst setup
and hold paths, the hold time of the hold path and the delay of the hold
path's first clock buffer again from the Liberty tables, by bilinear
interpolation at the slews and loads that the report prints, and holds each
to within 2 % or 2 ps of the report. It also checks that the other edge's
table, and the constraint table read with its axes swapped, would not
agree, and adds the hold slack up from its parts. It adds the skew and the
worst slew up again from the table of sinks, holds the capturing clock pin
of each hold path, as report_checks prints it, to that sink's row, and
requires every design rule to be met. ``tests/test_flow_checks.py`` runs
``flow/sta.tcl`` on small netlists: two sinks with the late one named first
and last, a sink on the falling edge, a sink reached by both clock edges
(which must fail), and RESET_B loaded 0.5 fF within and past its driver's
limit.

7. Sign-off
===========

``signoff run signoff/ed_hv.toml --only routed`` judges the block: it uses
every row cell as now drawn, the kit's DRC deck finds no violation in its
GDS, and Magic and netgen match all 561 devices with every pin on its net.
The run on the block of section 5.4, on 2026-12-20, passed (SIGNOFF PARTIAL,
because only routed was run). The routed check does not judge the block's
timing, antennas or density. Density is left to the die. The block's own
configuration (signoff/edris_ctrl.toml, kind block) is not written yet and
stands in signoff/pending.
