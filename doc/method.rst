=======================
Characterisation method
=======================

1. Stimulus and thresholds
==========================

The thresholds and the slew derate are read from the header of the kit's tt Liberty file. It gives input and output thresholds of 50%, slew thresholds of 20% and 80% and a slew derate of 1.0. A table slew s is applied as a straight ramp from rail to rail that lasts s / 0.6 times the derate, so that its 20% to 80% time equals s. Delay is measured from the input's 50% crossing to the output's 50% crossing, and transition between the output's 20% and 80% crossings.

2. Sessions
===========

Every deck simulates the netlist that `signoff extract signoff/uvula.toml CELL` writes to build/extracted/CELL.spice from the kit's layout of the cell. It is flat, keeps the kit's port order and carries the capacitances that Magic extracts from the layout, which the kit's own tables also include. make extract writes it one cell at a time, and make test, make sample and make library run that target first. The kit reader gives every deck and test this one file per cell and stops where it is missing. A cell that Magic cannot match is left out of the build only where signoff/pending lists it under extract:CELL, and otherwise stops the build.

signoff simulates the same netlists (parasitics = "c" in signoff/uvula.toml) and holds the pooled median error against the kit's tables to 10%.

A session is one ngspice batch process. It holds up to 40 table points of one arc in one side state, up to 40 points of one constraint table in one state, or every side state of one input pin's capacitance. The process uses one thread (num_threads=1 and OMP_NUM_THREADS=1) and its own folder under build/run/. The deck loads the device models and the cell's extracted netlist once. Its .control block then takes the points in turn, alters the sources and the load for each, runs one transient and measures it with meas statements.

Loading the whole tt section of sky130.lib.spice costs about 6 CPU s on this machine, more than all the transients of a short session. A deck therefore loads only the files of that section which its netlist needs (src/uvula/kit/models.py). The reader follows the section's includes, takes the file that defines each device type the netlist instantiates (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__special_nfet_01v8 in the six cells), and adds every file that defines a parameter which a loaded line reads, until nothing more is needed. Lines inside subcircuits count only for the devices taken, because ngspice reads the others' parameters only when they are instantiated. The section's own .param lines and its .option scale lines are copied in as lines. For the six cells this gives models_fet.spice, the special nfet's model and mismatch files, models_global.spice and the fet_tt and res_nom parameter files, which load in 0.11 to 0.17 CPU s where the whole section takes 5.6 to 6.2 CPU s. A netlist that instantiates a device type outside the subset stops the deck with the device's name. One point of every cell gives the same values to a relative 1e-6 with the subset and with the whole section (tests/test_models.py). signoff's header is not changed, so signoff's checks and the project's benches still load the whole section.

Results leave ngspice only as "name = value" lines. The parser requires every expected name with a finite value, and a zero exit status. A missing or failed value stops the job with a message that names the cell, arc, point and deck.

Every arc and every constraint table runs in a thread of its own and can start several sessions at once, so that one arc can use several cores. One runner serves all arcs of a build and lets at most one ngspice process run per core, or as many as -j gives. Once a session fails, no further session starts.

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
     - Edge 0, a fast pulse on the related pin, stores a zero. The data pin rises, and active edge 1 at the table slew captures a one (Q rises). The related pin returns at the table slew, the data pin falls, and active edge 2 captures a zero (Q falls). The data pin changes setup_ns of the cell specification (1 ns) before each measured edge begins. Edge 1 also waits for the settle window of section 4 after edge 0 at the point's load, because an extracted flip-flop can power up storing a one (dfrtp_2 does), and at large loads its output needs longer than setup_ns to reach the stored zero.
   * - unate_delay
     - CLK to GCLK of dlclkp_1 and sdlclkp_4, and D to Q of dlxtn_1
     - The side pins hold the path open. The related pin rises and then falls at the table slew, and the positive-unate output rises, then falls.
   * - clear_delay
     - RESET_B to Q of dfrtp_2
     - A fast clock edge with D high stores a one. CLK and D then go to the levels of the side state, and RESET_B falls at the table slew (Q falls).

flop_delay and unate_delay yield the rising and the falling output from one transient per point.

Every delay deck also measures the ECSM waveform of each output edge it yields. The output's crossing times at 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95 and 0.98 of the swing are taken from the input's 50% crossing, by the same trigger as the delay. A fraction counts the share of the swing travelled, so on a falling output 0.2 is the crossing of 80% of VDD. The thresholds are those of the kit header, so the 0.5 entry is the delay, and the 0.8 entry less the 0.2 entry is the transition. Crossing times that do not rise with the fraction stop the job. The waveforms ride on the grid that the delay and transition tables decide (section 6) and are not refined on their own.

The active edge of flop_delay is the rising edge of CLK for the flip-flops. For dlxtn_1 the related pin is GATE_N and its waveform is inverted, so the latch opens on each falling edge of GATE_N and the delay is measured from that edge. The data pin is D, or SCD in the states of sdfxtp_1 with SCE high.

In unate_delay a clock gate's enabling side pins (GATE, SCE or both) are held high, so its latch is open while CLK is low and GCLK follows CLK. On dlxtn_1 GATE_N is held low, so the latch is open and Q follows D.

In clear_delay the clock edge rises at 0.3 ns and D moves to its state's level at 1 ns. Where the state has CLK low, the clock pulse ends before D moves. Where it has CLK high, the clock stays high after the storing edge, and D moves only once the master latch is shut. RESET_B falls one settle window (section 4) after D moves, so the stored one has reached Q.

4. Settling, checks and time step
=================================

After each measured ramp the deck allows a settle window of 0.5 ns + 6 x drive_kohm x load + half the ramp time, with drive_kohm in kohm and the load in pF. drive_kohm is set in the cell specification and sizes this window only. The output is measured where each measured edge begins and at the end of its window, and both values must lie within 2% of VDD of their rails. A failed check stops the job with the cell, arc, point and deck. A transition of zero or less stops it in the same way.

