========================
edris_ctrl control block
========================

edris_ctrl is the always-on control of the Edris die. A five-bit scan chain
of ed_hv_dfrbp_1, clocked by SCAN_CLK, feeds an update register through
ed_hv_mux2_1 hold multiplexers, so the enables of the test structures
change only on a LOAD cycle. Three of the enables close ed_hv_hdrsw_8
headers inside the block, whose VIN and VVDD are block pins, and two leave
the block as logic enables. The RTL is ``rtl/edris_ctrl.v``. The block is
placed and routed on ed_hv rows by ``make block`` and is the routed block of
``signoff/ed_hv.toml``.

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
     - asynchronous reset, active low. Clears the chain, the update register
       and SCAN_OUT, so every enable is off.
   * - SCAN_IN
     - input
     - serial data into bit 0 of the chain
   * - LOAD
     - input
     - while high at a rising edge of SCAN_CLK, the update register takes
       the chain's contents
   * - SCAN_OUT
     - output
     - bit 4 of the chain, retimed on the falling edge of SCAN_CLK
   * - EN_RING_HV
     - output
     - logic enable of ring_hv (bit 3)
   * - EN_SHIFT_64
     - output
     - logic enable of shift_64 (bit 4)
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

The update register holds one enable per structure, as given in the
following table. Every bit resets to 0 (off). A header bit drives the EN pin
of its ed_hv_hdrsw_8 directly, so a 1 closes the header and connects VIN to
VVDD.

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

3. Operation
============

The tester holds LOAD low and shifts five bits in on SCAN_IN, bit 4 first,
one bit on each rising edge of SCAN_CLK. The enables do not move while the
chain shifts. It then holds LOAD high for one rising edge, at which the
update register takes the chain's contents and every enable changes
together. The chain shifts at that edge as well.

SCAN_OUT carries bit 4 of the chain from the falling edge of SCAN_CLK, so a
tester that samples on the rising edge sees half a period of hold. Sampled
at the LOAD edge and at the four rising edges after it, SCAN_OUT gives the
loaded bits 4 down to 0, which reads the pattern back. RESET_B low clears
everything at once, with or without the clock.

4. Verification of the RTL
==========================

``rtl/edris_ctrl_tb.v`` is a self-checking Icarus Verilog bench. It resets
the block and checks every enable off, shifts a pattern in, checks that no
enable moves before LOAD, loads it and checks each enable by name, and
reads the pattern back on SCAN_OUT. A header counts as closed when VVDD
follows VIN at both levels, and as open when VVDD floats. The patterns are
10110 and 01001 without a reset between them, then a walking one and a
walking zero with resets in between, so that any two crossed bits differ
in some pattern. The bench ends with one line, ``edris_ctrl_tb: PASS`` or
``edris_ctrl_tb: FAIL (N errors)``.

``tests/test_ctrl_rtl.py`` runs the bench on the RTL, where it must pass,
and on a copy of ``rtl/`` with ``tests/faults/ctrl_enable_swap.patch``
applied, which crosses EN_RING_HV and EN_SHIFT_64, where it must fail.

5. Implementation
=================

5.1 Synthesis
-------------

Yosys maps the RTL with the ed_hv typical Liberty (``flow/edris_ctrl/synth.ys``).
The flip-flops are mapped by dfflibmap, and the hold multiplexers and the
inverter of the falling-edge clock by a one-to-one map
(``flow/ed_hv/gates_map.v``). ABC is not used, because it refuses a library
of two combinational cells, and ORFS's own synthesis step needs tie cells,
which ed_hv does not have yet. The netlist must hold no constant, which
``scripts/block.sh`` checks.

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
       straps 1.60 um wide, 20 um apart for each net, VSS at x = 10, 30 and
       50 um and VDD at 20, 40 and 60 um, connected straight down to Metal1
       and carried to the die edge as the block's supply pins
   * - Taps
     - ed_hv_tap by tapcell with ``-distance 10``, which puts a tap every
       20 um in each row and shifts alternate rows by 10 um
   * - Filler
     - ed_hv_fill in every site that no other cell takes
   * - Floorplan
     - die 70.00 by 70.98 um, core 60.00 by 60.06 um from (5.00, 5.46),
       11 rows of 120 sites, placement density 0.55, OR_SEED 7

5.3 Steps left out
------------------

