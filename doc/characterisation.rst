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
       slew (columns), found by bisection.
   * - ``min_pulse_width`` on CLK (high and low) and RESET_B (low)
     - A table of four over the pulsed pin's slew, found by bisection. A
       pulse narrower than its ramp is drawn as a triangle whose crossings
       of 50 % still lie the width apart.
   * - ``leakage_power``
     - Every level of CLK and D with each stored state and RESET_B high,
       and every level of CLK and D with RESET_B low (twelve states, with
       Q and Q_N in the condition, as in sg13g2_stdcell).

CLK carries no internal power of its own. The energy of a clock edge that
leaves Q unchanged is not written, so a block's clock power read from this
Liberty is low by that amount.

A constraint is the least offset, between the 50 % crossings of the
constrained pin and of CLK (or of the pulse's two edges), at which the
flip-flop still works. It works when Q ends within 10 % of VDD of the
level expected, 3 ns after the last edge. The levels expected are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Works when
   * - setup (D rising, falling)
     - D reaches its new level before the edge, and Q takes it
   * - hold (D rising, falling)
     - D leaves the level after the edge, and Q keeps the level D had at
       the edge
   * - recovery
     - RESET_B rises before the edge, and Q takes D (high)
   * - removal
     - RESET_B rises after the edge, and Q stays low
   * - CLK high and low pulse, RESET_B low pulse
     - a high pulse loads a 1, a low pulse lets the master take a 1 that D
       presented while CLK was high, and a RESET_B pulse clears a stored 1

Each bisection (``edris/charz/search.py``) starts with a bracket of
-2.0 ns to 2.5 ns (0 to 2.5 ns for pulse widths). It first simulates both
ends and stops with an error if the passing end fails or the failing end
passes, because such a bracket holds no boundary and would otherwise be
reported as one of its ends. It then halves the bracket until it is
narrower than 10 % of the passing end or 0.1 ps, whichever is larger, and
reports the passing end. A search that has not resolved after 30 halvings
stops the run with an error. The bisections of a table advance together.
Each round is one deck with a transient for every point that is still
open, so the models load once per round. The search transients use the
default relative tolerance (1e-3) and a 0.05 ns step limit, because they
read only the final state. This halves their time.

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
point, the pin capacitance, three leakage states and the sum of
rise_power and fall_power. The figures that it does not simulate on their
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
prints it in the charz stage. In the run that made this page
(``make charz`` on 8 cores, 2026-12-19, 6 min 47 s of wall time), the
cells took the transients and CPU time given in the following table.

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
     - 4.6
   * - ed_hv_inv_1
     - slow_3p00V_125C
     - 26
     - 2
     - 4.2
   * - ed_hv_mux2_1
     - typ_3p30V_25C
     - 153
     - 8
     - 153.8
   * - ed_hv_mux2_1
     - slow_3p00V_125C
     - 153
     - 8
     - 148.1
   * - ed_hv_dfrbp_1
     - typ_3p30V_25C
     - 1,328
     - 0
     - 1,467.1
   * - ed_hv_dfrbp_1
     - slow_3p00V_125C
     - 1,264
     - 0
     - 1,272.7
   * - ed_hv_hdrsw_8
     - typ_3p30V_25C
     - 3
     - 2
     - 1.2
   * - ed_hv_hdrsw_8
     - slow_3p00V_125C
     - 3
     - 2
     - 1.2

The ed_hv_hdrsw_8 rows come from the ``make charz`` run of 2026-12-20 on
8 cores, which added the header. In that run the other cells took the
same transient counts, and between 67 % and 107 % of the CPU seconds given
above.

The flip-flop's bisections start cold, from the whole bracket, and took 7
to 16 transients each at the typical corner, two of them for the bracket's
ends. They and the 25-point edge decks make up almost all of its time. On
two cores (``.ci/run`` under ``taskset -c 0,1`` on a clean clone of commit
2cd440c), the charz stage took 1,108 s of a 21-minute run.