The first crossing of each threshold is used. A point is flagged in build/cells/CORNER/CELL.flags where the output, after its 50% crossing, returns past that threshold by more than 5% of the swing within the window.

The maximum time step is one twentieth of the faster of the input ramp and an estimate of the output edge (0.015 ns + 1.4 x drive_kohm x load), clamped to the range 0.5 ps to 5 ps. A probe on dlclkp_1 at 0.01 ns slew and 0.5 fF moved the transition by 0.4 ps between steps of 1 ps and 5 ps, and by 0.03 ps between steps of 0.2 ps and 1 ps.

The step was also checked on the CLK to Q arcs of dfrtp_2 and edfxtp_1 at tt_025C_1v80 by `PDK_ROOT=/opt/pdk build/venv/bin/python tests/cases/probes/clk_q_time_step.py` at commit 071a3d4. The probe builds its sessions with the build's own point_session and runs each one at the rule's step and at a quarter of it. At the table point of 0.650743 ns slew and the fifth load of the grid (37.3 fF for dfrtp_2, 24.5 fF for edfxtp_1), the rule gives its largest step of 5 ps. There the rule's step reproduces the committed cell_rise and cell_fall to their last printed digit, and the quarter step moves them by at most 0.05 ps (0.008%). Off the grid the simulated delays lie above the committed tables' lookup by 7.3 to 7.6 ps (1.1%) at 1.0 ns slew, and by 0.7 to 4.4 ps at the geometric middle of the load interval below. Delay rises ever more slowly with slew above 0.28 ns, so the bilinear lookup between grid slews lies under the curve throughout those intervals. This interpolation, and not the time step, is why simulations at off-grid slews of 0.47 to 1.12 ns all come out above the library. The error stays under the half bound of section 6, so refinement adds no slew there.

5. Side states
==============

Each arc lists in its cell specification the side states it is measured in. A state gives the level of every input that the deck does not drive, and it can name the data pin where that depends on the state. An arc with a single state is written as one timing group without a when condition. Table 2 gives the arcs that list more than one state, with the when condition of each state in the order listed.

.. list-table:: Table 2. Arcs with several side states
   :header-rows: 1
   :widths: 20 40 40

   * - arc
     - states, in the order listed
     - when conditions
   * - dfrtp_2 RESET_B to Q
     - CLK and D at 0 and 1, 0 and 0, 1 and 1, 1 and 0
     - !CLK&D, !CLK&!D, CLK&D, CLK&!D
   * - sdlclkp_4 CLK to GCLK
     - GATE and SCE at 1 and 0, 0 and 1, 1 and 1
     - GATE&!SCE, !GATE&SCE, GATE&SCE
   * - sdfxtp_1 CLK to Q
     - SCE at 0 with SCD at 0 or 1 (data D), then SCE at 1 with D at 0 or 1 (data SCD)
     - !SCE&!SCD, !SCE&SCD, SCE&!D, SCE&D

Every state of such an arc is simulated over the whole grid and written as a timing group of its own. The group carries a when condition that names the side pins in the order the state gives them, and an sdf_cond that names the same levels in SDF syntax (for !CLK&D, CLK == 1'b0 && D == 1'b1). The data pin that a state switches takes no part in its condition. The delay and transition tables of a group and its internal_power group (section 8.2) come from that state's own runs, so the delay and the transition at each point belong to one waveform. A timing tool without case analysis takes the worst of the groups. OpenSTA 3.1.0 reads these groups without a warning, and its write_sdf gives each sdf_cond as a COND entry.

The states of an arc are refined together on one grid. Each round simulates every state at every new point, and a midpoint joins its axis where the table of any state misses by more than half the bound (section 6). A shared grid gives all groups of an arc the same index_1 and index_2, so a tool compares them point by point, and the arc has one max_capacitance and one max_transition. A grid per state would cost less only where one state needs a point that the others do not. The states differ only in the levels of pins that the arc does not switch, so their tables are expected to bend at the same slews and loads.

An arc is written only when every one of its groups holds its bound. Where any group misses, the whole arc is left out and listed under miss:CELL:ARC, and the line names the worst group by its when condition. A partial set of when groups would let a tool without case analysis miss the slow state.

The clear arc of dfrtp_2 is measured with CLK both low and high, as *uvula-ladder architecture*, section 6.3, lists its states, so that a group exists for either clock level at which RESET_B can fall.

6. Grid refinement
==================

Each arc starts on the kit's 7 by 7 grid for that arc. The midpoint of every interval of one axis is simulated on every grid line of the other axis, and so is the centre of every cell of the grid. Each simulated value is compared with the table lookup at that point. The lookup follows OpenSTA's rule of bilinear interpolation inside the grid and linear extrapolation from the end interval outside it.

The bound of an arc is 5% of the simulated value or 2 ps, whichever is larger. A midpoint whose lookup misses by more than half the bound in any table of the arc joins its axis, and its new grid line is simulated. A cell centre that misses by more than half the bound adds the midpoint of one of the cell's two intervals. The centre's value is compared with the straight line between the midpoints of the cell's two opposite edges along each axis, and the axis along which it departs further from that line gets the new grid line, so that the centre lies on it. The centre is then checked along the new line in the next round. Checking the grid lines alone can miss a table that bends only inside a cell, as where the larger of two searched states' requirements changes over from one state to the other (*Design review findings*, R25).

Rounds continue until every checked midpoint and centre lies within half the bound, with at most four rounds that add points. No axis grows beyond 12 points, so where an axis has room for fewer midpoints than miss, the worst are taken first. After a round adds points, every interval and cell is checked again, new lines included, reusing the points already simulated. The intervals and cells made in the fourth round are checked once more without adding points. No point of an arc is simulated twice during refinement.

A grid can also be simulated as it stands, which serves the CI sample on the grids of the committed library. Every point of the grid is then simulated once, and no midpoint or centre is simulated or added. Such a table carries no measured error of its checks. It is marked as fixed in the summary and counts as holding its bound, because its grid passed the check when it was refined.

