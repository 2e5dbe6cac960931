=======================
Design review findings
=======================

1. Findings R1 to R9
====================

*Design review of the architecture*, section 1, gives nine findings, R1 to R9. Table 1 gives the failing case of each in brief, its severity, the fix and the test or run that covers it. Where that test belongs to a part that is not built yet, the last column says so and names the key under which signoff/pending lists it. Equation numbers are those of On-Chip Inductance Cons and Pros.

.. list-table:: Table 1. Findings of the design review
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - The setup of dfrtp_2 D bends strongly between the CLK slews of the kit's 3 by 3 constraint grid, so interpolation between grid points misses the off-grid bound by a wide margin. D hold and minimum pulse width miss in the same way.
     - high
     - Grid refinement applies to constraint and pulse-width tables as well as delay tables, and the constraint search resolves to 0.25 ps.
     - The off-grid constraint bench (one point off grid in both axes per table), run by signoff as the spec row constraint_offgrid. Delay tables are covered by signoff's arcs items between grid points.
     - Built at both corners. Constraint and pulse-width tables start on the kit's grids and go through the refinement of delay tables with the bound of 5% or 2 ps, in up to four rounds, and a table that still misses is left out and listed (*Characterisation method*, sections 9.2 and 9.7). In the build at fb97867 all 52 tables of each corner meet their bound and are written (reports/constraints_tt.md and reports/constraints_tt_125C.md). The bench is built (section 9.8), and signoff/uvula.toml runs it on all six cells at both corners. Its worst ratio is 0.617 at tt_025C_1v80 and 0.590 at tt_125C_1v80.
   * - R2
     - A bisection search over every constraint table at both corners, with refinement, costs several times the full-build budget. The constraint job of sdfxtp_1, run as one process, alone took longer than the whole build is allowed.
     - high
     - One job per constraint table and refinement step, a secant search guarded by bisection and warm-started from the neighbouring point, budgets restated from counts, and a fixed CI sample (dfrtp_2 at tt_025C_1v80, dlclkp_1 at tt_125C_1v80).
     - The CI time and full-build time that each run records in reports/, against the budgets.
     - Built at both corners, with larger transient limits than planned. The margins are close to step functions near the boundary, so the search is bound by bisection, and a point may use 20 transients after its relaxed run with an intended output edge, and 24 without one or as a session's first point, instead of 12 (*Characterisation method*, section 9.6). Each job's CPU time is written to build/cells/CORNER/summary.json, and reports/budget.md sets the measured jobs against the budgets. The sample is dfrtp_2 at tt_025C_1v80 and dlclkp_1 at tt_125C_1v80.
   * - R3
     - A fault case chosen by a line's own damping (equation 1) can be heavily overdamped once the driving cell's resistance is counted, so dropping the inductance moves the sink delay by far less than the bound and the fault is not caught. The mutual-inductance sign fault has the same weakness on cell-driven coupled lines.
     - medium
     - Each fault case is selected by equation 4 with the source resistance under 0.5, equation 5 under 1 and a time of flight of at least 4 ps, driven by an ideal ramp through 50 ohm or less. A test first shows on ngspice references alone that dropping the inductance moves the case by more than twice the bound. The mutual sign and the minimum and maximum swap are caught by the delay uncertainty tests, which do not depend on damping.
     - The [[fault]] entries and the discrimination test.
     - Built for the dropped inductance. The case tests/cases/unseen/fault_met5_4um_2mm.toml (met5, 4 um, 2 mm, 20 ohm, 10 ps ramp) meets the selection figures and moves by more than twice the bound on ngspice references alone (tests/test_fault_case.py). tests/faults/inductance_dropped.patch drops the inductance in the model's MNA stamping, and its [[fault]] entry requires the trees_unseen row to fail. The mutual-inductance sign of equation 12 and the minimum read for the maximum in equation 9 are planted by tests/faults/mutual_sign.patch and min_max_swap.patch, and each [[fault]] entry requires tests/test_uncertainty.py to fail (equations 11 and 12 against the MNA moments to 1e-9, Du above 1 and falling with inductance).
   * - R4
     - A cell drives with a resistance far above the characteristic impedance of a met5 spine, so every cell-driven net is heavily overdamped. No inductance flag can fire, and the inductance axis of the driver-into-line points is not exercised.
     - medium
     - Overdamping is stated as the expected result for the datasheet, and every study and gate adds low-damping trees driven through 50 ohm or less beside the cell-driven ones.
     - The unseen-tree list, which holds cell-driven and low-damping cases.
     - The wire study states it as its answer: behind sdlclkp_4 or dfrtp_2, inductance changes the sink delay by at most 0.15% over the sweep (reports/wires_study.md). The unseen trees of the trees_unseen row hold cell-driven and 10 to 40 ohm cases. The driver-into-line points wait for drive:unseen_points.
   * - R5
     - On an underdamped line the single-input PRIMA orders come in near-identical pairs, so comparing neighbouring orders stops early with a large delay error.
     - high
     - Order q is compared with order q + 2, the order is accepted after two successive changes under 0.2% in every sink's delay and slew, and reaching the cap of 60 is an error.
     - The reduced-model row at unseen trees, which holds this tree.
     - Built. The order rule is in src/uvula/wires/prima.py and its cases in tests/test_prima.py (a pair of near-identical orders does not stop the search, the cap is an error). tests/cases/unseen/r5_underdamped.toml is one of the trees_unseen row's trees, accepted at order 38.
   * - R6
     - CharLib 1.0.0 reloads the device models for each of its many simulations per table point, so a full comparison runs for more than a day per corner. It has no latch or clock-gate class, uses one CLK slew and rejects the function D&!SCE.
     - medium
     - The comparison runs apart from CI (make charlib) on the three flip-flops, one test vector each, on a 3 by 3 subset, and compares only the entries CharLib defines. dlxtn_1, dlclkp_1 and sdlclkp_4 are listed as not compared, with the reason.
     - The committed CharLib report, which names its run.
     - Built as make charlib (src/uvula/charlib), with one CharLib process per subset point because each reload of the models in one process costs more than the one before. CharLib as installed returned no measurement with ngspice 45, because PySpice 1.5 reads no .meas result from it, so CharLib runs through the kit's adapter, which hands ngspice's printed measurements to PySpice. The search for setup and hold in CharLib never simulates (NameError in _measure_c2q), so its constraint tables are not compared. reports/charlib_tt.md names its run. The reader's refusals and the pickers are tested in tests/test_charlib.py.
   * - R7
     - No stage wrote leakage or internal power, and a copied default_cell_leakage_power of 0.0 would make dfrtp_2 read as leaking nothing.
     - medium
     - Leakage is measured in every state and internal energy per arc and input pin. default_cell_leakage_power is not written.
     - signoff's leakage and energy comparison, and one hand calculation of each.
     - Built at tt_025C_1v80 (*Characterisation method*, section 8). The Liberty writer does not copy default_cell_leakage_power, and tests/test_writer.py and tests/test_power.py check that it is absent. signoff's leakage and energy items pass, and the hand-written decks in tests/cases/hand/ recompute one leakage state of dfrtp_2 (operating point), one CLK to GCLK energy point and the CLK pin energy of dlclkp_1 within 2% (tests/test_hand_decks.py).
   * - R8
     - An SDF with interconnect delays only makes OpenSTA time the clock gate's CLK to GCLK against the pin loads without the spine, so the path comes out far too short.
     - low
     - The SDF carries the cell delays at Ceff (IOPATH) beside the interconnect delays, and OpenSTA reads it together with the SPEF.
     - The timed-path run, which reports the SDF path beside the ngspice reference.
     - Not built yet. Listed as drive:sdf and drive:timed_path.
   * - R9
     - Equation 6 in its product form gives NaN at L = 0. The reference ladder's time step was not checked, although a ladder that has converged in section count can still move with a finer step.
     - low
     - Equation 6 is evaluated in its finite form, a zero rise time is refused, the ladder convergence test halves section length and time step together, and the reduced model's step is set explicitly.
     - The equation 6 limit tests (at the literal zero and along a sequence) and the ladder convergence test.
     - Built. Equation 6 is evaluated in its finite form and its limits are tested at the literal zero and along sequences (tests/test_figures.py). A zero rise time is refused by the figures and by the tree reader (tests/test_trees.py). The ladder convergence test halves section length and time step together on a low-damping line through 20 ohm and on a cell-driven overdamped line (tests/test_ladder.py). The reduced model's step waits for wires:prima.

