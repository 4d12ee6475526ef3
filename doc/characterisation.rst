=============================
ed_hv characterisation
=============================

The ed_hv Liberty files are written by the project's characteriser,
``edris/charz``, from the netlist that ``signoff extract`` writes for each
cell (``build/extracted/CELL.spice``). signoff's arcs check simulates the
same netlist, so the tables and the check see the same parasitics. One
Liberty file is written per corner into ``build/liberty`` and copied into
``views/liberty`` by ``make views``. The Verilog models in ``views/verilog``
are generated from the typical file by ``edris/verilog.py``.

1. Method
=========

Every deck is a plain ngspice deck run with ``ngspice -b``. The decks load
the kit's corner library ``cornerMOShv.lib`` (section ``mos_tt`` or
``mos_ss``) and the OSDI models named in the run folder's ``.spiceinit``,
which also sets ``num_threads=1``. The decks are run under a process pool
with one worker per core that ``nproc`` reports, and each worker keeps its
own run folder in ``build/charz/work``.

The tables of one related pin to one output at one corner are built in
rounds by ``edris/charz/timing.py``, each round one deck in one worker.
Each transient carries a rising and then a falling input edge, so the rise
and fall tables of a point come from one run. Between transients the
input waveforms, side levels and load are set with ``alter`` on the
sources, so the deck and the models are parsed once per round (a reset
after ``alterparam`` cost about 0.1 s a transient). The rounds are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Round
     - Transients
   * - pilots
     - Every side state at the fastest slew and at the lightest and the
       heaviest load, with the whole settling time of 10 ns after each
       ramp. Their supply charge and output are read at a ladder of cuts
       after the ramp, which sizes the settling of every other point
       (section 2). Pilots whose own windows fail the settled-window check
       (section 2) run again with the settling doubled, at most twice.
   * - probes
     - Where an arc switches in more than one side state: every state at
       the other corners of the grid (slowest slew) and at its middle.
   * - grid
     - The rest of the 25 points, for the side state that is the slowest
       at every probe in both directions, or that ties with the slowest
       there (delay and slew within 0.5 % or 0.25 ps, energy within
       0.5 %). Where no one state does, every state is simulated over the
       whole grid.

Pin capacitance takes one transient for each input in each state of the
other inputs, and leakage one DC operating point per input state. Section
4 gives the flip-flop's other decks, which differ.

The corners are read from ``signoff/ed_hv.limits.toml`` and are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
   * - typ_3p30V_25C
     - tt
     - 3.3
     - 25
   * - slow_3p00V_125C
     - ss
     - 3.0
     - 125

2. Conditions
=============

The thresholds follow sg13g2_stdcell, and the input is a straight ramp
from rail to rail. The values used are given in the following table. They
are defined in ``edris/charz/setup.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Note
   * - Delay threshold
     - 50 % of VDD
     - input and output
   * - Slew thresholds
     - 20 % to 80 % of VDD
     - ``slew_derate_from_library`` is 1, so an index of 0.6 ns is a
       1.0 ns ramp
   * - Input slew index
     - 0.02, 0.06, 0.17, 0.5, 1.5 ns
     - The top value lies above the slowest output slew of ed_hv_inv_1 at
       the top load in the slow corner (0.77 ns in the run of section 7).
   * - Load index
     - 0.001, 0.003, 0.008, 0.022, 0.06 pF
     - The top value is the gate of one ed_hv_hdrsw_8 plus about 40 fF of
       routing. The gate takes 18 fF with VIN at 0 and 13 fF with VIN at
       1.2 V, from a tt run of ``benches/probes/hdrsw_gate_charge.sp`` on an
       8/0.45 um sg13_hv_nmos.
   * - max_transition, max_capacitance
     - 1.5 ns, 0.06 pF
     - the top index values
   * - Settling time
     - sized for each point and edge, from 0.5 ns to the pilots' settling
       (10 ns, or 20 ns or 40 ns after doubling) after the ramp
     - 1.5 times the pilots' need at the point's load, interpolated
       linearly between the lightest and the heaviest load. A pilot's need
       is the shortest cut of a ladder (the pilots' settling times
       2\ :sup:`-k/2`, k from 1 to 12) from which the edge's energy stays
       within 0.1 % of its value at the window's end (or 0.01 fJ) and the
       output within 1 % of its rail. A pilot whose own window fails the
       settled-window check (next row) is run again with twice the
       settling, at most twice, and the table stops with an error past
       that. The
       need falls as the slew grows at every point of eight decks of
       ed_hv_inv_1, ed_hv_mux2_1 and ed_hv_dfrbp_1 read from the run of
       commit 4523368, so the fastest slew bounds each load column. A
       window that still falls short stops the run (next row). The run
       report lists the needs of every table.
   * - Settled window
     - every window
     - Each crossing must lie inside its own edge's window, the output must
       end within 1 % of its rail, and the edge's energy may move by no
       more than 0.2 % (or 0.01 fJ) over the last quarter of the settling,
       or the run stops with an error that names the window as too short.
   * - Pin capacitance
     - 0.17 ns slew, 0.001 pF on each output, in every state of the other
       inputs
     - the middle slew and the lightest load, each state from a fresh
       circuit