An arc whose final grid misses the full bound at any checked midpoint or centre is left out of the library. It is printed and listed in build/cells/CORNER/misses.txt under the key miss:CELL:ARC, and it must then stand in signoff/pending under that key with its measured error. The command line exits with an error while any miss lacks its row. Each table is written on its final grid, with a table template named after the grid's size (for example delay_template_8x9).

7. Pin capacitance
==================

Each input pin is ramped up and then down at the middle slew of the first arc's kit grid, 0.122474 ns on the kit's grids. This is repeated in each side state that the cell specification lists for the pin. The charge drawn from the input source over an edge, from the start of the ramp to 0.5 ns after its end, divided by VDD, gives that edge's capacitance in that state. The time step is one twentieth of the ramp, clamped to the same range as above.

The largest value over the states is written per edge as rise_capacitance and fall_capacitance, and the Liberty capacitance is the mean of the two. A charge of the wrong sign stops the job.

8. Leakage and internal energy
==============================

8.1 Leakage
-----------

Leakage is measured in every state that the cell's function allows, and each state is set by stimulus. The cell specification lists the states as leakage entries, each with the input steps that set it and the level every output must then hold. The first step gives every input and is applied from time zero, and each later step changes some inputs 2 ns after the one before, with ramps of 0.01 ns. Table 3 gives the number of states per cell.

.. list-table:: Table 3. Leakage states
   :header-rows: 1
   :widths: 20 10 70

   * - cell
     - states
     - states allowed
   * - dfrtp_2
     - 12
     - every level of CLK and D with Q low while RESET_B is low, and both levels of Q while it is high
   * - dlclkp_1
     - 6
     - GCLK low while CLK is low, and both levels of GCLK while CLK is high
   * - sdlclkp_4
     - 12
     - as dlclkp_1, with SCE at either level
   * - edfxtp_1
     - 16
     - every level of CLK, D, DE and Q
   * - dlxtn_1
     - 6
     - Q equal to D while GATE_N is low, and both levels of Q while it is high
   * - sdfxtp_1
     - 32
     - every level of CLK, D, SCD, SCE and Q

One session per cell (deck leakage) holds every state. After the last step the state is held for 2 ms, and the VPWR current (VPB is tied to VPWR in every deck) is averaged from 1 to 1.5 ms and from 1.5 to 2 ms after it. The second average gives the leakage, which is that current times VDD. The two averages must agree within 0.2%, every output must lie within 2% of VDD of its expected rail over both windows, and the current must be positive. Otherwise the job stops with the cell, the state and the deck.

The deck sets abstol to 1e-15 A, vntol to 1e-9 V, reltol to 1e-6, gmin to 1e-15 S and the gear method, because the currents are picoamps. At the default gmin of 1e-12 S, ngspice places 1 pS across every junction, which drew more than the cell's own leakage. The nodes between stacked transistors that are both off also settle through leakage alone, so a short window measures charging current instead. The probe deck tests/cases/probes/leakage_settling_dfrtp_2.sp (run as ngspice -b DECK in a folder holding the session's .spiceinit) shows both on dfrtp_2 in state RESET_B&!CLK&D&Q. The clock returns low at 6 ns. At the default gmin the current averages 37.20 pA from 10 to 20 ns and 39.01 pA from 150 to 200 us, and the operating point with node sets on the slave latch gives 38.97 pA. At a gmin of 1e-15 S the same figures are 9.01 pA, 11.017 pA and 11.016 pA.

Each state is written as a leakage_power group whose when condition names the inputs in the order of the state's first step, then the outputs (for example RESET_B&CLK&D&!Q). cell_leakage_power is the mean over the states. The header's default_cell_leakage_power is not written, so a cell without measured leakage never reads as zero. The unit is the kit header's leakage_power_unit (1nW).

8.2 Internal energy of output arcs
----------------------------------

The delay decks integrate the current of the VPWR source over each measured edge's window, from the start of the input ramp to the end of its settle window (section 4), in the same transient that measures the delay. The internal energy of the edge is that charge times VDD, less the energy that the load drew from VPWR where the output rises (the load times VDD times the output's measured swing over the window), less the cell's cell_leakage_power times the window. Leakage over a window comes to at most about 0.0003 fJ (25 pW over 12 ns).

Each output arc gets an internal_power group in its output pin, with related_pin and a rise_power and fall_power table (fall_power only for the clear arc). Energy is in pJ, the header's voltage_unit times its capacitive_load_unit. An arc with several side states gets one internal_power group per state, with the when condition of its timing group, and each holds the energy of that state's own runs (section 5). Grid refinement (section 6) decides the grid on the delay and transition tables alone, and the energy tables simply follow the arc's final grid, with a power template named after its size (for example power_template_8x9).

8.3 Internal energy of input pins
---------------------------------

Each input pin is toggled in every state that the cell's function allows in which no output switches. Each such state is a pin_energy entry of the cell specification, which names the pin and repeats the steps and output levels of the leakage state (section 8.1) that the toggle starts from. The pin leaves its level at the table slew and returns, and the VPWR charge over each edge's window (the ramp and a settle window of 0.5 ns plus half the ramp) times VDD, less leakage over the window, gives its rise_power and fall_power. The slews are the index_1 of the kit grid of the arc related to the pin, or of the cell's first arc for a pin with no arc of its own. One session per cell (deck pin_energy) holds every state of every pin at every slew. Every output must start within 2% of VDD of its rail and stay within 10% of it over both windows, or the job stops.

Each state is written as an internal_power group of the pin, with the power_inputs template of the axis' size and a when condition. The condition names the other inputs in the order of the state's first step and then the outputs (for example RESET_B&CLK&Q for D of dfrtp_2). The outputs stand in it because they carry the stored state, which an input of a flip-flop or latch can toggle under at either level. Table 4 gives the states per pin, 113 over the six cells.