The design review also found the plain netlists faster than the kit's tables, which come from netlists with layout parasitics. That lies within the specification's bound of 25% for plain netlists and is not a fault of the plan. signoff's reference check gates the median error against the kit's tables on every run. The characteriser has since moved to extracted netlists, which findings R16 to R19 in section 3 concern.

2. Second review of the plan
============================

A second design review of the plan raised three cases. Table 2 gives each case, its result, the section of *Characterisation method* that holds its rule, and the tests that cover it. A rule whose part is not built yet stands in signoff/pending under the key given in the last column.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 4 14 26 26 10 20

   * - case
     - where
     - case in brief
     - result
     - rule
     - covered by, or pending key
   * - 1
     - Constraint search and off-grid constraint bench, setup of a falling GATE on a clock gate
     - When GATE falls just before CLK rises, the latch can pass part of the clock pulse. GCLK then shows a runt pulse in the CLK high phase and still ends low. A rule asking only that the output end at its value with at most 10% pushout accepts such an offset.
     - Holds. A probe with ngspice on dlclkp_1 shows runts well above 10% of the swing inside a window of offsets that such a rule accepts (Table 3). The built search judges a point with no intended output edge by the glitch limit over the whole CLK high phase. The GATE setup of dlclkp_1 for a falling GATE, at CLK and GATE slews of 0.01 ns, came out at 113.27 ps (an offset of -113.27 ps in the probe's terms), against the probe's first runt above 10% at an offset of -113.2 ps.
     - sections 9.3 and 9.4
     - tests/test_constraint.py (test_gate_setup_of_a_falling_enable_uses_the_glitch_rule, test_glitch_limit_is_ten_percent_of_the_swing), and the spec row constraint_offgrid, whose bench runs dlclkp_1.
   * - 2
     - Constraint search and bench of DE (edfxtp_1) and SCE (sdfxtp_1 with D and SCD unequal)
     - These pins decide the captured value together with data, so their requirement depends on the data state. Liberty holds one rise_constraint table per pin, and a search in one data state can write less than another state needs.
     - Holds for the plan by reasoning. The built search takes both captured levels of DE and SCE and writes the larger requirement at each point.
     - section 9.5
     - tests/test_constraint.py (test_data_enable_setup_states, test_data_enable_flows_search_both_captured_levels, test_scan_enable_setup_picks_scan_data_when_rising), and the spec row constraint_offgrid, whose bench searches every data state of a table it is given. signoff/uvula.toml gives it all six cells, edfxtp_1 and sdfxtp_1 among them.
   * - 3
     - Wire loop series resistance in the survey figures, reduced model and reference ladder
     - The loop current also flows through the return bar, whose resistance the plan did not count. Equation 1 of On-Chip Inductance Cons and Pros is proportional to resistance, so leaving it out halves the damping of a line whose return bar is as wide as the signal.
     - The builder's loop resistance adds the return bar's, each with its own width and temperature factor (tests/test_trees.py, test_line_takes_the_layer_and_bracket_values), and the figures and the reference ladder take it from there.
     - section 11.1 and *Wire model*, section 2
     - wires:return_resistance_model, for the reduced model not yet built

Table 3 gives the probe of case 1. It was run here with ngspice on dlclkp_1 at tt and 25 C, with 2 fF on GCLK and a GATE slew of 0.01 ns, and the decks are kept in tests/cases/review/ (a 10 ps sweep in dlclkp_1_gate_runt.sp, 0.2 ps sweeps at the boundaries in dlclkp_1_gate_runt_001.sp and dlclkp_1_gate_runt_05.sp, each run as ngspice -b DECK). The offset is GATE's falling 50% crossing less CLK's rising 50% crossing. Between the two offsets of a row, GCLK carries a runt above 10% of the swing and still ends low.

.. list-table:: Table 3. GCLK runt against GATE offset, dlclkp_1
   :header-rows: 1

   * - CLK slew (ns)
     - runt above 10% from offset (ps)
     - GCLK still ends low up to offset (ps)
     - window (ps)
     - largest runt (V)
     - largest runt (% of swing)
   * - 0.01
     - -113.2
     - -109.8
     - 3.4
     - 0.91
     - 51
   * - 0.5
     - -56.4
     - -37.8
     - 18.6
     - 1.61
     - 90

3. Findings R10 to R19
======================

*Design review of the architecture* gives ten further findings. R10 to R15 come from its review of the changes after the first build (section 3) and R16 to R19 from its review of the move to extracted netlists (section 4). Table 4 gives them in the form of Table 1, and a part that is not built yet is again named with its key in signoff/pending.

.. list-table:: Table 4. Findings of the reviews after the first build and of the move to extracted netlists
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R10
     - On dfrtp_2 D hold the glitch margin sits on one plateau while the flop holds and on another once it captures, and the step between them is under 1 ps wide. A Newton step from the neighbour's slope reads the same margin again, and a secant through two equal margins runs to the end of the offset range. Even inside a bracket the plateaus make the secant cost more transients than bisection. More than half of the two-axis constraint tables have no intended output edge.
     - high
     - A check with no intended output edge starts from a bracket of 2 ps either side of the value predicted from the neighbouring points, doubles it outward until it encloses the boundary and closes it by bisection, within 8 transients per point.
     - The search tests on a margin with two plateaus in tests/test_constraint.py, and the transient counts in reports/budget.md.
     - Built. A point with no intended output edge starts from a 2 ps bracket either side of its predicted value, doubles it outward and closes it by bisection (*Characterisation method*, section 9.2). The prediction is interpolated between searched points on either side along a table line wherever such points exist, which holds for every refinement midpoint. The tests run the deck's own search on a two-plateau margin with a step under 1 ps, from a prediction within 2 ps (at most 7 transients) and 10 ps off (8 from above). From 10 ps below the search needs 9, which stays in as an expected failure listed as test:no_edge_search_10ps_low. reports/constraints_tt.md and reports/budget.md give the transients per point of the full build for each kind of table.
   * - R11
     - A dfrtp_2 table that still misses after the last round is left out of lib/ and listed in signoff/pending, as the specification requires. make sample then finds no committed grid for it and, by the first wording of the sample rule, stops with an error on every run.
     - high
     - A sample table that stands in signoff/pending as a miss is not simulated in CI, and make library refreshes its listed error. Only a table that is in neither lib/ nor the pending list is an error.
     - A test of the sample planner with a table in lib/, a listed miss and a table in neither (tests/test_sample.py).
     - The sample planner takes each table's grid from the committed library and passes over a table listed as a miss. A table in neither stops the plan with its name and the pending key it lacks (test_committed_table_listed_miss_and_neither), and a table in lib/ is simulated even where an old pending row still names it. The sample is dfrtp_2 at tt_025C_1v80 and dlclkp_1 at tt_125C_1v80.
   * - R12
     - On dfrtp_2 RESET_B to Q fall the delay table was to come from the side state with the slowest delay and the transition table from the state with the slowest transition, which is another state. The ECSM waveform of each point comes from one state, so it misses either the NLDM delay or the NLDM transition, and the Thevenin fit inherits a waveform that matches no table.
     - medium
     - An arc whose delay depends on the level of an input it does not switch is written as one timing group per side state, with when and sdf_cond, and each group holds its own tables and ECSM set.
     - The tests of one timing group per side state in tests/test_writer.py, signoff's arcs items per when condition, and the ECSM consistency tests per timing group.
     - The Liberty writer writes one timing group per side state, with when and sdf_cond wherever the arc has more than one, and refuses a result that lacks a state or holds them out of order. Each timing group carries its own ECSM set from its own runs, and tests/test_ecsm.py holds every committed sidecar point to the 0.5 entry equal to the delay and the 0.2 to 0.8 span equal to the transition of its own group (test_committed_sidecars_match_their_tables). A sidecar with its rise and fall sets swapped is caught (test_swapped_rise_and_fall_are_caught).
   * - R13
     - The first counts of the constraint budget left almost nothing for the midpoint checks, which outnumber the grid points, and costed the tables with no intended output edge like the others. Scaled from the measured CPU time of the constraint searches, the full build needed far more than the time budgeted.
     - medium
     - The budgets are recounted from the measured cost of a constraint transient, 150 searched points per table and 7 transients per point, for both corners and for the CI sample on committed grids. *Characterisation method*, section 12, gives the budgets in force.
     - reports/budget.md, which sets each run's measured figures beside the budgets.
     - reports/budget.md sets the full build on extracted netlists at both corners and the clean-clone CI runs beside the recounted budgets, with the transients per constraint point for each kind of table. The build misses the plan's CPU time by a factor of 2.7, and the report gives the measured causes.
   * - R14
     - The flow's sky130hd power grid places its VDD and VSS straps on met5 half a pitch apart, so the nearest strap is at most a quarter pitch away. Taking half a pitch as the distance puts about a third too much inductance at the top of the inductance bracket, a geometry that no wire on this grid can have.
     - medium
     - The grid reader takes the nets, width, pitch and spacing from each add_pdn_stripe line of the flow's pdn.tcl, and the top of the bracket is the quarter pitch.
     - A test of the grid reader on that file, and the bracket's hand check.
     - Built. tests/test_inductance.py reads the flow's pdn.tcl for the met4 and met5 straps of both nets and refuses a garbled line, and the bracket's top end sits at the quarter pitch (6.8 um on met5).
   * - R15
     - The kit's generic metal resistors are referred to 30 C, so scaling the LEF's sheet resistance from the model's reference temperature gives slightly less than the LEF value at 25 C, which the corner table calls nominal.
     - low
     - The LEF value is taken as the value at 25 C and scaled by the model's factor at the corner temperature divided by its factor at 25 C.
     - A test of the layer reader at 25 C (factor 1) and at 125 C against a hand calculation.
     - Built. tests/test_layers.py holds the factor at exactly 1 at 25 C and the met5 factor at 125 C (1.3494) against a hand calculation.
   * - R16
     - CI runs make test first, and build/ is not in git, so a fresh clone has no extracted netlists at test time. The hand-deck tests compare with the committed library to 0.5 ps, and at one point of dfrtp_2 CLK to Q rise the plain and extracted netlists differ by about 145 ps. CharLib on the kit's netlist would report the difference between the netlists as a difference of method.
     - high
     - Extraction is a make target of its own, on which test, sample, library and charlib depend, and the kit reader hands every consumer the netlist from that one path. A missing file fails.
     - The hand-deck tests in a clean-clone CI run, and a test that the kit reader refuses a missing extracted netlist.
     - make test, make sample, make library and make charlib depend on make extract (make charlib on the netlists of its three flip-flops). The kit reader returns build/extracted/CELL.spice and fails with the file's name and the command that writes it (tests/test_extract.py, test_missing_extracted_netlist_fails). Each deck in tests/cases/hand/ includes the extracted netlist of its own cell through the kit reader, so a missing file fails the hand-deck tests with the kit reader's message (tests/test_hand_decks.py). lib/ is built from the extracted netlists, and the hand-deck tests run against it in make test.
   * - R17
     - On extracted netlists the rise transitions came out more than 10% above the kit on dfrtp_2, dlxtn_1 and sdfxtp_1. The pooled median can still pass only because the delays and fall transitions pull it down, and signoff refuses a missed median as a pending row.
     - medium
     - The pooled median is measured on the full tt delay tables before the change is relied on. A cell that alone pushes it past 10% is characterised on its plain netlist under its own [[cell]] parasitics setting, judged at 25% and listed.
     - signoff's reference check on every CI run, and the first full build's report on the error against the kit's tables (reports/kit_tt.md).
     - signoff/uvula.toml sets parasitics = "c" for the library, and the reference check gates the pooled median on every signoff run. reports/kit_tt.md gives the median per table and the pooled median from the first full build on extracted netlists. No cell pushes the pooled median past 10%, so none is characterised on its plain netlist and there is no [[cell]] parasitics entry.
   * - R18
     - `signoff extract` exits with an error for the whole call when one cell fails to match, so make library would stop for all six cells.
     - low
     - Extraction runs one cell at a time, and a cell that fails is left out and listed.
     - A test of the extraction target with a cell name that the kit lacks (nokit).
     - make extract runs one extraction per cell. A cell that fails is not written and fails the target unless signoff/pending lists it under extract:CELL, and a good cell named after it in the same call is still written (tests/test_extract.py, test_unknown_cell_fails_alone and test_listed_cell_is_left_out).
   * - R19
     - The plan gave a range for the flip-flops' CLK to Q error on plain netlists that the per-table medians of the run it came from do not support.
     - low
     - The figure is quoted from the run.
     - Nothing further.
     - *uvula-ladder architecture*, section 10, quotes per-table medians of 26.5 to 37.9%, the least and greatest over the CLK to Q delay tables of the three flip-flops in reports/kit_tt.md.

4. Findings R20 to R25
======================

*Design review of the architecture*, section 5, gives five findings on the cost cuts, the coupled lines and the driver-into-line stage, R20 to R24. R25 came from a direct search of a written table. Table 5 gives the failing case of each in brief, its severity, the fix and the test or run that covers it.

.. list-table:: Table 5. Findings of the review of the cost cuts, the coupled lines and the driver-into-line stage
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R20
     - With the output waveform held flat outside its first and last ECSM crossings, the 2% steps at the 0.02 and 0.98 crossings become impulses in the Thevenin source vth = v + Rd Ceff dv/dt. For sdlclkp_4 into a 3 mm met5 spine with eight dfrtp_2 pins, vth peaked at 93 V, the driving point crossed 50% 739 ps early and the next Ceff came out as zero.
     - high
     - The waveform is the monotone cubic through the 13 crossings, continued past the first and the last by exponential approaches to the rails that match the cubic's value and slope there, and dv/dt is taken from that form analytically. A lumped Ceff driven by vth must reproduce every crossing within 0.1 ps, and vth must stay between -VDD and 2 VDD.
     - tests/test_drive_thevenin.py: test_lumped_ceff_driven_by_vth_reproduces_every_crossing (a second simulation in ngspice), test_slope_is_analytic_and_continuous_at_the_ends, test_exponential_end_slopes_against_hand_values and test_vth_bounds_just_past_each_limit.
     - Built (src/uvula/drive/thevenin.py). ngspice driving a lumped 0.1 pF through Rd with vth reproduces all 13 crossings of sdlclkp_4 at 0.17 ns slew within 0.001 ps on both edges. Into tests/cases/drive_model/spine_met5_3mm_taps.toml vth spans 0 to 2.19 V on the rising edge and -0.56 to 1.8 V on the falling one, inside the bound, and Ceff settles in two steps.
   * - R21
     - Ceff started at the total tree capacitance, which for dfrtp_2 into the 3 mm met5 spine with eight CLK pins lies just past its grid's last load, so the point failed at the first step although Ceff settles inside the grid. Line resistance shields little of a met5 load, so the unseen list, which ran to 5 mm, held drivers that leave their grids at every step.
     - medium
     - Ceff starts at the smaller of the total and the grid's last load, and only a settled Ceff off the grid is an error. Each driver's unseen points are bounded by its grid's last load, with one case just past the bound that must fail.
     - tests/test_drive_ceff.py (test_ceff_settling_below_the_grid_fails, test_iteration_needing_twenty_one_steps_fails_naming_the_point and the cases just inside them), tests/test_drive_cases.py (test_cases_that_must_fail_lie_past_their_grid_and_the_others_under_it), and the drive bench, which fails where a case that must fail settles.
     - Built. dfrtp_2 into the 3 mm spine starts at its last load of 322.28 fF and settles at 320.87 fF on the falling edge in two steps. tests/cases/drive/ holds twelve points on sdlclkp_4, dlclkp_1 and dfrtp_2, three of which lie just past their driver's bound and are refused on both edges at both corners by the drive bench.
   * - R22
     - Every line of a coupled group took the LEF's isolated ground capacitance beside the RCX coupling. On three met5 lines of 1.6 um at 1.6 um spacing the middle line then carried 1.41 times the total capacitance of Magic's extraction, and one shielded value for every line would have left the outer lines 32% low. The kit's two flavours of RCX rules differ on the met5 coupling at that spacing by a factor of 1.6.
     - medium
     - The ground capacitance of a coupled line is its area term plus one fringe per side, the LEF's edge value on an open side and the shielded fringe of the RCX rules at the drawn spacing on a side with a neighbour. The fringe and the coupling come from the Calibre-derived rules, which Magic's extraction confirms, and *Wire model*, section 3, names the file.
     - The Magic test of tests/test_extraction.py, which extracts the three met5 lines with the kit's tech file and holds each line's ground and coupling capacitance to Magic's within 10% (test_coupled_met5_lines_hold_magic), with the hand values of tests/test_layers.py and tests/test_trees.py.
     - Built. The builder lies within 2.2% of Magic on each line and on the coupling (*Wire model*, Table 3), which also settles the unit of the RCX coupling. The isolated value on every line and the coupling of the .magic flavour both miss Magic by more than 10% (test_isolated_ground_on_coupled_lines_misses_magic, test_magic_flavour_of_the_rules_misses_magic). On met3 and met4 the same reading of the rules gives several times Magic's shielded fringe, so a coupled group on any layer but met5 is refused (test_met4_shielded_fringe_misses_magic_and_is_refused).
   * - R23
     - The convergence check of the reference ladder compared sink delays only, against 0.2%. Held to slews as well, 0.2% of a 5 ps slew is 10 fs, the size of ngspice's crossing interpolation. On tests/cases/unseen/r5_underdamped.toml the first halving of section length and step moves the sink slew by 2.4%, while the delay moves by less than 0.2%.
     - medium
     - Halving the section length and the step must move every sink delay and slew by less than 0.2% or 0.05 ps, whichever is larger, and the finer ladder's values are the reference. A ladder that moves by more is halved again, at most three times, and a tree that still moves is refused. The ladder splits its coupling capacitance over both ends of each section like the ground capacitance, and ngspice runs it at a relative tolerance of 1e-5. Without both, the middle line's slew in the coupled case fell only in proportion to the section length and step, and did not settle within three halvings.
     - tests/test_ladder.py: the bound just inside and just past its relative and absolute limits, for delay and slew and in both directions, the worst move with unequal values in both orders, the count of halvings on planted ladders, and ngspice on r5_underdamped (test_underdamped_slew_needs_a_second_halving) and on the fault case (test_fault_case_ladder_converges).
     - Built. The trees bench, the figures table and the delay uncertainty study take the finer ladder of the first halving inside the bound. r5_underdamped needs the second halving and the fault case settles at the first. The wire study still times its points on the base ladder without a halving.
   * - R24
     - The budgets of the CI run summed to exactly its 35 minutes, the sample's delay tables were not shortened by the planned cuts, and the driver-into-line bench, run under signoff's header of the whole tt section, would pay a model load of seconds for every reference and every ladder.
     - low
     - The sample's budget is 2,000 CPU s and 17 minutes on two cores, and the CI run's 35 minutes before the driver-into-line benches and 40 with them. One corner's references run as disjoint circuits of one netlist in one ngspice session, the ladder's halving check runs in make test, and the model's step follows the shortest flight from the driver to a sink, with a halving check.
     - reports/budget.md against the budgets of *Characterisation method*, section 12, after the cost cuts and after the driver-into-line stage.
     - Built. reports/budget.md, section 7, gives the full build and the sample after the cuts, and section 8 the clean-clone CI run with the drive and path benches. The drive bench runs its references in two sessions per corner instead of one, because one session must take the smallest time step of all its circuits: the nine circuits of tt_025C_1v80 in one session cost 105 CPU s and in two sessions, grouped by step, 38 CPU s. The halving checks of the drive cases' ladders and of the path's ladder run in make test (tests/test_drive_reference.py, tests/test_drive_path.py), and the model's halving check runs at every point (src/uvula/drive/ceff.py).
   * - R25
     - edfxtp_1 DE setup rise at tt_125C_1v80 missed its bound 1.02 times at a cell centre that refinement never checked, and two dfrtp_2 tables at tt_025C_1v80 likewise.
     - low
     - Refinement checks cell centres.
     - Fixed bench points, tests/test_refine.py.
     - Built.