3. Figures
==========

The figures written to Liberty are defined as in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - cell_rise, cell_fall
     - Time from the input's 50 % crossing to the output's 50 % crossing.
       Where an arc switches in more than one state of the other inputs,
       each point takes the slowest state, with that state's slew and
       energy.
   * - rise_transition, fall_transition
     - Time between the output's 20 % and 80 % crossings.
   * - rise_power, fall_power
     - Energy drawn from VDD over the output edge's window, less the leakage
       of the state the edge ends in over the window's length, and less the
       load's C VDD\ :sup:`2` on the rising output, where the supply charges
       the load. Values are in pJ. The leakage is the supply current of the
       pilot that settles the furthest (the smaller of the two), at the end
       of its window. Every point of an edge ends in the same state, and a short
       window's own end current can still carry the edge's tail. A falling
       output can give a negative value, because the input's ramp returns
       charge to VDD through the PMOS gate and the coupling of the input to
       the rail.
   * - rise_capacitance, fall_capacitance
     - Charge delivered by the input's source over the rising or falling
       window, divided by VDD, in the state of the other inputs that gives
       the most. ``rise_capacitance_range`` and ``fall_capacitance_range``
       run from the state that gives the least to that greatest, and
       ``capacitance`` is the mean of the two figures.
   * - leakage_power
     - VDD times the supply current at a DC operating point, for every
       state of the inputs. ``cell_leakage_power`` is the mean over the
       states. Every output must sit within 1 % of VDD of the rail that its
       function gives, or the run stops, because a wrong operating point
       gives the power of no state of the cell. A power within VDD times
       1 fA of zero (the current that the operating point resolves) is
       written as that bound, and the cell carries a comment that says so.
       Each state is solved from a fresh circuit (``reset``), and the
       currents of all its sources must sum to zero within 1 fA or 1 % of
       the supply current, whichever is larger, or the run stops.

A measure that ngspice does not give, gives twice or gives as something
other than a finite number stops the run with the deck's name. No table
entry is ever filled with a zero or a default.

Where an arc switches in more than one side state, the probes decide which
states are simulated over the grid (section 1). The committed tables of
ed_hv_mux2_1 show why a tie is allowed: with S held, the level of the
other data input moves the delay of A0 to X and A1 to X by less than
0.05 %, so the slowest state is picked by numerical noise. S to X is
slowest with A0 high for its rising output, but its falling output is
slowest with A0 low at the slowest slew (0.5 ns and 1.5 ns), so both of
its states cover the grid. The clear arcs of ed_hv_dfrbp_1 are slowest
with CLK high at every point, by 1 % to 18 %.

The timing sense of a combinational arc is taken from every side state
that sensitises it, whether or not the state is simulated over the grid.
It is ``positive_unate`` or ``negative_unate`` where all states agree, and
``non_unate`` otherwise. Every input of an XOR is therefore ``non_unate``,
even where one side state stands for the others.

Leakage states are not solved from the previous state's operating point.
Such a solution can stop with a stack node between two off devices far
from its own level, and the supply current then returns through no source.

4. Flip-flop
============

ed_hv_dfrbp_1 is characterised by ``edris/charz/sequential.py``. Every
transient starts with RESET_B low, so that the state is known, and then
drives the pins through straight edges whose times and levels are deck
parameters, set with ``alterparam`` before each transient. Pins that no
table index drives switch with the middle slew (0.17 ns). Each output
carries 0.001 pF while the other is measured, and both carry it in the
constraint searches. The pin capacitance decks are those of section 2,
so each state starts from the DC operating point of its input levels,
which also sets the stored level.

The decks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Liberty group
     - Deck
   * - CLK to Q and Q_N, ``rising_edge``
     - One table per output over the 5 by 5 grid of CLK slew and load, in
       the rounds of section 1. Each transient loads a 1 on a first clock
       edge and a 0 on a second, and both edges are measured with the
       method of section 3. The clock falls where the first edge's window
       ends, D falls 1 ns after that ramp, and the clock stays low for
       2.5 ns before the second edge. The timing sense is ``non_unate``, as
       in sg13g2_stdcell. Q_N is driven from Q, so a load on Q slows Q_N.
       The Q_N tables hold with 0.001 pF on Q.
   * - RESET_B to Q (``clear``) and to Q_N (``preset``)
     - One table per output over the 5 by 5 grid of RESET_B slew and load,
       after a 1 has been loaded and D set high, with the CLK level as its
       side state. The clear reaches the outputs through the slave latch
       while CLK is low, and through the master and the transfer gate
       while CLK is high, so each point takes the slower of the two CLK
       levels, with its slew and energy. D is isolated from the clear's
       path in either phase and is held high.
   * - ``setup_rising`` and ``hold_rising`` on D, ``recovery_rising`` and
       ``removal_rising`` on RESET_B
     - A 4 by 4 table over the constrained pin's slew (rows) and the CLK
       slew (columns), found by a root finder at the push-out bound.
   * - ``min_pulse_width`` on CLK (high and low) and RESET_B (low)
     - A table of four over the pulsed pin's slew, found by the same root
       finder. Every pulse reaches its rail, so none is narrower than its
       ramp.
   * - ``leakage_power``
     - Every level of CLK and D with each stored state and RESET_B high,
       and every level of CLK and D with RESET_B low (twelve states, with
       Q and Q_N in the condition, as in sg13g2_stdcell).