.. list-table:: Table 4. States of the input pin energy
   :header-rows: 1
   :widths: 14 10 8 68

   * - cell
     - pin
     - states
     - states in which the pin toggles and no output switches
   * - dfrtp_2
     - CLK
     - 4
     - RESET_B low with D at either level, or RESET_B high with Q equal to D
   * - dfrtp_2
     - D
     - 6
     - CLK at either level, with Q low while RESET_B is low and Q at either level while it is high
   * - dfrtp_2
     - RESET_B
     - 4
     - Q low, with CLK and D at any levels
   * - dlclkp_1
     - CLK
     - 1
     - GATE low, GCLK low
   * - dlclkp_1
     - GATE
     - 3
     - CLK low, or CLK high with GCLK at either level
   * - sdlclkp_4
     - CLK
     - 1
     - GATE and SCE low, GCLK low
   * - sdlclkp_4
     - GATE, SCE
     - 6 each
     - the other enable at either level, with CLK low, or CLK high and GCLK at either level
   * - edfxtp_1
     - CLK
     - 6
     - DE low with D and Q at any levels, or DE high with Q equal to D
   * - edfxtp_1
     - D, DE
     - 8 each
     - every level of the other two inputs and Q
   * - dlxtn_1
     - D
     - 2
     - GATE_N high, Q at either level
   * - dlxtn_1
     - GATE_N
     - 2
     - Q equal to D
   * - sdfxtp_1
     - CLK
     - 8
     - Q equal to the level the next rising edge captures (SCD with SCE high, D with SCE low)
   * - sdfxtp_1
     - D, SCD, SCE
     - 16 each
     - every level of the other three inputs and Q

An input's energy can be negative on one edge. A rising input pushes charge through the gate overlap of the p-channel devices whose sources sit on VPWR back into the supply, and the falling edge draws it again, so the rise of RESET_B on dfrtp_2 reads negative and its fall positive, by nearly the same amount.

9. Constraints
==============

9.1 Offset
----------

Setup, hold, recovery, removal and minimum pulse width are each found as the boundary of one offset x between the constrained pin's 50% crossing and the related edge's 50% crossing. The sign of x is chosen so that a larger x is always easier. For setup and recovery the constrained pin moves x before the related edge, and for hold and removal it moves x after it. For a minimum pulse width x is the width of the pulse from its first 50% crossing to its second, and both edges of the pulse have the table slew. The constrained pin moves in the direction that its table names (rising for rise_constraint).

9.2 Search
----------

The constraint deck searches one constraint table in one state, and a session holds up to 40 points of it, taken in turn. Each table and each refinement step (section 9.7) starts sessions of its own. Every point first runs at a relaxed offset of 1 ns plus both ramp times (for a pulse, 2 ns above its ramp floor). This run measures the relaxed delay d0 from the reference edge's 50% crossing to the output's 50% crossing, where the reference edge is the edge that should switch the output (Table 5). Where the point intends no output edge, the relaxed run must pass the point's rule instead, or the job stops.

The search works on a margin m that is positive where the cell works. Where the point intends an output edge, m is 1.10 d0 less the delay from the reference edge's 50% crossing to the output's first 50% crossing after it. An output that does not cross before the end of the transient is given that end as its delay. Every run, the relaxed one included, starts from a stored state and ends once its outcome is decided (section 9.9). The crossing is sought from 0.5 ns before the reference edge, and an output that is already past its threshold there (GCLK of a clock gate, still high from the clock pulse before the one measured) must first come back across it, so that only a later crossing counts. A guard of section 9.3 that fails takes the place of m. Such a run, like a run with no crossing, tells only that the point fails. Where the point intends no output edge, m is the glitch margin of section 9.3, which also tells only pass or fail.

A point that lies between two points already searched on one table line starts from the value interpolated between them. Every midpoint of refinement (section 6) and every point on a grid line that refinement adds is such a point, and where both lines through the point hold such a pair, the closer pair is used. Each side state keeps its own values for this. The rules below apply where no such pair exists, which is the case on the kit's grid.

A point with an intended output edge starts at its interpolated value or at the value of the point before it. A Newton step follows with the slope of the margin over that point's final bracket. Later steps are secant steps through the last two runs, or through the bracket's ends where one of the last two runs tells only pass or fail. Each step is placed 0.12 ps past the predicted root, on the side away from the last run, so that successive runs lie on both sides of the root and the bracket closes. The midpoint is taken instead where the step would leave the bracket, where neither pair of runs gives a secant, or after two secant steps in a row that landed on the same side as the run before them. Until one end passes and the other fails, a step that cannot be predicted, or that would move further than the current widening step, widens the search outward by 20 ps, and each widening step is twice as long as the one before.

A point with no intended output edge starts from a bracket 2 ps either side of a predicted value, which is its interpolated value where it has one. Otherwise, where the two points before it lie on the same table line as the point, the prediction is the straight line through their values. Otherwise it is the value of the point before. Where both ends pass, or both fail, the next end is placed outward from the end nearer the boundary by twice the bracket's width, so each new bracket is twice as wide as the one before. Once one end passes and the other fails, the bracket is closed by bisection.

A session's first point has no neighbour. It starts from a bracket 200 ps wide, centred on a guess set per scenario. With an intended edge it then widens by 200 ps and by twice the step before, and with none the bracket doubles as above. The search ends when the bracket is narrower than 0.25 ps, and the bracket's passing end is written. A bracket of exactly 0.25 ps, which bisection from a 4 ps bracket produces, does not end the search, whatever the rounding of its ends.

The offset is searched from -(0.5 ns plus both ramp times) to 1.5 ns plus both ramp times. A pulse width is searched from its ramp floor, the ramp time plus 2 ps, which is the shortest pulse that its two ramps allow, to 3 ns above the ramp time. A search that reaches either end of its range without enclosing the boundary, or that reaches its count limit (section 9.6), is unresolved. An unresolved search, or any error that ngspice reports in the session's log, stops the job with a message that names the cell, table, point and deck. Each margin is set to -99 before it is computed, so a failed measurement can never pass. A pulse that still works at its ramp floor takes the floor as its value.

9.3 Pass rule
-------------

