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
per input, and leakage one DC operating point per input state.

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
       named in section 6).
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

4. Cells with no logic
======================

ed_hv_tap has no signal pin. Its Liberty entry holds the area, a
``cell_leakage_power`` of 0, ``dont_touch`` and ``dont_use``, and a comment
with the reason. The reason is that the cell holds only the NWell and
substrate ties, so it has no arc, no pin capacitance and no input state.
signoff's logic and arcs checks note that the cell has no output and no
arc, and its liberty check compares the cell's pins and area with the
other views.

5. Checks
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
   * - cell_leakage_power
     - the mean of the leakage_power states, by hand
     - within 0.1 %
   * - specify delays
     - the Liberty table entry that the Verilog banner names
     - equal to the printed precision

Rise and fall capacitance cannot be told apart by a second source at this
point. Charge over swing is the change in the input's charge between two
settled states, which is the same on the way up and the way down, so the
two figures differ by less than 0.1 % and a swap of them is not caught.

6. Run report
=============

The characteriser writes ``build/charz/report.txt`` with the decks,
transients, DC points and CPU seconds of every cell and corner, and CI
prints it in the charz stage. In the run that made this page
(``make charz`` on 8 cores, 2026-12-19), the inverter took 26 transients,
two DC points and 4 to 5 CPU seconds per corner.