CLK carries no internal power of its own. The energy of a clock edge that
leaves Q unchanged is not written, so a block's clock power read from this
Liberty is low by that amount.

A constraint is the least offset, between the 50 % crossings of the
constrained pin and of CLK (or of a pulse's two edges), at which the
flip-flop works and Q is not pushed out. It works when Q ends within 10 %
of VDD of the level expected, 3 ns after the last edge. Where Q switches,
its delay from the edge it answers must also be at most 10 % above the
clear-edge delay, which is the same delay with the constrained pin 2 ns
clear of the CLK ramp (for a pulse, a pulse 2 ns wider than its ramp).
The criteria are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Constraint
     - Works when
     - Bound
   * - setup (D rising, falling)
     - D reaches its new level before the edge, and Q takes it
     - CLK to Q at most 1.1 times the clear-edge value
   * - hold (D rising, falling)
     - D leaves the level after the edge, and Q keeps the level D had at
       the edge
     - CLK to Q at most 1.1 times the clear-edge value
   * - recovery
     - RESET_B rises before the edge, and Q takes D (high)
     - CLK to Q at most 1.1 times the clear-edge value
   * - removal
     - RESET_B rises after the edge, and Q stays low
     - Q stays below 10 % of VDD and Q_N above 90 % of VDD, from the
       first of the two edges to the end
   * - CLK high pulse
     - the pulse loads a 1
     - delay from the pulse's rising crossing to Q at most 1.1 times the
       clear-edge value
   * - CLK low pulse
     - the master takes a 1 that D presented while CLK was high, and the
       pulse's closing edge loads it
     - delay from the closing (rising) crossing to Q at most 1.1 times
       the clear-edge value
   * - RESET_B low pulse
     - the pulse clears a stored 1
     - RESET_B to Q at most 1.1 times the clear-edge value

The delay runs to Q's last 50 % crossing in its direction after the
related edge starts, so a Q that glitches and then settles counts with
its settling time. A probe in which Q does not cross in its direction, or
crosses and ends at the wrong level, counts as a fail with no delay and
never stops the run. The clear-edge delay is simulated in the table's
first deck, once per CLK slew (once per pulse slew for a width), at the
fastest constrained slew. It is simulated rather than read from the CLK
to Q table, at the same CLK slew and loads as the probes. A slow
constrained ramp 2 ns clear of the edge would reach back to the edge that
loads the prior state, so the fastest one is used.

A pulse rises along its ramp to the rail, holds it, and returns along the
same ramp, and its width is measured between the 50 % crossings. No pulse
is therefore narrower than its ramp, and the search's failing limit is
the ramp. Where a pulse as wide as the ramp passes, the table gives the
ramp, the run report lists the entry, and doc/datasheet.rst marks it as
limited by the ramp.

Each point is found by a bracketing root finder
(``edris/charz/search.py``) on the probe's excess, which is the push-out
less 10 % (for removal, the larger peak less 10 % of VDD). A probe passes
where the excess is zero or below. The first point of a table starts from
the limits, -2.0 ns and 2.5 ns (for a pulse, its ramp and the ramp plus
2.5 ns). It simulates both and stops with an error if the passing limit
fails or the failing limit passes, because such limits hold no boundary.
A pulse whose ramp passes is the exception and gives the ramp. Every other
point is seeded by linear extrapolation from its two solved neighbours
along its row (along the first column for a row's first point), or from
one neighbour where only one is solved. Its first bracket lies 20 % of the
seed on either side, and at least three quarters of the floor, so that one
halving closes it near zero. A bracket that does not straddle the boundary
is widened by doublings, at most eight, the last of which goes to the
limit itself. A pulse whose ramp passes after a wider pulse failed, and a
bracket that never straddles, stop the run with an error.

Inside a bracket the root finder interpolates (Illinois) between two
probes that both switched, and halves the bracket otherwise. Each
interpolated probe is placed 40 % of the tolerance past the estimated
root toward the far end, so that it lands on the other side and the
bracket closes in two probes. Where the estimate lies within 90 % of the
tolerance of the near end, the probe goes to that distance from the near
end instead, so that the bracket closes at once. A bracket that has not
halved over two probes is halved by the next, which bounds the count for
an excess that jumps (removal's saturates at 0.9 on the failing side).
The search stops when the bracket is narrower than 10 % of its passing
end or 4 ps, whichever is larger, and the table takes the passing end. A search that has not resolved after 30
probes inside its bracket stops the run with an error. The 4 ps floor is
a tenth of 44 ps, the least shift toward failure at which signoff's arcs
check expects a disturbance at typ_3p30V_25C (68.6 ps at
slow_3p00V_125C). Both figures were read from the arcs items in the log of
``signoff run signoff/ed_hv.toml`` of 2026-12-20, before and after the
root finder (a hold of -57.6 ps and of 23.1 ps each tested 44 ps short).

The points of a table advance together. Each round is one deck with a
transient for every open probe, and a point joins once the neighbours
that seed it are solved. The search transients use the default relative
tolerance (1e-3) and a 0.05 ns step limit, as do the clear-edge
transients, so an error shared by a probe and its reference cancels in
their ratio. The clear-edge delays of setup_rise at typ_3p30V_25C lie
within 0.3 % of the CLK to Q table, which is simulated with the fine
settings of section 2, and section 6 holds those of the run report to
that table within 1 %.

At row 1, column 1 of each table (row 1 of a pulse-width table) a second
search finds the level boundary, the least offset at which Q takes its
level however late. It starts from the constraint, which is known to
pass, and is resolved to 2 % of its value or the floor. The run report gives it beside the constraint and the
clear-edge delay, so the margin that the push-out bound adds can be seen.
The values of the run in section 7 are given in the following table, in
ns, with each table's transients (clear-edge runs, searches and the level
boundary). Removal has no clear-edge delay.

.. list-table::
   :header-rows: 1
   :widths: 24 22 14 14 14 12

   * - Table
     - Corner
     - Level boundary
     - Constraint
     - Clear-edge delay
     - Transients
   * - setup, D rising
     - typ_3p30V_25C
     - 0.1274
     - 0.1593
     - 0.4538
     - 93
   * - setup, D falling
     - typ_3p30V_25C
     - 0.1719
     - 0.2926
     - 0.3182
     - 84
   * - hold, D rising
     - typ_3p30V_25C
     - -0.0737
     - -0.0263
     - 0.3182
     - 113
   * - hold, D falling
     - typ_3p30V_25C
     - -0.1569
     - -0.1494
     - 0.4538
     - 93
   * - recovery
     - typ_3p30V_25C
     - -0.1700
     - -0.1031
     - 0.4538
     - 104
   * - removal
     - typ_3p30V_25C
     - 0.1714
     - 0.1853
     - none
     - 95
   * - CLK high pulse
     - typ_3p30V_25C
     - 0.2833
     - 0.2833
     - 0.4538
     - 17
   * - CLK low pulse
     - typ_3p30V_25C
     - 0.3785
     - 0.4265
     - 0.4538
     - 24
   * - RESET_B low pulse
     - typ_3p30V_25C
     - 0.3023
     - 0.3023
     - 0.3165
     - 21
   * - setup, D rising
     - slow_3p00V_125C
     - 0.2155
     - 0.2781
     - 0.6878
     - 84
   * - setup, D falling
     - slow_3p00V_125C
     - 0.2421
     - 0.4783
     - 0.4719
     - 85
   * - hold, D rising
     - slow_3p00V_125C
     - -0.1376
     - -0.0724
     - 0.4720
     - 103
   * - hold, D falling
     - slow_3p00V_125C
     - -0.2148
     - -0.2046
     - 0.6876
     - 90
   * - recovery
     - slow_3p00V_125C
     - -0.2672
     - -0.1549
     - 0.6876
     - 93
   * - removal
     - slow_3p00V_125C
     - 0.2709
     - 0.2778
     - none
     - 86
   * - CLK high pulse
     - slow_3p00V_125C
     - 0.2871
     - 0.3135
     - 0.6876
     - 22
   * - CLK low pulse
     - slow_3p00V_125C
     - 0.5678
     - 0.6583
     - 0.6875
     - 23
   * - RESET_B low pulse
     - slow_3p00V_125C
     - 0.4314
     - 0.4664
     - 0.4853
     - 23

Leakage is read from a transient, not from a DC operating point. With CLK
high, a DC operating point of the extracted netlist does not reliably land
in the stored state when only Q and Q_N are given as node sets, because the
state is held in the master latch. Each state is therefore loaded by clock
edges and held for 2 ms, and the supply current is averaged over the last
0.2 ms. The stored level is checked at the end, and a state that did not
hold stops the run. signoff's arcs check sets three of the states on its
own and agrees within 6 % at typ_3p30V_25C. With CLK low the DC operating
point does land in the stored state, so it serves as a second source
there. ``benches/probes/dfrbp_leakage_op.sp`` (CLK and D low, Q and Q_N as
node sets, run at typ_3p30V_25C on the netlist of the run of section 7)
gives 2.45 pW and 3.21 pW for a stored 0 and 1, where the Liberty gives
2.38 pW and 3.21 pW.

5. Cells with no logic output or no input
=========================================

ed_hv_hdrsw_8 has one input (EN) and two bidirectional signal pins (VIN and
VVDD), and no logic output. Its Liberty entry holds the capacitance of each
pin and two leakage states, and no arc. Each bidirectional pin's
capacitance is taken with the switch open, with EN and the far pin held at
0, because a closed switch would add the far side's junctions and the
channel to the pin. EN is taken with VIN and VVDD at 0. The charge over
swing is measured as for an input (section 2), in this one state, so both
ends of each pin's ranges equal its figure.

The header's rail VDD touches only its NWell, and its leakage flows from
VIN. Its leakage deck therefore drives every port from its own source and
sums the power that each source delivers at a DC operating point. The two
states are given in the following table. VIN sits at 1.32 V in both,
which is the top of the range that the header serves and the level of its
off-current rows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - when
     - EN
     - VIN
     - VVDD
     - Leakage
   * - !EN
     - 0
     - 1.32 V
     - 0
     - the off current through the open switch and the VIN junction, times
       1.32 V
   * - EN
     - VDD
     - 1.32 V
     - 1.32 V
     - the junctions of VIN and VVDD and the gate

The Verilog model joins VIN and VVDD through a ``tranif1`` gated by EN,
with no specify block. signoff judges the header by its bench
(``benches/hdrsw.sp``) in place of the logic and arcs checks, so the
figures of its Liberty entry are compared with second sources in
``tests/figures`` (section 6).

ed_hv_tap and ed_hv_fill have no signal pin. The Liberty entry of each
holds the area, a ``cell_leakage_power`` of 0, ``dont_touch`` and
``dont_use``, and a comment with the reason. The tap holds only the NWell
and substrate ties, and the filler only the rails and wells, so neither
has an arc, a pin capacitance or an input state. signoff's logic and arcs
checks note that the cells have no output and no arc, and its liberty
check compares their pins and area with the other views.
ed_hv_tap_array is a block of rows drawn for the drawn checks alone, so
the characteriser refuses it and no Liberty file carries it.

ed_hv_tie has no input and two outputs, L_HI with the function "1" and
L_LO with "0", named as in sg13g2_tiehi and sg13g2_tielo. Its one state
has no condition, so its leakage is written as ``cell_leakage_power``
alone, with no ``leakage_power`` group, as the kit writes its tie cells.
The entry holds no arc, no pin capacitance and no ``max_capacitance``,
which the characteriser takes from the last load of an output's delay
tables. A function of a cell with no input must be a constant, and one
that names a pin or can't be read stops the run. The leakage deck's DC
operating point must hold L_HI within 1 % of VDD and L_LO within 1 % of
0 V. The tie's two devices hold each other on, so a wrong operating point
is possible, and it stops the run rather than give a figure. The extracted
tie draws less than the 1 fA that the operating point resolves at both
corners, so its entry holds VDD times 1 fA (0.0033 pW at typ_3p30V_25C and
0.003 pW at slow_3p00V_125C) and a comment that says so. The Verilog model
assigns 1'b1 to L_HI and 1'b0 to L_LO and has no specify block.

``signoff help models`` and ``signoff help drawn`` say nothing of a cell
with no input. Its check code, as read on this machine, treats one as
follows, and the tie is not yet in ``signoff/ed_hv.toml``, so none of it
has been run. The logic check simulates the cell and needs each output at
one known level that its Verilog and Liberty give (a cell with inputs
must show two). The liberty check reads the files with OpenSTA and Yosys,
compares pins, area and directions with the LEF and the Verilog, requires
capacitance only of inputs, finds no arc missing because no input
changes, and skips the specify check of a cell without inputs. The arcs
check lists the cell under "no Liberty arc to simulate", so the tie's
leakage is compared only by ``tests/figures`` (section 6).

6. Checks
=========

signoff's logic, liberty and arcs checks judge the Liberty and Verilog at
both corners. The arcs check simulates a delay and a slew at one grid
point, each constraint and pulse width at one grid point (the cell must
work at it and be disturbed 30 % short of it), the pin capacitance, three
leakage states and the sum of rise_power and fall_power. The figures that it does not simulate on their
own are compared by ``tests/figures`` (``make figures``) with a second
simulation or a hand calculation, as in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Figure
     - Second source
     - Limit
   * - rise_power, fall_power each
     - A deck written apart from the characteriser
       (``tests/cases/charz/inv_1_point.sp``) at a slew of 0.02 ns and a
       load of 0.06 pF, which integrates the supply power over its own
       windows.
     - within 3 %, while rise and fall differ by more than 6 %
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - the same deck, with ``trig`` and ``targ`` measures
     - within 3 %, while rise and fall differ by more than 6 %
   * - rise_capacitance, fall_capacitance
     - An AC analysis at 1 MHz at 331 input biases from 0 to VDD, whose
       capacitance is integrated over the swing.
     - within 2 %
   * - ed_hv_xor3_1 A, B and C and ed_hv_dfrbp_1 CLK, D and RESET_B, at
       both corners: rise_capacitance, fall_capacitance, capacitance and
       both ranges
     - Decks written apart from the characteriser
       (``tests/cases/charz/xor3_1_input_charge.sp`` and
       ``dfrbp_1_input_charge.sp``), with their own edge times and
       windows, one for each state of the other inputs
     - each figure within 5 % of the greatest state (capacitance of the
       mean of the two), and each range's ends within 5 % of the least and
       the greatest state
   * - ed_hv_dfrbp_1 CLK to Q: cell_rise, cell_fall, rise_transition,
       fall_transition, rise_power, fall_power
     - A deck written apart from the characteriser
       (``tests/cases/charz/dfrbp_1_clock_point.sp``) at a CLK slew of
       0.02 ns and 0.06 pF on Q, with its own edge times and energy
       windows.
     - within 3 %, while rise and fall differ by more than 6 %
   * - ed_hv_dfrbp_1 setup_rising and hold_rising
     - A deck written apart from the characteriser
       (``tests/cases/charz/dfrbp_1_constraint_point.sp``) with a 2 ps
       step, at one setup point (D falling, D slew 0.5 ns, CLK slew
       0.17 ns) and one hold point (D falling, D slew 0.17 ns, CLK slew
       0.5 ns), each with its own clear-edge run
     - at the Liberty value Q takes its level with CLK to Q within 11 % of
       the clear-edge value (10 % and 1 % for the search's coarser step),
       and 30 % of the value further toward failure Q is wrong or more than
       10 % late
   * - run report: clear-edge delay (setup, hold, recovery)
     - the Liberty's CLK to Q table of the edge that Q takes, at the same
       CLK slew (0.17 ns) and 0.001 pF, simulated with the fine settings
     - within 1 %, while the other edge's entry lies outside 3 %
   * - run report: level boundary of setup, D rising
     - the deck of the setup and hold row at D and CLK slews of 0.17 ns
     - Q takes its level 5 ps inside the boundary and does not 5 ps beyond
       the level search's final bracket
   * - cell_leakage_power
     - the mean of the leakage_power states, by hand
     - within 0.1 %
   * - ed_hv_xor3_1 leakage_power in state !A&B&C at typ_3p30V_25C, which
       must be among the greatest at the datasheet's precision
     - VDD times the supply current of one DC operating point in a deck
       written apart from the characteriser
       (``tests/cases/charz/xor3_1_leakage_point.sp``) at a gmin of 1e-15
     - within 25 %, while twice the Liberty value lies outside that band
   * - ed_hv_hdrsw_8 capacitance of EN, VIN and VVDD
     - An AC analysis at 1 MHz at 166 biases from 0 to VDD on the
       extracted netlist (``tests/cases/charz/hdrsw_8_ac_capacitance.sp``),
       integrated over the swing, with the switch open for VIN and VVDD.
     - within 25 %, while VIN taken with the switch closed and VVDD
       undriven lies outside that band
   * - ed_hv_hdrsw_8 leakage_power with EN low
     - 1.32 V times the off current into VIN that the header bench prints
       at the typical corner (``signoff sim``)
     - within 10 %, while the two states differ by more than 20 %
   * - ed_hv_hdrsw_8 on-resistance (the bench's ron at VIN 0.4 V, typical)
     - The reciprocal slope of the VIN current against VIN - VVDD over a
       0 to 20 mV DC sweep (``tests/cases/charz/hdrsw_8_ron_slope.sp``)
     - within 10 %
   * - specify delays
     - the Liberty table entry that the Verilog banner names
     - equal to the printed precision
   * - ed_hv_tie functions and levels
     - A transient from power-up (VDD ramped to 3.3 V in 1 us, outputs
       read 10 us later) on the extracted netlist
       (``tests/cases/charz/tie_power_up.sp``)
     - L_HI and L_LO within 1 % of VDD of their rails
   * - ed_hv_tie cell_leakage_power
     - VDD times 1 fA by hand, and the supply power of a second DC
       operating point at a gmin of 1e-15 in the same deck
     - equal to 0.1 %, and the second source no larger than the bound

The AC analysis cannot tell rise and fall capacitance apart. Charge over
swing is the change in the input's charge between two settled states,
which is the same on the way up and the way down where every node returns
to its level. The two figures of ed_hv_inv_1 therefore differ by less than
0.1 % (0.02 % at typ_3p30V_25C and 0.03 % at slow_3p00V_125C in the
views/liberty of commit 1efa6ca), and a swap of them is not caught. The
decks of the side states catch a swap only on B of ed_hv_xor3_1. In the
same files, with A low and C high, its rise from the DC operating point
draws 12.50 fF and its fall 11.76 fF at typ_3p30V_25C.
``benches/probes/xor3_b_second_edge.sp``, run by hand on 2026-12-21 on the
netlist of that commit, gives 12.49 fF for the first rise and 11.76 fF for
a second rise after the fall, so a node of the cell leaves its DC level on
the first edge and does not return to it within the window.

7. Run report
=============

The characteriser writes ``build/charz/report.txt`` with the rounds,
transients, DC points and CPU seconds of every cell and corner, and CI
prints it in the charz stage. Below them it states the budget, 1200 CPU
seconds of ngspice for every ed_hv cell at both corners, and whether a run
of every cell kept to it (a run of some cells is not judged). It then
splits the CPU time by kind of deck, lists each delay table's transients,
the side states simulated over its grid, its pilots' settling and their
settling needs,
and last each constraint table's transients and level boundary (section
4) and the pulse widths limited by the ramp. ``make charz-budget`` runs
every cell into ``build/charz_budget`` with 4 workers, fails unless the
report is within the budget, and compares the Liberty with the committed
views (section 8). It is not part of ``make test``.

The figures of this page come from the run
``.venv/bin/python -m edris.charz --limits signoff/ed_hv.limits.toml
--netlists build/extracted --out build/charz_budget/liberty --work
build/charz_budget/work --report build/charz_budget/report.txt --workers 4``
of 2026-12-20, on an uncommitted tree on top of commit a0bc282, with the
netlists that ``signoff extract`` had written for all eleven cells. It took
3 min 42 s of wall time on a machine that other jobs shared. Its report
says "this run 883.3 s, within the budget", and a run of the same tree 20
minutes earlier took 924.5 s. The column before gives the
characteriser as committed at a0bc282, whose plans and runs were called on
the same machine, the same day and with 4 workers for the six cells it
then had (1,550.8 CPU s in all). The cells took the transients and CPU
time given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 14 12 17 17

   * - Cell
     - Corner
     - Transients
     - DC points
     - CPU before (s)
     - CPU (s)
   * - ed_hv_inv_1
     - typ_3p30V_25C
     - 26
     - 2
     - 4.0
     - 1.4
   * - ed_hv_inv_1
     - slow_3p00V_125C
     - 26
     - 2
     - 3.6
     - 1.6
   * - ed_hv_inv_4
     - typ_3p30V_25C
     - 26
     - 2
     - none
     - 3.5
   * - ed_hv_inv_4
     - slow_3p00V_125C
     - 26
     - 2
     - none
     - 2.6
   * - ed_hv_buf_2
     - typ_3p30V_25C
     - 26
     - 2
     - none
     - 3.4
   * - ed_hv_buf_2
     - slow_3p00V_125C
     - 26
     - 2
     - none
     - 3.2
   * - ed_hv_nand2_1
     - typ_3p30V_25C
     - 52
     - 4
     - none
     - 7.5
   * - ed_hv_nand2_1
     - slow_3p00V_125C
     - 52
     - 4
     - none
     - 7.9
   * - ed_hv_nor2_1
     - typ_3p30V_25C
     - 52
     - 4
     - none
     - 7.9
   * - ed_hv_nor2_1
     - slow_3p00V_125C
     - 52
     - 4
     - none
     - 8.9
   * - ed_hv_tie
     - typ_3p30V_25C
     - 0
     - 1
     - none
     - 0.1
   * - ed_hv_tie
     - slow_3p00V_125C
     - 0
     - 1
     - none
     - 0.1
   * - ed_hv_mux2_1
     - typ_3p30V_25C
     - 113
     - 8
     - 105.6
     - 29.1
   * - ed_hv_mux2_1
     - slow_3p00V_125C
     - 113
     - 8
     - 94.6
     - 39.2
   * - ed_hv_dfrbp_1
     - typ_3p30V_25C
     - 769
     - 0
     - 716.3
     - 423.6
   * - ed_hv_dfrbp_1
     - slow_3p00V_125C
     - 734
     - 0
     - 624.0
     - 341.2
   * - ed_hv_hdrsw_8
     - typ_3p30V_25C
     - 3
     - 2
     - 1.4
     - 1.1
   * - ed_hv_hdrsw_8
     - slow_3p00V_125C
     - 3
     - 2
     - 1.3
     - 1.0

The six cells of a0bc282 took 838.2 CPU s, against 1,550.8 s before, and
the five new cells 45.1 s. Of the 883.3 s, the constraint searches took
508.1 s, the delay tables 344.7 s, pin capacitance 19.4 s and leakage
11.2 s. The run of commit 4523368 (``make charz`` on 8 cores) had taken
1,341.7 s for the six cells, so CPU seconds on this machine vary by about
15 % with its load. The searches took 5.04 transients a point over both
corners, not counting the clear-edge runs and the level boundaries. The
same characteriser, committed as 96dc15e, wrote the committed Liberty in
``make views`` on 8 cores on 2026-12-20, in 2 min 4 s of wall time and
948.2 CPU s, and its report stated the run within the budget.

ed_hv_xor3_1 joined after those runs, and the library no longer keeps to
the budget. ``make charz-budget`` on the tree that added it (2026-12-20, 6
min 45 s of wall time on a machine that other jobs shared) reported
"this run 1365.8 s, OVER the budget" and stopped before its comparison.
ed_hv_xor3_1 took 327 transients and 291.4 CPU s at typ_3p30V_25C and 351
transients and 508.7 CPU s at slow_3p00V_125C, and the other cells 565.7 s
together. Each of its three inputs switches X in four side states, none of
which is the slowest at every probe, so all four are simulated over the
whole grid. Its pilots at the heaviest load need 14.14 ns (typical) and
20 ns (slow) of settling, so their windows are doubled once at
typ_3p30V_25C (20 ns) and twice at slow_3p00V_125C (40 ns), as the report
of the CI run of commit 1e13448 (``make charz``, two cores) gives them. The
overrun stands as a row in ``signoff/pending``. ``make charz-budget`` at
commit 1efa6ca, which takes pin capacitance in every side state, reported
"this run 3175.2 s, OVER the budget" on 2026-12-21 (15 min 4 s of wall
time, beside a two-core CI run on the other cores). Pin capacitance took
137.0 s of it. Its delay decks are those of the run above, and took
about 2.3 times the CPU seconds there.

Each lever was measured on the delay tables of ed_hv_mux2_1 and
ed_hv_dfrbp_1 with the levers after it switched off (every window
settling for 10 ns, every side state over the whole grid), on the same
machine and day. The last row is the run of the whole tree that took
924.5 s. The CPU seconds at typ_3p30V_25C and slow_3p00V_125C are given in
the following table. Runs of the same decks on this machine differ by
about 10 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Lever
     - ed_hv_mux2_1 (s)
     - ed_hv_dfrbp_1 (s)
     - searches (s)
   * - none (a0bc282)
     - 103.9, 92.2
     - 342.7, 323.4
     - 359.4, 288.1
   * - sources altered, not reset, between transients, and the
       flip-flop's clock low for 2.5 ns between its two edges
     - 92.5, 85.0
     - 225.3, 242.6
     - 273.2, 258.0
   * - settling sized from the pilots
     - 31.6, 42.8
     - 164.6, 174.2
     - unchanged
   * - side states at the probes, the grid for the slowest
     - 28.7, 32.3
     - 107.7, 144.0
     - unchanged

Two levers were tried and not kept. A search step limit of 0.1 ns or
0.2 ns in place of 0.05 ns cut the searches' CPU at slow_3p00V_125C by 14 %
and 23 %, but moved an entry of hold_rising by 1.01 and 1.09 times the
search's resolution. A step limit of 20 ps in place of 10 ps in the
delay decks of ed_hv_inv_1 at slow_3p00V_125C moved a slew by 1.24 times
and a fall_power entry by 3.5 times its rebuilt tolerance.

8. Rebuilt tables
=================

``python -m edris.charz.compare COMMITTED BUILT ...`` compares a rebuilt
Liberty with the committed one entry by entry, and exits with 1 past a
tolerance or with 2 where a file can't be read. Delays and slews may move
by 1 % or 0.5 ps, energy, leakage and pin capacitance by 1 %, and a
constraint by the resolution of its search (10 % of the value or 4 ps),
which bounds its final bracket. A table or figure that one file has and
the other lacks fails, and a cell that only the rebuilt file holds is
listed as new. The run of section 7 was compared with the files of commit
a0bc282 (``git show a0bc282:views/liberty/...``). Every entry of the six
cells lay within its tolerance. The largest move of each kind over both
corners is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Kind
     - Share of tolerance
     - Entry
   * - delay
     - 0.105
     - ed_hv_mux2_1 A0 to X cell_fall, 0.06 ns and 0.001 pF, typ_3p30V_25C
       (0.21947 ns against 0.2197 ns), and ed_hv_dfrbp_1 CLK to Q cell_fall,
       0.02 ns and 0.003 pF, slow_3p00V_125C
   * - slew
     - 0.557
     - ed_hv_mux2_1 A1 to X fall_transition, 0.17 ns and 0.001 pF,
       typ_3p30V_25C (0.05002 ns against 0.0503 ns)
   * - energy
     - 0.229
     - ed_hv_dfrbp_1 CLK to Q_N rise_power, 1.5 ns and 0.06 pF,
       slow_3p00V_125C (0.213175 pJ against 0.212689 pJ)
   * - constraint
     - 0.581
     - ed_hv_dfrbp_1 hold_rising rise_constraint, D slew 0.5 ns and CLK
       slew 1.5 ns, slow_3p00V_125C (0.0499 ns against 0.0472 ns)
   * - leakage
     - 0.011
     - ed_hv_dfrbp_1 CLK&!D&!RESET_B&!Q&Q_N, typ_3p30V_25C
   * - capacitance
     - 0.001
     - pin capacitance of ed_hv_mux2_1 and ed_hv_hdrsw_8

The constraint decks changed only in that their sources are altered, not
reset, between transients, which moves the numbers slightly, and a probe
near the boundary can then fall the other way. At typ_3p30V_25C every
constraint moved by less than 0.01 of its resolution. At slow_3p00V_125C
hold_rising moved by up to 0.58 of it, and setup_rising and
recovery_rising by up to 0.10. The hold_rising table at slow_3p00V_125C
was searched again with the characteriser of a0bc282 to read its final
brackets. Every new bracket overlaps the committed one, and every entry
moved by less than the committed bracket's width (at most 3.95 ps against
7.59 ps). Seven of the 16 entries lie inside the committed bracket, and
the other nine past its passing end by 0.01 ps to 3.95 ps. The entry of
the table above ended on 0.0454 ns to 0.0499 ns, where the committed
search had ended on 0.0429 ns (fails) to 0.0472 ns (passes). The views
must be rebuilt with ``make views`` before signoff's rebuilt check, which
holds every figure to 1 % or 0.5 ps.
