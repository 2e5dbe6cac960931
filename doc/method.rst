=======================
Characterisation method
=======================

1. Stimulus and thresholds
==========================

The thresholds and the slew derate are read from the header of the kit's tt Liberty file. It gives input and output thresholds of 50%, slew thresholds of 20% and 80% and a slew derate of 1.0. A table slew s is applied as a straight ramp from rail to rail that lasts s / 0.6 times the derate, so that its 20% to 80% time equals s. Delay is measured from the input's 50% crossing to the output's 50% crossing, and transition between the output's 20% and 80% crossings.

2. Sessions
===========

A session is one ngspice batch process. It holds up to 40 table points of one arc in one side state, or every side state of one input pin's capacitance. The process uses one thread (num_threads=1 and OMP_NUM_THREADS=1) and its own folder under build/run/. The deck loads the tt section of sky130.lib.spice and the kit's cell netlist once. Its .control block then takes the points in turn, alters the sources and the load for each, runs one transient and measures it with meas statements.

Results leave ngspice only as "name = value" lines. The parser requires every expected name with a finite value, and a zero exit status. A missing or failed value stops the job with a message that names the cell, arc, point and deck.

Every arc runs in a thread of its own and can start several sessions at once, so that one arc can use several cores. One runner serves all arcs of a build and lets at most one ngspice process run per core, or as many as -j gives. Once a session fails, no further session starts.

3. Delay and transition decks
=============================

Three deck templates measure the delay and transition tables. Table 1 gives the stimulus of one table point in each. Edges that only set up a state are fast ramps of 0.01 ns slew.

.. list-table:: Table 1. Delay decks
   :header-rows: 1
   :widths: 16 24 60

   * - deck
     - arcs
     - stimulus per point
   * - flop_delay
     - CLK to Q of dfrtp_2, edfxtp_1 and sdfxtp_1, and GATE_N to Q of dlxtn_1
     - Edge 0, a fast pulse on the related pin, stores a zero. The data pin rises, and active edge 1 at the table slew captures a one (Q rises). The related pin returns at the table slew, the data pin falls, and active edge 2 captures a zero (Q falls). The data pin changes setup_ns of the cell specification (1 ns) before each measured edge begins.
   * - unate_delay
     - CLK to GCLK of dlclkp_1 and sdlclkp_4, and D to Q of dlxtn_1
     - The side pins hold the path open. The related pin rises and then falls at the table slew, and the positive-unate output rises, then falls.
   * - clear_delay
     - RESET_B to Q of dfrtp_2
     - A fast clock edge with D high stores a one. CLK and D then go to the levels of the side state, and RESET_B falls at the table slew (Q falls).

flop_delay and unate_delay yield the rising and the falling output from one transient per point.

The active edge of flop_delay is the rising edge of CLK for the flip-flops. For dlxtn_1 the related pin is GATE_N and its waveform is inverted, so the latch opens on each falling edge of GATE_N and the delay is measured from that edge. The data pin is D, or SCD in the states of sdfxtp_1 with SCE high.

In unate_delay a clock gate's enabling side pins (GATE, SCE or both) are held high, so its latch is open while CLK is low and GCLK follows CLK. On dlxtn_1 GATE_N is held low, so the latch is open and Q follows D.

In clear_delay the clock edge rises at 0.3 ns and D moves to its state's level at 1 ns. Where the state has CLK low, the clock pulse ends before D moves. Where it has CLK high, the clock stays high after the storing edge, and D moves only once the master latch is shut. RESET_B falls one settle window (section 4) after D moves, so the stored one has reached Q.

4. Settling, checks and time step
=================================

After each measured ramp the deck allows a settle window of 0.5 ns + 6 x drive_kohm x load + half the ramp time, with drive_kohm in kohm and the load in pF. drive_kohm is set in the cell specification and sizes this window only. The output is measured where each measured edge begins and at the end of its window, and both values must lie within 2% of VDD of their rails. A failed check stops the job with the cell, arc, point and deck. A transition of zero or less stops it in the same way.

The first crossing of each threshold is used. A point is flagged in build/cells/CORNER/CELL.flags where the output, after its 50% crossing, returns past that threshold by more than 5% of the swing within the window.

The maximum time step is one twentieth of the faster of the input ramp and an estimate of the output edge (0.015 ns + 1.4 x drive_kohm x load), clamped to the range 0.5 ps to 5 ps. A probe on dlclkp_1 at 0.01 ns slew and 0.5 fF moved the transition by 0.4 ps between steps of 1 ps and 5 ps, and by 0.03 ps between steps of 0.2 ps and 1 ps.

5. Side states
==============

Each arc lists in its cell specification the side states it is measured in. A state gives the level of every input that the deck does not drive, and it can name the data pin where that depends on the state. Table 2 gives the arcs that list more than one state. Every other arc has a single state.

