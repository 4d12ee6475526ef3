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

One deck covers one arc of one cell at one corner. It holds a transient for
each of the 25 grid points, and each transient carries a rising and then a
falling input edge, so the rise and fall tables of a point come from one
run and the models load once per arc. Pin capacitance takes one transient
per input, and leakage one DC operating point per input state. Section 4
gives the flip-flop's decks, which differ.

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
       the top load in the slow corner (0.77 ns in the ``make charz`` run
       named in section 7).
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
     - 10 ns after each ramp
     - Each crossing must lie inside its own edge's window, and the output
       must end within 1 % of its rail, or the run stops with an error.
   * - Pin capacitance
     - 0.17 ns slew, 0.001 pF on each output
     - the middle slew and the lightest load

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
       at the window's end over the window's length, and less the load's
       C VDD\ :sup:`2` on the rising output, where the supply charges the
       load. Values are in pJ. A falling output can give a negative value,
       because the input's ramp returns charge to VDD through the PMOS gate
       and the coupling of the input to the rail.
   * - rise_capacitance, fall_capacitance
     - Charge delivered by the input's source over the rising or falling
       window, divided by VDD. ``capacitance`` is their mean.
   * - leakage_power
     - VDD times the supply current at a DC operating point, for every
       state of the inputs. ``cell_leakage_power`` is the mean over the
       states.

A measure that ngspice does not give, gives twice or gives as something
other than a finite number stops the run with the deck's name. No table
entry is ever filled with a zero or a default.

4. Flip-flop
============

ed_hv_dfrbp_1 is characterised by ``edris/charz/sequential.py``. Every
transient starts with RESET_B low, so that the state is known, and then
drives the pins through straight edges whose times and levels are deck
parameters, set with ``alterparam`` before each transient. Pins that no
table index drives switch with the middle slew (0.17 ns). Each output
carries 0.001 pF while the other is measured, and both carry it in the
constraint searches.

The decks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Liberty group
     - Deck
   * - CLK to Q and Q_N, ``rising_edge``
     - One deck per output over the 5 by 5 grid of CLK slew and load. Each
       transient loads a 1 on a first clock edge and a 0 on a second, and
       both edges are measured with the method of section 3. The timing
       sense is ``non_unate``, as in sg13g2_stdcell. Q_N is driven from Q,
       so a load on Q slows Q_N. The Q_N tables hold with 0.001 pF on Q.
   * - RESET_B to Q (``clear``) and to Q_N (``preset``)
     - One deck per output and CLK level over the 5 by 5 grid of RESET_B
       slew and load, after a 1 has been loaded and D set high. The clear
       reaches the outputs through the slave latch while CLK is low, and
       through the master and the transfer gate while CLK is high, so each
       point takes the slower of the two CLK levels, with its slew and
       energy. D is isolated from the clear's path in either phase and is
       held high.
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
     - 0.2422
     - 0.4783
     - 0.4719
     - 86
   * - hold, D rising
     - slow_3p00V_125C
     - -0.1375
     - -0.0724
     - 0.4720
     - 106
   * - hold, D falling
     - slow_3p00V_125C
     - -0.2148
     - -0.2046
     - 0.6876
     - 90
   * - recovery
     - slow_3p00V_125C
     - -0.2671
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
node sets, run at typ_3p30V_25C on the netlist of the ``make charz`` run
of section 7) gives 2.45 pW and 3.21 pW for a stored 0 and 1, where the
Liberty gives 2.38 pW and 3.21 pW.

5. Cells with no logic output
==============================

ed_hv_hdrsw_8 has one input (EN) and two bidirectional signal pins (VIN and
VVDD), and no logic output. Its Liberty entry holds the capacitance of each
pin and two leakage states, and no arc. Each bidirectional pin's
capacitance is taken with the switch open, with EN and the far pin held at
0, because a closed switch would add the far side's junctions and the
channel to the pin. EN is taken with VIN and VVDD at 0. The charge over
swing is measured as for an input (section 2).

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

Rise and fall capacitance cannot be told apart by a second source at this
point. Charge over swing is the change in the input's charge between two
settled states, which is the same on the way up and the way down, so the
two figures differ by less than 0.1 % and a swap of them is not caught.

7. Run report
=============

The characteriser writes ``build/charz/report.txt`` with the decks,
transients, DC points and CPU seconds of every cell and corner, and CI
prints it in the charz stage. Below them it lists each constraint table's
transients and level boundary (section 4) and the pulse widths limited by
the ramp. In the run that made this page (``make charz`` on 8 cores,
2026-12-20, commit 4523368, 2 min 59 s of wall time), the cells took the
transients and CPU time given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18 20

   * - Cell
     - Corner
     - Transients
     - DC points
     - CPU (s)
   * - ed_hv_inv_1
     - typ_3p30V_25C
     - 26
     - 2
     - 3.0
   * - ed_hv_inv_1
     - slow_3p00V_125C
     - 26
     - 2
     - 3.2
   * - ed_hv_mux2_1
     - typ_3p30V_25C
     - 153
     - 8
     - 98.8
   * - ed_hv_mux2_1
     - slow_3p00V_125C
     - 153
     - 8
     - 101.9
   * - ed_hv_dfrbp_1
     - typ_3p30V_25C
     - 809
     - 0
     - 600.5
   * - ed_hv_dfrbp_1
     - slow_3p00V_125C
     - 778
     - 0
     - 531.5
   * - ed_hv_hdrsw_8
     - typ_3p30V_25C
     - 3
     - 2
     - 1.3
   * - ed_hv_hdrsw_8
     - slow_3p00V_125C
     - 3
     - 2
     - 1.4

The flip-flop's searches took 5.06 transients a point over both corners,
not counting the clear-edge runs and the level boundaries. With the
bisections that started cold from the whole bracket, the same machine took
1,328 and 1,264 transients and 821.1 and 739.6 CPU seconds at the two
corners (``make charz`` of 2026-12-20 on commit cf21d3e, before the root
finder).
The 25-point edge decks now take about half of the flip-flop's time.