The margin m of a point is positive where the cell works. Where the point intends an output edge, m is 1.10 d0 less the delay to the output's first 50% crossing (section 9.2), so a point passes when its delay is no more than 10% over the relaxed delay, the library's violation_delay_degrade_pct of 10. The output must then stay within 10% of the swing of its new rail, from two relaxed output transitions after that time to the end of the run.

Where the point intends no output edge, m is 0.1 less the largest excursion of the output from its rail as a share of the swing, which is the glitch limit. The window runs from the start of the related edge to the end of the run. This applies to setup as it does to hold and removal, so a runt that still ends at the right level fails the point.

The low CLK pulse of a clock gate also requires GCLK to come within 10% of the swing of low before the rising CLK edge's 50% crossing. Such a guard, like the one on the new rail, enters m only where it fails, so that m keeps the slope of the main rule near the boundary.

9.4 Scenarios
-------------

The cell specification's constraint entries name a scenario for each constraint and the levels of the inputs that the scenario does not drive. Table 5 gives the stimulus of each scenario. Edges that only set up a state are fast ramps as in section 3. The measured edges have the table slews, the related pin's from index_1 and the constrained pin's from index_2.

.. list-table:: Table 5. Constraint scenarios
   :header-rows: 1
   :widths: 14 30 56

   * - scenario
     - constraints, with the levels of the other inputs
     - stimulus and intended output
   * - flop_data
     - setup and hold against CLK of D on dfrtp_2 (RESET_B high), D on edfxtp_1 (DE high), D on sdfxtp_1 (SCE and SCD low) and SCD on sdfxtp_1 (SCE high, D low)
     - For setup, edge 0, a fast clock pulse, stores the level other than the one that the measured edge is to capture, and the data pin moves to the captured level x before the measured CLK edge. Q must take the captured level, with the CLK edge as reference. For hold the data pin holds the captured level from the start, so edge 0 stores it already, and it leaves that level x after the measured edge. Q has no intended edge and must keep the level, judged by the glitch limit.
   * - flop_clear
     - recovery and removal of RESET_B against CLK on dfrtp_2 (D high), and the RESET_B low pulse
     - RESET_B is low from the start, so Q is low. For recovery RESET_B rises x before the CLK edge and Q must rise. For removal it rises x after the edge, and Q has no intended edge and must stay low. For the pulse a fast clock pulse stores a one, RESET_B falls at the table slew and rises x later, and Q must fall, with RESET_B's falling edge as reference.
   * - flop_clock
     - CLK high and low pulses of dfrtp_2 (RESET_B high), edfxtp_1 (DE high) and sdfxtp_1 (SCE and SCD low)
     - Edge 0 stores a zero, and D then rises. For the high pulse CLK rises at the table slew and falls x later. For the low pulse CLK is already high, falls at the table slew and rises x later. Q must rise, with the last rising CLK edge as reference.
   * - gate_enable
     - setup and hold against CLK of GATE on dlclkp_1, GATE on sdlclkp_4 (SCE low) and SCE on sdlclkp_4 (GATE low)
     - CLK starts low. A rising enable before the CLK edge (setup, rise_constraint) and a falling one after it (hold, fall_constraint) must give a full GCLK pulse that stays high to the end of the run, with the CLK edge as reference. A falling enable before the edge (setup, fall_constraint) and a rising one after it (hold, rise_constraint) must leave GCLK low, judged by the glitch limit to the end of the run. CLK stays high throughout.
   * - gate_clock
     - CLK low pulse of dlclkp_1 (GATE high) and sdlclkp_4 (GATE high, SCE low)
     - CLK rises fast, then falls at the table slew and rises x later. GCLK must come within 10% of low (section 9.3) and then rise, with the second rising CLK edge as reference.
   * - flop_select
     - setup and hold against CLK of DE on edfxtp_1 and SCE on sdfxtp_1
     - Searched in both data states (section 9.5).
   * - latch_data
     - setup and hold of D on dlxtn_1 against GATE_N rising, which closes the latch
     - The latch is open. For setup D moves to the new level x before GATE_N rises, and Q must follow it. The reference is D's own edge, so the rule judges Q's pushout from D. For hold D moves away x after GATE_N rises, and Q has no intended edge and must keep the level that D held.
   * - latch_enable
     - GATE_N low pulse of dlxtn_1
     - A fast low pulse on GATE_N stores a zero, and D then rises. GATE_N falls at the table slew and rises x later, and Q must rise, with GATE_N's falling edge as reference.

9.5 Constraints decided together with data
------------------------------------------

DE of edfxtp_1 and SCE of sdfxtp_1 decide the captured level together with data. DE high picks D, and DE low keeps the stored level. SCE high picks SCD and SCE low picks D, and D and SCD are held at unequal levels. Liberty holds one rise_constraint and one fall_constraint table per pin, so a search in one data state can understate what another needs. Each table is therefore searched for both captured levels, in sessions of their own, and the larger requirement is written at each point.

For setup, edge 0 stores the level other than the captured one, and the pin picked at the measured edge shows the captured level. Where DE is low at the measured edge, and for every hold whose select moves on to another pin, Q must keep the stored level instead. Edge 0 then stores the captured level, the pin picked at the measured edge shows it too, the other source shows the other level, and Q is judged by the glitch limit. A hold of DE that falls after the edge hands over to the stored level, which could never differ from a captured level stored first, so that check keeps the intended edge of the setup: edge 0 stores the other level, and Q must take the level that D shows at the edge. The off-grid bench (section 9.8) searches the same states.

