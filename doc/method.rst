=======================
Characterisation method
=======================

1. Stimulus and thresholds
==========================

The thresholds and the slew derate are read from the header of the kit's tt Liberty file. It gives input and output thresholds of 50%, slew thresholds of 20% and 80% and a slew derate of 1.0. A table slew s is applied as a straight ramp from rail to rail that lasts s / 0.6 times the derate, so that its 20% to 80% time equals s. Delay is measured from the input's 50% crossing to the output's 50% crossing, and transition between the output's 20% and 80% crossings.

2. Sessions
===========

A job is one arc of one cell at one corner, or the capacitance of one input pin, and it runs as one ngspice batch process. The process uses one thread (num_threads=1 and OMP_NUM_THREADS=1) and its own folder under build/run/. The deck loads the tt section of sky130.lib.spice and the kit's cell netlist once. Its .control block then takes the table points in turn, alters the sources and the load for each, runs one transient and measures it with meas statements.

Results leave ngspice only as "name = value" lines. The parser requires every expected name with a finite value, and a zero exit status. A missing or failed value stops the job with a message that names the cell, arc, point and deck.

A worker pool runs the jobs in parallel. It starts one worker per core, or as many as -j gives, and the first failed job stops the others.

3. Delay and transition decks
=============================

Three deck templates measure the delay and transition tables. Table 1 gives the stimulus of one table point in each. Edges that only set up a state are fast ramps of 0.01 ns slew.

.. list-table:: Table 1. Delay decks
   :header-rows: 1
   :widths: 16 24 60

   * - deck
     - arc
     - stimulus per point
   * - flop_delay
     - dfrtp_2 CLK to Q, RESET_B high
     - Edge 0, a fast ramp, stores a zero. D rises, and edge 1 at the table slew captures a one (Q rises). CLK falls at the table slew, D falls, and edge 2 captures a zero (Q falls). D changes setup_ns of the cell specification (1 ns) before each measured edge begins.
   * - clock_gate_delay
     - dlclkp_1 CLK to GCLK, GATE high
     - GATE is held high, so the latch is open while CLK is low. CLK then rises and falls at the table slew (GCLK rises, then falls).
   * - clear_delay
     - dfrtp_2 RESET_B to Q
     - One clock pulse with D high stores a one. CLK then stays low and RESET_B falls at the table slew (Q falls).

flop_delay and clock_gate_delay yield the rising and the falling output from one transient per point.

4. Settling, checks and time step
=================================

After each measured ramp the deck allows a settle window of 0.5 ns + 6 x drive_kohm x load + half the ramp time, with drive_kohm in kohm and the load in pF. drive_kohm is set in the cell specification and sizes this window only. The output is measured where each measured edge begins and at the end of its window, and both values must lie within 2% of VDD of their rails. A failed check stops the job with the cell, arc, point and deck. A transition of zero or less stops it in the same way.

The first crossing of each threshold is used. A point is flagged in build/cells/CORNER/CELL.flags where the output, after its 50% crossing, returns past that threshold by more than 5% of the swing within the window.

The maximum time step is one twentieth of the faster of the input ramp and an estimate of the output edge (0.015 ns + 1.4 x drive_kohm x load), clamped to the range 0.5 ps to 5 ps. A probe on dlclkp_1 at 0.01 ns slew and 0.5 fF moved the transition by 0.4 ps between steps of 1 ps and 5 ps, and by 0.03 ps between steps of 0.2 ps and 1 ps.

5. Pin capacitance
==================

Each input pin is ramped up and then down at the middle slew of the first arc's grid, 0.122474 ns on the kit's grids. This is repeated in each side state that the cell specification lists for the pin. The charge drawn from the input source over an edge, from the start of the ramp to 0.5 ns after its end, divided by VDD, gives that edge's capacitance in that state. The time step is one twentieth of the ramp, clamped to the same range as above.

The largest value over the states is written per edge as rise_capacitance and fall_capacitance, and the Liberty capacitance is the mean of the two. A charge of the wrong sign stops the job.

6. Outputs
==========

Each cell at a corner gets a Liberty fragment build/cells/CORNER/CELL.lib and its flag list CELL.flags, and each corner gets summary.json with the CPU time of every job. The fragments are merged into build/lib/CORNER/uvula_ladder__CORNER.lib, whose header repeats the kit header's attributes with the corner's operating conditions. Its first lines name the generator, the command and the commit. make sample keeps the cells of the committed library and replaces those of the sample.

Every output is written to a temporary name and renamed when complete, so an interrupted run leaves no partial file.

7. Rules for parts not yet built
================================

The rules below bind parts that are not built yet. Each stands in signoff/pending under the key given until its part is built.

7.1 Constraints with no intended output edge
--------------------------------------------

Whenever the intended output of a constraint point is no transition, as in the setup of a falling GATE on a clock gate, a glitch larger than 10% of the swing at any time over the whole CLK high phase fails the point. This applies to setup as it does to hold and removal. The off-grid constraint bench judges its points by the same rule. The pending key is constraints:gate_runt_rule.

7.2 Constraints decided together with data
------------------------------------------

A pin that decides the captured value together with data is searched in every data state in which it does so, and the largest requirement is written. This covers DE of edfxtp_1, and SCE of sdfxtp_1 with D and SCD unequal. Liberty holds one rise_constraint table per pin, so one state alone can understate the requirement. The off-grid constraint bench uses the same states, and the constraint budget counts the search in each of them. The pending key is constraints:worst_data_state.

7.3 Return conductor resistance
-------------------------------

The series resistance of a wire loop is the signal's resistance plus the return bar's resistance. The return bar's resistance is computed from its own width, with the temperature scaling of its own layer. The sum is used in the survey figures, the reduced model and the reference ladder alike. Equation 1 of On-Chip Inductance Cons and Pros (section II) is proportional to resistance, so leaving out the return resistance would halve the damping of a line whose return bar is as wide as the signal. The pending key is wires:return_resistance.