.. list-table:: Table 2. Arcs with several side states
   :header-rows: 1
   :widths: 20 80

   * - arc
     - states, in the order listed
   * - dfrtp_2 RESET_B to Q
     - CLK and D at 0 and 1, 0 and 0, 1 and 1, 1 and 0
   * - sdlclkp_4 CLK to GCLK
     - GATE and SCE at 1 and 0, 0 and 1, 1 and 1
   * - sdfxtp_1 CLK to Q
     - SCE at 0 with SCD at 0 or 1 (data D), then SCE at 1 with D at 0 or 1 (data SCD)

Each state of such an arc is first simulated at the four corners of the kit's grid and at its centre point. For each output edge, the state with the largest delay summed over those five points is written, and a tie goes to the state listed first. Rise and fall can take different states. Each state so chosen is then simulated over the whole grid, refinement included, and supplies the tables of its own edge.

The clear arc of dfrtp_2 has no when condition, so its table must hold the slowest state that any level of CLK and D allows. Its search therefore includes CLK high, although *uvula-ladder architecture*, section 6.3, names CLK low for this arc. CLK low came out slower at tt_025C_1v80.

6. Grid refinement
==================

Each arc starts on the kit's 7 by 7 grid for that arc. The midpoint of every interval of one axis is simulated on every grid line of the other axis. Each simulated value is compared with the table lookup at that point. The lookup follows OpenSTA's rule of bilinear interpolation inside the grid and linear extrapolation from the end interval outside it.

The bound of an arc is 5% of the simulated value or 2 ps, whichever is larger. A midpoint whose lookup misses by more than half the bound in any table of the arc joins its axis, the worst first, and its new grid line is simulated. At most two rounds add points, and no axis grows beyond 12 points. The intervals made in the last round are checked once more without adding points. The midpoints of the other axis are not simulated on a grid line that a round adds. No point of an arc is simulated twice during refinement.

An arc whose final grid misses the full bound at any checked midpoint is left out of the library. It is printed and listed in build/cells/CORNER/misses.txt, and it must then stand in signoff/pending by name with its measured error. Each table is written on its final grid, with a table template named after the grid's size (for example delay_template_8x9).

7. Pin capacitance
==================

Each input pin is ramped up and then down at the middle slew of the first arc's kit grid, 0.122474 ns on the kit's grids. This is repeated in each side state that the cell specification lists for the pin. The charge drawn from the input source over an edge, from the start of the ramp to 0.5 ns after its end, divided by VDD, gives that edge's capacitance in that state. The time step is one twentieth of the ramp, clamped to the same range as above.

The largest value over the states is written per edge as rise_capacitance and fall_capacitance, and the Liberty capacitance is the mean of the two. A charge of the wrong sign stops the job.

8. Outputs
==========

Each cell at a corner gets a Liberty fragment build/cells/CORNER/CELL.lib and its flag list CELL.flags. Each corner gets misses.txt and summary.json. The summary holds the CPU time and point count of every session and, for every arc, its states, the mean probe delay of each state, the state written per output edge, the kit and final grid sizes, the points added, the number of points simulated and the worst midpoint error per table. The reports on side states and grids and on the error against the kit's tables are generated from the summary and from signoff's report (uvula.report.states and uvula.report.kit).

The fragments are merged into build/lib/CORNER/uvula_ladder__CORNER.lib, whose header repeats the kit header's attributes with the corner's operating conditions. Its first lines name the generator, the command and the commit. make sample keeps the cells of the committed library and replaces those of the sample.

Every output is written to a temporary name and renamed when complete, so an interrupted run leaves no partial file.

9. Rules for parts not yet built
================================

The rules below bind parts that are not built yet. Each stands in signoff/pending under the key given until its part is built.

9.1 Constraints with no intended output edge
--------------------------------------------

Whenever the intended output of a constraint point is no transition, as in the setup of a falling GATE on a clock gate, a glitch larger than 10% of the swing at any time over the whole CLK high phase fails the point. This applies to setup as it does to hold and removal. The off-grid constraint bench judges its points by the same rule. The pending key is constraints:gate_runt_rule.

9.2 Constraints decided together with data
------------------------------------------

A pin that decides the captured value together with data is searched in every data state in which it does so, and the largest requirement is written. This covers DE of edfxtp_1, and SCE of sdfxtp_1 with D and SCD unequal. Liberty holds one rise_constraint table per pin, so one state alone can understate the requirement. The off-grid constraint bench uses the same states, and the constraint budget counts the search in each of them. The pending key is constraints:worst_data_state.

9.3 Return conductor resistance
-------------------------------

The series resistance of a wire loop is the signal's resistance plus the return bar's resistance. The return bar's resistance is computed from its own width, with the temperature scaling of its own layer. The sum is used in the survey figures, the reduced model and the reference ladder alike. Equation 1 of On-Chip Inductance Cons and Pros (section II) is proportional to resistance, so leaving out the return resistance would halve the damping of a line whose return bar is as wide as the signal. The pending key is wires:return_resistance.