Some tables are searched in states beyond those of the cell specification, and the larger requirement is written at each point, as for the select pins. A hold of a flip-flop's data, or of SCE on sdfxtp_1, is searched from either stored level: with the captured level stored first, where Q has no intended edge and is judged by the glitch limit, and with the other level stored, where Q must take the captured level within the pushout rule and keep it while the pin moves away. A clock pulse of a flip-flop and the GATE_N pulse of dlxtn_1 are searched capturing a one and capturing a zero, and the RESET_B pulse of dfrtp_2 with CLK low and with CLK high. The CLK low pulse of a clock gate is searched with its enable held high, where GCLK falls with CLK, and with the enable raised late. In the late state the latch closed on a low enable, so GCLK stayed low through the high phase, and the enable rose while the latch was shut. The low pulse must then open the latch long enough to pass the new level before CLK rises. signoff's arcs check had found the tables searched in one state short of what the other state needs, by 8 to 22 ps on five hold tables and by 10 to 12 ps on three pulse tables, and by 6.2 ps on the CLK low pulse of dlclkp_1 at 10 ps slew (130.3 ps from the late state against 124.1 ps written). With the late state searched, that pulse is 226.7 ps at tt_025C_1v80 (124.1 ps with the enable held), and the CLK low pulse of sdlclkp_4 is 240.2 ps (149.9 ps). The late state takes longer because the latch must pass a new level to its output before CLK rises, within the pushout rule, where with the enable held it only has to keep one.

9.6 Time step, load and transient count
---------------------------------------

The output carries 2 fF during every constraint search, and each point's settle window follows section 4 with that load. The maximum time step is one twentieth of the faster of the two ramps, clamped to the range 5 ps to 10 ps. Against the clamp of 0.5 ps to 5 ps used by the delay decks, this step moved the D setup of dfrtp_2 by 0.02 ps and its D hold by up to 0.21 ps at the points tried, and it halved the CPU time.

Every corner time of the stimulus reaches ngspice at full double precision, as a vector. A corner time rounded to 10 digits can lie 1e-19 s from a time point of ngspice's own, and the transient then stops with the error timestep too small. This happened on sdfxtp_1 D setup rise at related slew 0.3775 ns and constrained slew 0.01 ns with the kit's netlist, where the clock edge began 3e-19 s after a time point.

The number of transients after the relaxed run is limited per point. A point with an intended output edge may use 20 transients after its relaxed run, a point with none 24, and a session's first point 24. At 16, two points of edfxtp_1's D and DE hold fall tables (related slew 0.01 ns, constrained slew 1.5 ns) stopped with brackets of 0.251 ps in the tt_025C_1v80 build at commit 55cef20, because secant steps placed 0.12 ps past the root close a bracket by little more than that per step. A search with no intended output edge is budgeted at 8 transients per point. From a prediction 10 ps above the boundary it needs 8, and from one 10 ps below it needs 9, because both ends of the first bracket must then be run. Its limit lies well above the budget because neighbouring values on the kit's 3 by 3 grid lie up to 300 ps apart, and a prediction 300 ps off needs up to 19 transients.

9.7 Grids and Liberty groups
----------------------------

Constraint tables start on the kit's 3 by 3 grid of the same timing group, and pulse-width tables on the kit's three slews. They go through the refinement of section 6, with the same bound as an arc. A table that still misses its bound, or whose search does not close, is left out of the library, printed and listed in build/cells/CORNER/misses.txt under the key miss:CELL:CONSTRAINT:TABLE with its measured error, and it must then stand in signoff/pending under that key. The other tables still finish. In the build at tt_025C_1v80 made before refinement had four rounds and the breakpoint below, 31 of the 52 constraint tables were left out this way (reports/constraints_tt.md). Its pulse-width tables bent where the pulse reaches its ramp floor, and most of its setup and hold tables kept misses of 3 to 6 ps after two rounds. That build has not been repeated with the method described here.

A pulse-width table is held to its ramp floor (section 9.2) from some slew upward, and midpoints close in on the kink where the floor takes over only slowly. A breakpoint is therefore placed at the kink before refinement. A slew s gives a ramp time of s / 0.6, so with w the width searched at the smallest slew of the axis, the kink is estimated at the slew 0.6 (w - 2 ps). Two searches check the estimate, at 0.25 ps of ramp time (0.15 ps of slew) below and above it. A search that ends at its floor returns exactly the floor. The estimate is confirmed when the lower search ends above its floor and the upper one at it.

Where both searches end above the floor, the kink lies higher. The estimate is then moved to the root of a straight line through the width's excess over its floor at the smallest slew and at the upper search. Where both end at the floor, the kink lies lower, and the estimate is moved to the middle of the interval between the largest slew known to lie above its floor and the lower search. A moved estimate is kept inside the slews known to lie either side of the kink, falling back to the middle of that interval. It is moved once and not searched again, and it joins the axis unconfirmed, because any slew near the kink shortens the intervals that refinement must close. Each breakpoint is kept to 1 fs of slew, so the written grid is the grid simulated.

No breakpoint is placed in the cases below. The summary records the breakpoint or the reason for its absence, with every estimate and every search made for it.

* The table is at its floor from the smallest slew, or above it up to the largest slew.
* The estimate lies beyond the largest slew, or within one search step of a slew on the axis.
* The lower search ends at its floor while the upper one does not.
* The axis already holds 12 points.

Each table is written in a timing group of the constrained pin, with related_pin, timing_type and its rise_constraint or fall_constraint table. Table 6 gives the timing types.

.. list-table:: Table 6. Constraint timing groups
   :header-rows: 1
   :widths: 20 40 40

   * - constraint
     - timing_type
     - tables
   * - setup
     - setup_rising
     - rise_constraint, fall_constraint
   * - hold
     - hold_rising
     - rise_constraint, fall_constraint
   * - recovery
     - recovery_rising
     - rise_constraint
   * - removal
     - removal_rising
     - rise_constraint
   * - minimum pulse width
     - min_pulse_width, with the pin itself as related_pin and the output as related_output_pin
     - rise_constraint for the high pulse and fall_constraint for the low pulse, as the kit has them

The templates are named after the final grid's size. constraint_template_NxM has related_pin_transition as variable_1 and constrained_pin_transition as variable_2, and pulse_template_N has related_pin_transition as its one variable.

9.8 Off-grid bench
------------------