ed_hv has no buffer cell yet, so every step that inserts or resizes
buffers is left out. The platform sets REMOVE_ABC_BUFFERS,
GPL_TIMING_DRIVEN = 0, DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR and
SKIP_CTS_REPAIR_TIMING, and SKIP_REPAIR_TIE_FANOUT and the antenna-repair
skips because it has no tie cell and no antenna diode either.
``repair_design`` and ``clock_tree_synthesis`` stop without a buffer, and
ORFS has no switch for them, so ``scripts/block.sh`` copies the global
placement in as the resized one and the detailed placement in as the CTS
result. SCAN_CLK is therefore routed as a plain net from its port to every
flip-flop, with no clock tree. Both omissions stand in signoff/pending
until ed_hv_buf_2 exists.

5.4 Contents
------------

The placed block holds the cells in the following table, counted in the
final database of ``make block`` on the tree that added this page.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Cell
     - Count
     - Use
   * - ed_hv_dfrbp_1
     - 11
     - five chain bits, five update bits, SCAN_OUT
   * - ed_hv_mux2_1
     - 5
     - hold multiplexers of the update register
   * - ed_hv_inv_1
     - 1
     - clock of the falling-edge SCAN_OUT flip-flop
   * - ed_hv_hdrsw_8
     - 3
     - headers of ring_lv, xor3_lv and xor3_hv
   * - ed_hv_tap
     - 32
     - well taps
   * - ed_hv_fill
     - 796
     - filler

The cells other than taps and fillers cover 1,431 um2, 40 % of the core
(the flow's 6_report.log). ``flow/check_rows.tcl`` fails the stage when
check_placement finds a fault or any site of a row is left empty.

6. Timing
=========

OpenSTA times the routed netlist with the parasitics that the flow extracts
(6_final.spef) at both corners of ed_hv, each with its own Liberty
(``flow/sta.tcl``). SCAN_CLK runs at 10 MHz (100 ns). The inputs and
outputs have 20 ns of external delay each, the inputs are driven by
ed_hv_inv_1 and the outputs carry 5 fF. The six VIN and VVDD pins carry
supplies and are not timed. The clock reaches the flip-flops through its
routed net and is taken as propagated.

The worst slacks are given in the following table, from
``flow/edris_ctrl/timing.txt``, which ``make block`` writes and compares
with the committed copy on every run.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 52

   * - Corner
     - Check
     - Slack (ns)
     - Endpoint
   * - typ_3p30V_25C
     - setup
     - 29.159
     - SCAN_OUT, launched on the falling edge
   * - typ_3p30V_25C
     - hold
     - 0.536
     - D of the third chain bit
   * - slow_3p00V_125C
     - setup
     - 28.735
     - SCAN_OUT
   * - slow_3p00V_125C
     - hold
     - 0.834
     - D of the third chain bit

Setup has a wide margin because the paths are one flip-flop long at a
period set by the tester. The hold margin of the chain is the flip-flop's
clock-to-Q less its hold time, since the two flip-flops of the worst hold
path take SCAN_CLK 1 ps apart. The input ports SCAN_CLK (0.07 pF) and RESET_B
(0.08 pF) load their modelled ed_hv_inv_1 driver beyond its 0.06 pF
max_capacitance, because they fan out to all 11 flip-flops with no buffer.
That stands in signoff/pending as edris:block:edris_ctrl:port_load.

``tests/test_ctrl_timing.py`` takes the clock-to-Q delay of the worst setup
and hold paths and the hold time of the hold path again from the Liberty
tables, by bilinear interpolation at the slews and loads that the report
prints, and holds each to within 2 % or 2 ps of the report. It also checks
that the other edge's table, and the constraint table read with its axes
swapped, would not agree, and adds the hold slack up from its parts.

7. Sign-off
===========

``signoff run signoff/ed_hv.toml`` judges the block in its routed check:
the block uses every row cell as now drawn, the kit's DRC deck finds no
violation in its GDS, and Magic and netgen match all 395 devices with every
pin on its net. The run on the tree that added this page ended SIGNOFF
PASS. The routed check does not judge the block's timing, antennas or
density. A run of the kit's run_drc.py with its default main rules on the
block's GDS reported markers for the density rules alone (AFil.g, GFil.g,
M1.j to M5.j, TM1.c and TM2.c), because the block holds no fill. Density is
left to the die. The block's own configuration (signoff/edris_ctrl.toml, kind block)
is not written yet and stands in signoff/pending.
