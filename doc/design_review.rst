=======================
Design review findings
=======================

The findings of Design review of the architecture are tracked by the
project in the table below, together with one fault found while the Edris
architecture was being written, one case from a second reading of that
plan, two cell faults found by a router probe and one Liberty fault. At
present the ed_hv template, ed_hv_inv_1, ed_hv_inv_4, ed_hv_buf_2,
ed_hv_nand2_1, ed_hv_nor2_1, ed_hv_tie, ed_hv_mux2_1, ed_hv_xor3_1,
ed_hv_dfrbp_1, ed_hv_hdrsw_8, ed_hv_tap, ed_hv_fill, the characteriser and
the control block edris_ctrl are built, and CI places and routes the block
and runs the sign-off stage. No other part exists yet.

1. Findings
===========

Rows 1 to 14, 16 to 20 and 22 are findings of the design review, row P1
is the fault found during planning, row S1 is the case from the second
reading, rows R1 and R2 are the two cell faults that an ORFS probe of
ed_hv_inv_1 rows found, and row L1 is a Liberty fault found after
characterisation. Findings 15, 21 and 23 are entered with the parts that
carry their tests. Section numbers in the fix column refer to the Edris
architecture. The twenty-five rows are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A signoff run that is killed at a time-out or stopped by a traceback
       ends without a verdict line. A CI stage that looks only for the
       failing verdicts would then let it pass.
     - high
     - A stage passes only when signoff exits with status 0 and its last line
       is SIGNOFF PASS or SIGNOFF OPEN (section 13).
     - ``tests/test_stage.py`` puts a stand-in signoff first on PATH. The
       first stand-in prints nothing and exits with status 137, the second
       prints half a log and exits with status 0, and the stage fails in both
       cases. The same rule is applied to each CI sign-off stage by
       ``scripts/signoff_stage.sh``.
   * - 2
     - With the 1.2 V corners in the ed_hv configuration, all cells are
       judged there, and the header's gate sits at 1.2 V. A 10/0.45 um hv
       NMOS then passes 4.6 fA at VIN 1.2 V (44 uA with a 3.3 V gate), and
       the control block is timed at a VAON that does not occur.
     - high
     - The 1.2 V corners are placed in a separate configuration, ed_hv_1v2,
       which leaves out ed_hv_hdrsw_8 (section 6).
     - To be carried by the ed_hv_1v2 configuration, with ``signoff run``
       whole on ed_hv and on ed_hv_1v2. The configuration is not built, and
       the item is held in signoff/pending.
   * - 3
     - ring_hv left through a thick-oxide inverter on VDD, which trips at
       0.58 to 0.66 V across corners. At VRHV of 0.3 to 0.4 V the ring runs
       while the pad stays high, and the bench reports the inverter's trip
       point as the ring's floor.
     - high
     - A current-mirror level shifter with thick-oxide input devices is used
       (section 9).
     - To be carried by the ring_hv bench and a spec row that holds the pad
       floor within one step of the ring-node floor at all corners. Not
       built, held in signoff/pending.
   * - 4
     - A cross-coupled shifter behind ring_lv cannot pull its output low at
       VRLV 0.2 V. A 1/0.13 um lv NMOS conducts 3.9 nA (tt, 27 C) down to
       8 pA (ss, -40 C), against 184 to 238 uA per um of PMOS on 1.32 V.
     - high
     - Only current-mirror level shifters are used (section 9).
     - To be carried by the ring_lv bench and a spec row that requires the
       pad to toggle at VRLV 0.2 V at all corners. Not built, held in
       signoff/pending.
   * - 5
     - An inverter with sg13g2_inv_1 sizes still has a gain of 2.3 at 0.1 V,
       so ring_lv oscillates at 0.15 V, the lowest step of the sweep. The
       bench then prints the end of the range as the floor.
     - medium
     - Sweeps start at 0.05 V, and "below range" is printed when the lowest
       step still passes (section 9).
     - To be carried by the floor finder's unit test, with a pass at the
       lowest step. Not built, held in signoff/pending.
   * - 6
     - An 11-stage ring runs near 1.7 GHz at 1.2 V, while
       sg13g2_IOPadOut4mA needs 9.2 ns for a transition into 10 pF. Because
       the pad swings to IOVDD, a threshold of 80 % of VDD accepts a toggle
       that has shrunk to 30 % of the pad's swing.
     - medium
     - A divider on VDD keeps the pad at or below 25 MHz, the bench states a
       10 pF load, and the swing is judged against IOVDD (section 9).
     - To be carried by the ring benches at VRLV 1.2 V and VRHV 3.3 V, which
       print the ring-node frequency divided by N within 1 %. Not built, held
       in signoff/pending.
   * - 7
     - shift_64 drove an sg13g2_IOPadAnalog directly. At VSR 1.0 V an hv PMOS
       delivers 7.9 uA into about 0.5 pF of pad and tester load, so the
       measured highest clock was that of the pad, near 1 MHz.
     - medium
     - The output passes through a thick-oxide level-down on VDD and an
       sg13g2_IOPadOut4mA (sections 2 and 9).
     - To be carried by the shift_64 bench at VSR 1.0 V, run at the stated
       load and at twice that load, with the highest clock moving by less
       than 10 %. Not built, held in signoff/pending.
   * - 8
     - One pattern through 64 extracted stages costs 10 to 25 CPU minutes.
       The search for floor and clock needs about 12 runs at each of three
       corners, which comes to 6 to 15 CPU hours.
     - high
     - The search runs on a four-stage slice that carries the chain's loads
       and skew, and the whole chain then runs once per corner (section 9).
     - To be carried by the shift_64 spec rows, passing at three corners
       within the stage budget. Not built, held in signoff/pending.
   * - 9
     - A sense pad on an array's switched node leaks 117 to 263 pA at 25 C,
       against about 35 pA for the hv array, and it switches with the header
       and does not cancel. The hv leakage is then misread by a factor of 3
       to 7.
     - high
     - The switched node carries no sense pad. The header's drop at leakage
       currents is below 1 mV (section 9).
     - To be carried by an xor3_hv bench on the extracted structure with the
       pads' SPICE models, holding closed minus open within 25 % of the
       eight-group Liberty sum at each sweep point. Not built, held in
       signoff/pending.
   * - 10
     - A DC-triggered clamp leaks through its trigger stack, and the leakage
       rises exponentially with the rail. A stack triggering at 2.9 V leaked
       29 pA at 0.4 V and 0.56 uA at 1.32 V, and a five-device 3.3 V stack
       triggered anywhere from 4.7 to 6.2 V across corners.
     - medium
     - The array pads use a low-leakage flavour, and N is sized against clamp
       and header leakage at each sweep point. Leakage rows run at ff and
       125 C and trigger rows at ss and -40 C (sections 9 and 10).
     - To be carried by the ed_io leakage rows, one per flavour at its
       highest supply at ff and 125 C, and by a structures bench that prints
       the array-to-clamp ratio at 0.2, 0.4 and 1.2 V. Not built, held in
       signoff/pending.
   * - 11
     - The CI table came to 101 minutes on two cores against a limit of
       60 minutes. It also left out ed_lv, edris_ctrl, the leakage tests, the
       fault replays and the later corners.
     - high
     - All configurations, corners and faults are budgeted in CPU minutes
       with two cores as the design case. Stage times are printed, and a
       pending row stands while the measured time is over the limit
       (section 15).
     - ``.ci/run`` prints the time of each stage and the core count from
       nproc. The two-core time stands as a row in signoff/pending until it
       is measured under 60 minutes.
   * - 12
     - With 7 by 7 tables and a 10-step bisection, two corners of ed_hv take
       171 CPU minutes (5,894 transients per corner at 0.26 to 0.97 s each).
       That is five to seven times the estimate.
     - high
     - Delay tables are 5 by 5 and constraint tables 4 by 4, each table is
       one deck, and the characteriser reports its transient count and CPU
       time per cell and corner (section 6).
     - The characteriser's report in the CI log (charz stage) gives the
       decks, transients, DC points and CPU seconds of each cell and
       corner, and holds the total to the budget of row 14. In the run
       named in doc/characterisation.rst (section 7), ed_hv_dfrbp_1 took
       769 transients and 423.6 CPU seconds at the typical corner. The
       two-core total stands in signoff/pending as
       edris:ci:two_core_minutes.
   * - 13
     - Kit flip-flops have setup and hold close to zero (1.6 ps and
       -2.7 ps). A fixed 10-step bisection over 2 ns resolves only 2 ps, and
       the 30 % window that signoff tests cannot be met.
     - medium
     - Bisection continues until the bracket is below 10 % of the value or
       0.1 ps, with a cap on the iteration count (section 6).
     - ``tests/test_search.py`` resolves synthetic boundaries at 1.5 ps and
       -2.0 ps from the characteriser's bracket, each to within 10 % of the
       value on the passing side, and checks that a search that hits its
       cap is an error. signoff's arcs check runs ed_hv_dfrbp_1 at each
       setup, hold, recovery, removal and pulse width of one grid point and
       30 % short of it, at both corners.
   * - 14
     - ed_hv_dfrbp_1 needs about 840 transients per corner when each of its
       99 constraint bisections starts cold (8 to 15 steps), 13.6 CPU
       minutes a corner and about 200 CPU minutes over every configuration,
       against 60 minutes on two cores. One deck per table saves only the
       0.13 s of model load a deck.
     - high
     - Searches start from the neighbouring grid point with a 20 % bracket
       and widen by counted doublings, rise and fall share a transient, and
       the levers of section 15 cut the cost per table: settling sized per
       point, and side states probed before the whole grid.
     - The run report states the budget of 1200 CPU seconds for every ed_hv
       cell at both corners and whether a run of every cell kept to it.
       ``make charz-budget`` is the benchmark. It fails a run over the
       budget and compares the Liberty with the committed views. In the run
       of doc/characterisation.rst (section 7) the eleven cells took 883.3
       CPU seconds, and the ``make views`` run of commit 96dc15e took 948.2.
       With ed_hv_xor3_1 the budget run of 2026-12-20 took 1365.8 CPU
       seconds, over the budget, and the overrun stands in signoff/pending
       as edris:charz:budget. ``tests/test_charz.py`` holds the budget line
       to a total just past the limit. The two-core CI time stands in
       signoff/pending as edris:ci:two_core_minutes.
   * - 16
     - The header's off current was bound only at 25 C typical and at the
       slow corner (37 pA). Typical devices at 125 C leak 159 pA, and fast
       devices at 125 C 692 pA, which no ed_hv corner covers.
     - medium
     - A locked row hdrsw_off_hot, at most 500 pA with typical devices at
       125 C. Fast devices at 125 C are bound by the structures' corners
       through the array-size rule (section 9).
     - Row hdrsw_off_hot of the header bench, run by
       ``signoff run signoff/ed_hv.toml`` in the spec check at the typical
       corner with the temperature at 125 C. Fast devices at 125 C are not
       simulated for the header, because ed_hv has no such corner. That
       case waits for the structures' corners.
   * - 17
     - The header's bench stands in for the arcs check, so nothing simulates
       its Liberty capacitances again. VIN measured with the switch closed
       reads about twice too high and passes every check, and OpenSTA then
       times the EN drivers against a wrong load.
     - medium
     - Each pin capacitance is compared with a hand calculation from the
       extracted netlist or an AC simulation, within 25 %.
     - ``tests/figures/test_hdrsw_8_figures.py`` (figures stage) integrates
       the AC capacitance of EN, VIN and VVDD over the 0 to 3.3 V swing on
       the extracted netlist and holds each Liberty capacitance to it within
       25 %. The same test shows that VIN taken with the switch closed and
       VVDD undriven lies outside that band, so such a figure would fail.
   * - 18
     - A tap-over-tap array listed as a row cell fails lef (size and site)
       and abutment, and adds a ``uses`` item to the routed check that no
       block can meet, so routed fails.
     - medium
     - The array is listed with ``row = false``, a schematic of ports only
       and a CLASS BLOCK LEF (section 7).
     - ed_hv_tap_array in ``signoff/ed_hv.toml``, run whole by
       ``signoff run signoff/ed_hv.toml`` in the signoff-all stage. Its
       drc, lvs, pex and lef items pass, abutment and routed leave it out,
       and ``tests/test_lef.py`` checks that its LEF is CLASS BLOCK with no
       site.
   * - 19
     - CLK to Q exists only where Q switches. At the cold bracket's failing
       end of a setup search D rises 2 ns after the edge, Q never crosses
       50 % and a delay measure would stop the run. Removal and the RESET_B
       pulse have no CLK to Q at all.
     - high
     - A probe in which Q does not cross in its direction, or ends at the
       wrong level, is a fail with no delay, and the root finder
       interpolates only between two probes that switched. Removal is
       bounded by the peaks of Q and Q_N within 10 % of their rails, and
       the RESET_B pulse by RESET_B to Q push-out (section 6).
     - ``tests/test_search.py`` drives the root finder with a synthetic
       cell whose CLK to Q grows toward the failure edge and has no
       crossing beyond it. The value found is the 10 % push-out point, not
       the failure edge, with the passing side above and below, and a
       push-out of exactly 10 % is taken while 10.5 % is not.
       ``tests/test_constraints.py`` feeds probe output with no crossing
       through the deck parser and the table, where it reads as a fail, and
       checks the removal bound with either peak the larger.
   * - 20
     - A 20 % bracket around the neighbour's value holds the answer at only
       about half of the committed points, and a search that stops on a
       bracket with no boundary fails. A replay took 6.1 transients a
       point, and 13 near zero because of the 0.1 ps floor.
     - high
     - Each point is seeded by extrapolation from two solved neighbours and
       widened by counted doublings, and the search stops at 10 % of the
       value or a 4 ps floor, a tenth of the least shift that signoff's
       arcs check tests (section 6).
     - ``tests/test_constraints.py`` replays the search on the committed
       constraint and pulse-width tables of both corners, each entry
       standing in for a push-out point, and holds the mean to 6 transients
       a point. It takes 5.38 transients a point at typ_3p30V_25C and 5.20
       at slow_3p00V_125C. The flip-flop's own searches took 5.04 in the
       run of doc/characterisation.rst (section 7).
   * - 22
     - A full-swing pulse is at least as wide as its ramp, and 13 of the 24
       committed pulse-width entries were narrower. There every pulse that
       can be drawn passes, and the cold bracket's failing end (0 ns) cannot
       be drawn.
     - medium
     - A pulse reaches its rail and holds it before it returns. The
       search's failing limit is the ramp, and where a pulse as wide as the
       ramp passes, the table gives the ramp and doc/datasheet.rst marks it
       as limited by the ramp (section 6).
     - ``tests/test_constraints.py`` runs each pulse-width table against a
       cell model that passes at any width, and every entry is the ramp and
       is marked. ``tests/test_sequential.py`` checks that the pulse at the
       top slew reaches both rails and that a pulse just narrower than its
       ramp is refused.
   * - P1
     - A thick-oxide PMOS header passes only 2.8 nA per 10 um at a 10 mV
       drop from a 0.4 V supply, far below the lv array's leakage. It cannot
       gate the low-voltage domain.
     - high
     - ed_hv_hdrsw_8 is a thick-oxide NMOS high-side switch with its gate on
       VAON (section 5).
     - The header bench ``benches/hdrsw.sp`` on the extracted
       ed_hv_hdrsw_8, judged by ``signoff run signoff/ed_hv.toml`` in the
       spec check. Row hdrsw_ron holds the on-resistance at VIN of 0.2, 0.4,
       1.2 and 1.32 V to 1 kohm at both corners. The figures are given in
       doc/datasheet.rst.
   * - S1 (second reading)
     - The ring rows check that the pad toggles but not the frequency read
       there, although gate speed is taken as pad frequency times the
       divider ratio. A double toggle of the first divider flip-flop on the
       slow shifter edges at VRLV 0.2 V (ring period about 16 us), or cycles
       dropped at 1.2 V, would pass the floor rows with the speed wrong by a
       factor of two or more.
     - medium
     - The plan had no such check when it was read (sections 1 and 9). The
       rule is written into the ring structures' description in
       doc/structures.rst. The pad period must equal the ring-node period
       times the divider ratio within 1 %, at 0.2, 0.3 and 0.4 V and at the
       highest supply, at all corners.
     - To be carried by the ring benches and a spec row for that rule.
       Nothing has been simulated for this case, as the rings are not built.
       The rule is held in signoff/pending until the ring benches exist.

   * - R1 (router probe)
     - ORFS placement leaves gaps of any number of sites, and the library
       had no one-site filler. Open gaps cut NWell into untied islands (lvs:
       ``port vdd lacks ... sg13_hv_pmos body``) and broke TGO.e, pSD.b,
       LU.a and NW.b, and a two-site tap cannot close an odd gap.
     - high
     - ed_hv_fill, one site wide, with the template's rails, NWell, pSD,
       tie band and ThickGateOx across it, is the flow's only filler
       (section 7).
     - signoff's drc, abutment, lvs and lef on ed_hv_fill (its original
       check notes that a cell with no device is not compared), and its
       routed check on the control block edris_ctrl, in which every row
       gap is filled by ed_hv_fill (``make block``, signoff-all stage).
       ``flow/check_rows.tcl`` fails the block stage on any empty site.
       ``tests/test_physical_cells.py`` checks that the filler is one site
       wide and that every layer of the frame runs across it.
   * - R2 (router probe)
     - ed_hv_tap's pSD notch over its NWell tie was open to the top edge.
       With taps of neighbouring rows one site apart, as tapcell staggers
       them, it left a 0.14 um pSD neck (pSD.a).
     - medium
     - The hole is closed inside the tap by a 0.31 um strip of pSD along
       the top edge, so the tap is legal at any offset of the next row
       (section 7).
     - signoff's drc on ed_hv_tap_array, which holds taps one site apart
       both ways across a shared VDD edge and a shared VSS edge, and the
       fault ``tests/faults/tap_open_notch.patch``, with which that drc
       fails on pSD.a at both offsets (faults check of ``signoff run
       signoff/ed_hv.toml``).
   * - L1 (Liberty)
     - Pin capacitance came from one side state, for ed_hv_xor3_1's
       inputs and RESET_B the least, which the greatest exceeds by up to
       41 % (the test below on the views of aecace9).
     - medium
     - Greatest state, range from the least.
     - ``tests/figures/test_capacitance_states.py``

2. How rows move
================

The test column of a row changes when the part that carries its test is
built and the test runs in CI. Until then the row is held by the entry in
signoff/pending for that part, which is a cell, a configuration, a structure
bench, a spec row or a project item. Row 11 stays pending until the two-core
time printed by ``.ci/run`` is under 60 minutes, and row S1 stays pending
until the ring benches exist. When a test passes in CI, its pending entry is
removed and the test column names the test or run as it stands in the
repository.