The constraint bench (python -m uvula.char.constraint_bench) is a [[bench]] command of signoff, which gives it the corner, a run folder, signoff's model header and signoff's cell netlist. For every constraint table of the cells it is given, it takes one point off the grid in both axes, 37% into the widest interval of each axis, so the point is neither a grid point nor a refinement midpoint. At that point it runs a direct search by the rules of this section, with signoff's header and netlist in every state that the table serves, keeps the largest result and compares it with the table's value there by the lookup of section 6. It judges the tables that the library holds. A table that the library leaves out must have its row in signoff/pending, or the bench fails. It prints one line per table, then the worst error as a ratio to the bound of section 9.7 (worst_ratio), in percent (worst_pct) and in ps (worst_ps).

The bench also searches fixed points, given with --points as [[point]] entries of a TOML file (cell, constraint, table, corner, related and constrained slew, and a reason). Each is judged at its own corner like an off-grid point, and it counts towards worst_ratio. A fixed point off the written grid, or of a table that no given specification holds, stops the bench. tests/cases/constraint/bench_points.toml holds the three cell centres of R25 (*Design review findings*): edfxtp_1 DE setup_rising rise_constraint at tt_125C_1v80 with CLK at 1.25 ns and DE at 1.0 ns, and at tt_025C_1v80 dfrtp_2 RESET_B recovery_rising rise_constraint with CLK at 0.625 ns and RESET_B at 1.25 ns and dfrtp_2 D hold_rising fall_constraint with CLK and D at 0.07125 ns. Its line in the bench's output begins with "fixed point" instead of "*".

The spec row constraint_offgrid in signoff/uvula.toml requires the figure constraints.worst_ratio to be at most 1. The same file gives the bench all six cells and the fixed points, so it runs every constraint table of the library, DE and SCE in both data states included.

9.9 Stored state and run frame
------------------------------

Every scenario of Table 5 begins with edges that only set up a state (a fast clock pulse that stores a level, a data move after it, or nothing where the inputs' levels alone set the state), followed by an idle stretch before the edges the search moves. A search run does not repeat these. The edges up to the end of the set-up (1.0 ns plus one fast ramp on the flip-flops and the latch, 0.6 ns plus one fast ramp on a clock gate's pulse, none on the others) are run once in a settling run, which reads every internal net of the extracted subcircuit and the output at a chosen time. A search run then starts from that state, written as .ic on every internal net and the output, with the inputs held at their stored levels, and idles until its first edge after the set-up. It ends at its last input edge plus the output's settle window of section 4 (0.5 ns, six times the drive resistance into the 2 fF load, and half the longer ramp), which is where its outcome is decided. Every check window that ran to the end of the old transient ends there too, and on a clock gate CLK no longer falls.

The time at which the state is read matters, because a net between two transistors that are both off drifts for nanoseconds after the set-up. At edfxtp_1 D hold fall_constraint with 1.5 ns on both slews, the searched value moved from -580.4 ps with the state read at 2.1 ns to -582.3 ps at 10.1 ns and -582.6 ps at 13.1 ns. The deck before stored states ran every scenario from time zero, so each of its runs saw the state as it stood 0.2 ns before that run's first edge. Each point therefore has a state time of its own, 0.2 ns before the first edge of its run at the predicted value (or at the scenario's guess where there is none). The points of a table in one state are cut, in their search order, into sessions whose state times lie within 1 ns of each other, up to 40 points. A session's state is read at the earliest of its points' times, and each run idles from there to 0.2 ns before its first edge, so that no run of a point near its boundary idles for more than about 1 ns. A run whose first edge comes before the state's time starts 0.2 ns before that edge.

A run whose simulated time stops short of its end by more than 0.1 ps, the rounding of its end time, has decided nothing. The search then stops and its point is unresolved, never passed. Every run ends on a whole picosecond, because one settling run of sdfxtp_1 ending at 3.289166667 ns stopped with timestep too small at its end, and the same deck ran through with its end at 3.289 ns, 3.29 ns or at full precision. Before the first point of a session, a 0.2 ns run from the stored state reads the output where the first edge would start. Where it lies more than 10% of the swing from the scenario's stored level, the job stops with the cell, corner, state and level named. The settling run checks the same at its own end. A stored state that lacks an internal net of the cell, or holds a net outside the supplies by more than 0.5 V, stops the job as well (tests/test_stored_state.py).

Settling runs are shared by every table of a build whose inputs went through the same edges and whose state is read at the same time. They are not shared by tables whose states have equal levels but another history. The relaxed delay of dfrtp_2 at 0.5 ns on both slews came out 0.85 ps apart between a state reached by clearing the flop (458.55 ps) and one reached by clocking it (459.40 ps), and taken from the clocked state the recovery point moved by 1.96 ps. For the same reason the relaxed run stays with its point: it depends on the slew pair and the state, and it is made once for each, in the point's own session.

tests/cases/constraint/expected_points.json holds the value of the deck before stored states at one point of every constraint table of every cell at tt_025C_1v80, in every state the table is searched in (82 searches), and tests/test_constraint_points.py holds today's deck to each within 0.05 ps. 81 of them agree within 0.03 ps and most exactly. The search of edfxtp_1 DE hold fall_constraint capturing a one comes out 0.055 ps lower and stands as a listed miss. It lies on the steep pushout of a select hold, where the run's own time points, which now start elsewhere, move the delay at a fixed offset by 0.3 ps. The 82 searches took 688 CPU s with the old deck and 131 CPU s with this one.

10. Outputs
===========

Each cell at a corner gets a Liberty fragment build/cells/CORNER/CELL.lib and its flag list CELL.flags. Each corner gets misses.txt and summary.json. The summary holds the CPU time and point count of every session and, for every arc, the kit and final grid sizes, the points added, the number of points simulated and, per side-state group, its when and sdf_cond, whether it holds its bound and its worst error at a midpoint or centre per table. For every constraint table it holds the kit and final grid sizes, the points added on each axis, any pulse-width breakpoint, whether the table holds its bound, its worst error at a midpoint or centre, whether its points intend an output edge, and the transients each searched point used after its relaxed run. The reports on side states and grids and on the error against the kit's tables are generated from the summary and from signoff's report (uvula.report.states and uvula.report.kit).

The fragments are merged into build/lib/CORNER/uvula_ladder__CORNER.lib, whose header repeats the kit header's attributes with the corner's operating conditions. Its first lines name the generator, the command and the commit. make sample keeps the cells of the committed library and replaces those of the sample. It simulates every table of the sample on the grid that lib/ holds for it, with no midpoint checks and no points added. A table that lib/ leaves out and signoff/pending lists under its miss key is passed over, and a table in neither stops the run.

`python -m uvula table CORNER CELL:CONSTRAINT:TABLE ...` characterises the named constraint tables again, each from the kit's grid with the refinement of section 6, and writes lib/CORNER/uvula_ladder__CORNER.lib and its variant with those tables in their places and every other group as it was. Nothing is written unless every named table holds its bound. The header keeps the run that characterised the other cells and names this run for the tables, and the run's refinement record goes to build/cells/CORNER/tables.json. `python -m uvula.report.constraints --over` writes a corner's constraint report again from its earlier rows, with the rows of those tables from that record.

Every output is written to a temporary name and renamed when complete, so an interrupted run leaves no partial file.

10.1 ECSM sidecar
-----------------

Each cell at a corner gets an ECSM sidecar build/lib/CORNER/ecsm/CELL.ecsm beside the library. Timing tools do not read it. It is written in Liberty syntax, and its first lines name the generator, the command and the commit. Table 7 gives its groups and attributes.

.. list-table:: Table 7. ECSM sidecar
   :header-rows: 1
   :widths: 26 74

   * - group or attribute
     - content
   * - library
     - named uvula_ladder__CORNER__ecsm, with time_unit, voltage_unit, capacitive_load_unit, the threshold attributes and slew_derate_from_library of the kit header, and nom_voltage and nom_temperature of the corner
   * - cell, pin
     - one cell, and a pin group per output that has delay arcs
   * - timing
     - one per timing group of the library, with its related_pin, timing_sense and timing_type, and its when and sdf_cond where the arc has several side states
   * - ecsm_waveform_set ("rise") and ("fall")
     - one per output edge of the timing group. index_1 holds the 13 fractions of the swing travelled.
   * - ecsm_waveform ("k")
     - one per point of the group's delay tables, in table order (slew first, then load, k counting from 0). input_net_transition and total_output_net_capacitance give the point, and values the 13 crossing times in ns from the input's 50% crossing.

The reader (uvula.liberty.ecsm) requires this structure, a full grid in table order, fractions that rise inside 0 to 1 and times that do not fall. A file that breaks any of these fails with its name and line. Between grid points each fraction's time is interpolated bilinearly on the table's grid, as the delay tables are (section 6). Because each corner waveform rises with the fraction and the weights are not negative, the interpolated waveform rises too. The reader refuses a point outside the grid instead of extrapolating it.

10.2 ECSM playback
------------------

Every sidecar is played back after the build at two points per timing group, off the grid in both axes. The first lies in the middle interval of each axis, 37% along the slew interval and 63% along the load interval. The second lies in the last interval of each, 63% along the slew interval and 37% along the load interval. Unequal shares on the two axes let the playback catch an interpolation that swaps them. At each point the cell's extracted netlist runs in the delay deck of its arc and side state, and each of the 13 crossing times is compared with the waveform interpolated from the sidecar. The bound is 5% of the delay that ngspice gives at that point, or 2 ps, whichever is larger. An arc whose worst crossing misses the bound is cut from the sidecar, with all its timing groups, and listed under miss:CELL:ARC:ecsm:CORNER with its measured error. The rows of the playback go to build/cells/CORNER/playback.json, and the misses to ecsm_misses.txt beside it. make library plays back every cell, and make sample the cells of the sample.

The ECSM bench (python -m uvula.char.ecsm_bench) runs the same playback as a [[bench]] command of signoff at each corner, with signoff's model header and cell netlist. An arc absent from a sidecar must have its row in signoff/pending. It prints one line per timing group, edge and point, then the worst ratio to the bound (worst_ratio), the error at that row in percent of its delay (worst_pct) and in ps (worst_ps). The spec row ecsm_playback requires ecsm.worst_ratio to be at most 1.

11. Rules for parts not yet built
=================================

The rule below binds a part that is not built yet. It stands in signoff/pending under the key given until its part is built.

11.1 Return conductor resistance
--------------------------------

The series resistance of a wire loop is the signal's resistance plus the return bar's resistance. The return bar's resistance is computed from its own width, with the temperature scaling of its own layer. The sum is used in the survey figures, the reduced model and the reference ladder alike. Equation 1 of On-Chip Inductance Cons and Pros (section II) is proportional to resistance, so leaving out the return resistance would halve the damping of a line whose return bar is as wide as the signal. The tree builder, the survey figures and the reference ladder apply it (*Wire model*, section 2). The reduced model is not built, and its pending key is wires:return_resistance_model.

12. Cost budgets
================

Each simulating job is held to a budget of CPU time, and each step of CI to a budget of wall time on a 2-core machine. CPU time is the user plus system time of the job's ngspice sessions, each of which uses one thread (section 2). Table 8 gives the budgets, and reports/budget.md sets the measured figures of each run beside them.

.. list-table:: Table 8. Budgets
   :header-rows: 1
   :widths: 55 45

   * - job
     - budget
   * - delay and transition tables, one corner
     - 3,000 CPU s
   * - constraint tables, one corner
     - 12,000 CPU s
   * - pin capacitance, leakage and internal energy, one corner
     - 1,000 CPU s
   * - full build (make library), both corners
     - 32,000 CPU s, 70 min on 8 cores
   * - CI, set-up and make test
     - 4 min
   * - CI, sample (make sample)
     - 2,000 CPU s, 17 min on 2 cores
   * - CI, signoff run with the own benches at both corners and the planted faults
     - 11 min on 2 cores
   * - CI, driver-into-line and path benches inside the signoff run
     - 500 CPU s, 5 min on 2 cores
   * - CI, whole .ci/run
     - 35 min on 2 cores, 40 min with the driver-into-line benches
   * - CharLib comparison (make charlib)
     - no budget, as it runs apart from CI
