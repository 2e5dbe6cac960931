# uvula-ladder

## 1. Design

uvula-ladder models radiation-tolerant clock trees on sky130A. It characterises sky130_fd_sc_hd sequential cells as drivers and receivers, models a wide upper-metal clock spine as an RLC tree built from the kit's layer data, and joins the two through an effective-capacitance driver model. The aim is to tell when such a spine stops behaving as an RC net and what the clock gates and flip-flops at its far end see.

Every number the kit writes comes from its own ngspice runs on the kit's device models and on netlists extracted from the kit's cell layouts. No table is copied from a shipped library, and a failed run stops the job instead of leaving a default value.

## 2. Set-up on a fresh machine

Two commands set up and run the kit on a fresh machine:

```
make
make test
```

`make` creates a virtual environment in build/venv with Python 3.11 and the pinned packages, extracts the six cells' netlists from the kit's layouts (`make extract`), then runs the main job on its embedded default, which is `make sample`. The sample step copies lib/ to build/lib/ and characterises the CI sample afresh into it (sky130_fd_sc_hd__dfrtp_2 at tt_025C_1v80 and sky130_fd_sc_hd__dlclkp_1 at tt_125C_1v80), each table on the grid that lib/ holds for it, and plays back the sample's ECSM waveforms. It then runs the default wire study (`make default-study`: met5 at 4 um, every length, driver, ramp and inductance value of the full sweep) and writes its report to build/wires/study_default/.

`make test` sets up the same environment, extracts the netlists and runs the pytest suites in tests/.

## 3. Make targets

The Makefile has the targets below.

| target         | action                                                                                  |
|----------------|-----------------------------------------------------------------------------------------|
| `make`         | runs `make sample`, then `make default-study`                                           |
| `make setup`   | creates build/venv and installs the kit with its pinned packages                        |
| `make extract` | writes build/extracted/CELL.spice for each cell with `signoff extract`, one cell at a time |
| `make sample`  | checks the kit files, the sample's netlists and lib/, copies lib/ to build/lib/, then characterises the CI sample afresh into build/lib/ on the committed grids |
| `make library` | characterises every cell at both corners into build/lib/, plays back every ECSM sidecar, then copies build/lib/ to lib/ |
| `make test`    | sets up and runs the tests, the Yosys mapping of synth/ onto both committed libraries among them |
| `make study`   | runs the full wire study (met4 and met5, three widths, five lengths, cell and 50 ohm drivers) and writes reports/wires_study.md with its figures |
| `make default-study` | the small embedded study, one layer and one width, into build/wires/study_default/ |
| `make charlib` | runs CharLib 1.0.0 and the kit side by side on a 3 by 3 subset of three flip-flops and writes reports/charlib_tt.md; apart from CI |
| `make signoff` | runs `signoff run signoff/uvula.toml` on build/lib/ as it stands                         |
| `make clean`   | removes build/                                                                          |

The number of parallel ngspice runs defaults to the number of cores. It is set with `JOBS=N` on the make command line (for example `make JOBS=4 sample`) or with `-j N` on the kit's own command line, `build/venv/bin/python -m uvula [-j N] [--build DIR] {extract CELL ... [--to DIR] | sample | library | cell CORNER SPEC ... | merge CORNER | playback CORNER SPEC ... | charlib [--report FILE] [--only-report] | figures TREE ... [--reference] | study [--default] [--report FILE] [--only-report] | uncertainty [--report FILE] | table CORNER CELL:CONSTRAINT:TABLE ... | rewrite LIB ... | beside-kit [--values] LIB ... | drive TREE --slew NS [--corner NAME] [--reference] | path [TREE] [--corner NAME] [--reference]}`. `table` characterises the named constraint tables again at one corner, from the kit's grid with refinement, into lib/ with every other group as it was (for example `table tt_125C_1v80 edfxtp_1:DE_setup_rising:rise_constraint`). `rewrite` writes a library again from its own cell groups, with its variant for reading after the kit's library (section 6), and `beside-kit` runs the OpenSTA check of such a reading. `drive` prints the driver model's delay, slew, Ceff, Rd and sensitivity to Rd at each sink of a drive case or tree, and `path` the timed path of trees/path_spine.toml, each with ngspice beside it under `--reference`. `--build` names the build folder (default build/), and `extract` takes full cell names (for example sky130_fd_sc_hd__dfrtp_2) and writes to build/extracted/ unless `--to` names another folder. The Makefile sets PDK_ROOT to /opt/pdk and FLOW_HOME to /opt/orfs/flow when they are not already set. The command line does not, and stops when either is missing where it is needed.

.ci/run is the CI entry. It checks that the tools of section 4 are on PATH, installs Python 3.11 with apt where it is missing, runs `make test` and `make sample`, runs `signoff run signoff/uvula.toml` whole, prints signoff/pending and exits with signoff's status.

## 4. Requirements

The kit needs the tools and settings below.

| requirement      | use                                                                                   |
|------------------|---------------------------------------------------------------------------------------|
| Python 3.11      | `python3.11` with the venv module runs the kit                                        |
| PDK_ROOT         | folder holding sky130A (default /opt/pdk), from which every kit file is read in place |
| FLOW_HOME        | the OpenROAD flow's folder (default /opt/orfs/flow), whose platforms/sky130hd/pdn.tcl gives the power straps of the inductance bracket (UVULA_PDN can name another pdn.tcl) |
| ngspice          | every simulation, in batch mode (the variable UVULA_NGSPICE can name another command) |
| OpenSTA (`sta`)  | reads the written Liberty during sign-off, and in make test reads each library after the kit's, the SPEF of trees and the SPEF and SDF of the timed path |
| Yosys            | reads the written Liberty during sign-off, and maps synth/uvula_demo.v onto each library in make test |
| signoff          | judges the written libraries, and writes the extracted netlists (`signoff extract`)   |
| Magic, Netgen    | used by `signoff extract` to extract each cell's layout and match it to its schematic; Magic also extracts three coupled met5 lines in make test |
| make, git        | build targets, and the commit named in each generated file                            |

signoff is an external command on this machine, and the project cannot be signed off without it. `signoff run signoff/uvula.toml` judges build/lib/ and writes its report to build/signoff/uvula/. Only the last line SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every failure stands on the pending list, which is not a sign-off. signoff/uvula.toml includes signoff/uvula.limits.toml, the specification's part of the configuration (kind, kit, corners, cells, limits, the accuracy rows of the own benches and the planted faults), which is a copy of the project's lock and is never edited here. uvula.toml adds only each corner's lib, the benches, the rebuilt pairs and the rows drive_unseen and path_timed, which are not in the lock yet. `signoff run` compares the copy with the lock where the lock's folder lies beside the checkout, and `signoff lock` makes that comparison alone.

## 5. Python packages

liberty-parser, numpy, scipy, matplotlib and pytest are pinned in pyproject.toml and come from PyPI (pytest through the `test` extra).

The specification names lctime for the comparison with another characteriser. lctime is not served, so CharLib (PyPI charlib 1.0.0, which needs PySpice) stands in for it. `make charlib` installs charlib 1.0.0 and PySpice 1.5 from PyPI into a virtual environment of their own, build/charlib/venv, because CharLib pins liberty-parser below 0.0.17 and the kit reads Liberty with 0.0.29. PySpice 1.5 returns no .meas result from ngspice 45, so CharLib runs through the kit's entry src/uvula/charlib/adapter.py, which hands ngspice's printed measurements to PySpice's result and changes nothing of CharLib's method (reports/charlib_tt.md, section 2).

## 6. State of the build

The driver stage is built for the six cells at both corners of the specification, tt_025C_1v80 and tt_125C_1v80 (tt process, 1.80 V). It contains the kit readers (tt Liberty header and index grids, LEF sizes, every path taken from $PDK_ROOT), the device-model subset of each deck, the ngspice session runner, eight deck templates, six cell specifications, the side-state search, grid refinement, leakage and internal energy, the constraint search and its off-grid bench, the table lookup, the Liberty writer, and the ECSM sidecar writer, reader and playback bench. The note *Characterisation method* in doc/ describes how each table is measured.

The written arcs, constraints and power groups are listed below. Each delay table starts on the kit's 7 by 7 grid for its arc and each constraint table on the kit's 3 by 3 grid (pulse widths on the kit's three slews), and both gain points where interpolation misses (*Characterisation method*, sections 6 and 9). Where an arc lists several side states, each state is written as its own timing group, with a when and a matching sdf_cond and tables from that state's runs, and all groups of an arc share one refined grid (section 5 of the same note). A timing tool without case analysis takes the worst of them. Where a constraint depends on the captured level, the larger requirement is written (section 9).

| cell                       | arc or constraint (timing_type)                  | side states                                                                   | tables                                                    |
|----------------------------|--------------------------------------------------|-------------------------------------------------------------------------------|-----------------------------------------------------------|
| sky130_fd_sc_hd__dfrtp_2   | CLK to Q (rising_edge)                           | RESET_B high                                                                  | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__dfrtp_2   | RESET_B to Q (clear)                             | CLK and D each low or high                                                    | cell_fall, fall_transition                                |
| sky130_fd_sc_hd__dlclkp_1  | CLK to GCLK (combinational)                      | GATE high                                                                     | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__sdlclkp_4 | CLK to GCLK (combinational)                      | GATE and SCE at 1 and 0, 0 and 1, or 1 and 1                                  | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__edfxtp_1  | CLK to Q (rising_edge)                           | DE high                                                                       | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__dlxtn_1   | D to Q (combinational)                           | GATE_N low, so the latch is open                                              | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__dlxtn_1   | GATE_N to Q (falling_edge)                       | none                                                                          | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__sdfxtp_1  | CLK to Q (rising_edge)                           | SCE low with SCD low or high (data D), SCE high with D low or high (data SCD) | cell_rise, rise_transition, cell_fall, fall_transition    |
| sky130_fd_sc_hd__dfrtp_2   | D to CLK (setup_rising, hold_rising)             | RESET_B high                                                                  | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__dfrtp_2   | RESET_B to CLK (recovery_rising, removal_rising) | D high                                                                        | rise_constraint                                           |
| sky130_fd_sc_hd__dfrtp_2   | CLK (min_pulse_width)                            | RESET_B high                                                                  | rise_constraint, fall_constraint (high and low pulse)     |
| sky130_fd_sc_hd__dfrtp_2   | RESET_B (min_pulse_width)                        | a one stored, D high                                                          | fall_constraint (low pulse)                               |
| sky130_fd_sc_hd__dlclkp_1  | GATE to CLK (setup_rising, hold_rising)          | none                                                                          | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__dlclkp_1  | CLK (min_pulse_width)                            | GATE high                                                                     | fall_constraint (low pulse)                               |
| sky130_fd_sc_hd__sdlclkp_4 | GATE to CLK (setup_rising, hold_rising)          | SCE low                                                                       | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__sdlclkp_4 | SCE to CLK (setup_rising, hold_rising)           | GATE low                                                                      | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__sdlclkp_4 | CLK (min_pulse_width)                            | GATE high, SCE low                                                            | fall_constraint (low pulse)                               |
| sky130_fd_sc_hd__edfxtp_1  | D to CLK (setup_rising, hold_rising)             | DE high                                                                       | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__edfxtp_1  | DE to CLK (setup_rising, hold_rising)            | both captured levels, the larger written                                      | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__edfxtp_1  | CLK (min_pulse_width)                            | DE high                                                                       | rise_constraint, fall_constraint (high and low pulse)     |
| sky130_fd_sc_hd__dlxtn_1   | D to GATE_N (setup_rising, hold_rising)          | none                                                                          | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__dlxtn_1   | GATE_N (min_pulse_width)                         | none                                                                          | fall_constraint (low pulse)                               |
| sky130_fd_sc_hd__sdfxtp_1  | D to CLK (setup_rising, hold_rising)             | SCE low, SCD low                                                              | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__sdfxtp_1  | SCD to CLK (setup_rising, hold_rising)           | SCE high, D low                                                               | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__sdfxtp_1  | SCE to CLK (setup_rising, hold_rising)           | D and SCD unequal, both captured levels, the larger written                   | rise_constraint, fall_constraint                          |
| sky130_fd_sc_hd__sdfxtp_1  | CLK (min_pulse_width)                            | SCE low, SCD low                                                              | rise_constraint, fall_constraint (high and low pulse)     |
| every cell                 | every input pin                                  | as its specification lists                                                    | capacitance, rise_capacitance, fall_capacitance           |
| every cell                 | every input pin                                  | every state in which the pin toggles and no output switches, one group each   | internal_power with when (rise_power, fall_power on the slew axis) |
| every cell                 | every output arc above                           | the side states of the arc, one group each                                    | internal_power (rise_power, fall_power on the arc's grid) |
| every cell                 | cell                                             | every state the function allows                                               | leakage_power per state, cell_leakage_power               |

The constraint rows name what is specified and searched. At each corner all 52 constraint tables meet their bound after refinement and are written. The tables of the library build were refined with checks on their grid lines alone. tests/cases/probes/centre_probe.py searched each of their cell centres at both corners at commit 3b08502 and found two past the bound at tt_025C_1v80, both near the 2 ps floor, in dfrtp_2 RESET_B recovery rise (1.146 times) and D hold fall (1.079 times). Those two and edfxtp_1 DE setup rise at tt_125C_1v80 were characterised again with cell centres checked (*Design review findings*, R25), and every other centre lies within the bound (worst 0.849 of it at tt_125C_1v80 and 0.638 at tt_025C_1v80). Holds of the flip-flops are searched from either stored level, clock, enable and clear pulses for either captured level or clock level, and a clock gate's low pulse with its enable held or raised late, with the larger requirement written (*Characterisation method*, section 9.5).

Each cell group also carries its ff, latch or statetable group, pg_pin groups and area from the kit LEF. The two clock gates carry clock_gating_integrated_cell and the clock_gate_* pin attributes, and sdfxtp_1 carries a test_cell group.

Every deck loads only the files of the kit's tt model section that its netlist's device types need, which costs 0.1 to 0.2 CPU s against about 6 for the whole section and gives the same values to a relative 1e-6 (*Characterisation method*, section 2). A constraint run starts from the cell's stored state, written as .ic on every internal net, and ends at its last input edge plus the output's settle window, where its outcome is decided. The state is read once per state and history in a settling run, at the time where the run would have begun in a deck that ran the whole scenario from time zero, because a net between two transistors that are both off drifts for nanoseconds and moves a slow-slew hold by up to 2.5 ps (section 9.9). A run cut short of its settle window leaves its point unresolved, and a state that does not hold the stored level at the first measured edge stops the job. One searched point of every constraint table and state agrees with the deck before the change within 0.05 ps, but for one listed miss of 0.055 ps (tests/test_constraint_points.py).

Every delay arc also carries an ECSM waveform per table point, in a sidecar per cell and corner, lib/CORNER/ecsm/CELL.ecsm (*Characterisation method*, section 10.1). Its 13 crossing times, at fixed shares of the output swing from the input's 50% crossing, come from the same transients as the delay and transition tables. Timing tools do not read the sidecar. It is played back in ngspice at two points per timing group off the grid in both axes, and every crossing must lie within 5% of the delay there or 2 ps (section 10.2).

The committed libraries in lib/tt_025C_1v80/ and lib/tt_125C_1v80/ name the command and commit that wrote them in their first lines. Their cells are characterised from the extracted netlists by `make JOBS=8 library` at commit 1ec219d, and the files were then written again from those cell groups by `python -m uvula rewrite` at commit 1792fdf, which adds the groups without when and the variants and changes no table (reports/budget.md, section 7, gives that build's cost). Three constraint tables were then characterised again with refinement checking cell centres (*Characterisation method*, section 6), each command writing its corner's library and variant again with every other group as it was: edfxtp_1 DE setup_rising rise_constraint by `python -m uvula -j 8 table tt_125C_1v80 edfxtp_1:DE_setup_rising:rise_constraint` at commit 8dcc73c, and dfrtp_2 RESET_B recovery_rising rise_constraint and D hold_rising fall_constraint by `python -m uvula -j 8 table tt_025C_1v80 dfrtp_2:RESET_B_recovery_rising:rise_constraint dfrtp_2:D_hold_rising:fall_constraint` at commit c1257a0. The same cells characterised on the grids of the library before it (fb97867) moved by at most 0.32 ps in any constraint table and 0.002 ps in any delay or transition table, and signoff's rebuilt check of that build against the earlier library passes. The kit ships tt Liberty tables at 25 C and 100 C (tt_025C_1v80 and tt_100C_1v80) and none at 125 C, so signoff's median comparison against the kit applies at tt_025C_1v80 alone, and the hot corner is held to signoff's direct ngspice checks and the project's benches. `signoff run signoff/uvula.toml` judges both corners. Its spec row constraint_offgrid runs the off-grid constraint bench and its row ecsm_playback the ECSM playback bench, each on all six cells at both corners. The measured figures stand in reports/, each report naming the run that made it. reports/kit_tt.md gives the errors per arc against the kit's tables and the hot corner as not comparable, reports/ecsm.md the playback error per arc and corner, reports/side_states_*.md the side states and grids, reports/power_*.md the leakage per state and signoff's leakage and energy items, reports/constraints_*.md the constraint tables, their grids and the bench, reports/charlib_tt.md the difference from CharLib 1.0.0 on three flip-flops with both tools' throughput, reports/mapping.md what Yosys maps the design of synth/ onto with each library, and reports/budget.md the CPU time. signoff judges only what is built.

Each arc split by side state (dfrtp_2 RESET_B to Q, sdfxtp_1 CLK to Q, sdlclkp_4 CLK to GCLK) also has one timing group without when, after its side-state groups, holding at each point the delay of the slowest state there and that same state's transition, which is what signoff's arcs check asks of a group without when. To time a design that uses these cells beside the rest of sky130_fd_sc_hd, read the kit's own tt_025C_1v80 library first and then lib/CORNER/beside_kit/uvula_ladder__CORNER.lib (in the OpenROAD flow, as ADDITIONAL_LIBS). That file holds the main library's header and cells with each split arc given only as its group without when. The library read last wins, so every delay, slew, constraint and input pin capacitance of the six cells then comes from this file, and every other cell keeps the kit's. Read in the other order, OpenSTA prints no warning and uses the kit's values throughout. The main library, read after the kit's, still gives warning 1111 for each of its 11 side-state groups at the min and the max analysis point, because the kit's cells have no groups with those conditions (signoff/pending, test:beside_kit_main). `python -m uvula beside-kit LIB` runs the check of make test, which reads the kit's library and then LIB in OpenSTA, fails on any warning, and shows with report_dcalc that every arc of the six cells takes LIB's values.

The wire stage contains the layer reader (technology LEF of each variant, the generic metal resistor models' temperature factor, coupling capacitance and shielded fringe from the kit's Calibre-derived OpenRCX rules, with each coupled line's ground capacitance as its area term and one fringe per side, held within 10% of a Magic extraction of three met5 lines by tests/test_extraction.py), the loop inductance bracket from rectangular bars and the flow's sky130hd power grid, tree descriptions in TOML with their builder, the ngspice reference ladder, whose every sink delay and slew must move by less than 0.2% or 0.05 ps when section length and step are halved, with the finer ladder as the reference, and LTRA for single lines, and the figures of On-Chip Inductance Cons and Pros (equations 1 to 6, 13 and 14). `python -m uvula figures TREE.toml --reference` prints them for a tree beside the ladder's delay at each sink. The descriptions in trees/ hold a met5 line through 20 ohm, a fishbone spine and a two-level H-tree driven by sdlclkp_4, and three coupled met5 lines. The note *Wire model* in doc/ gives the layer table and the bracket of met4 and met5 at three widths. The study of where a spine stops being an RC net (reports/wires_study.md, section 4 of *Wire model*) sweeps single met4 and met5 lines of 0.5 to 5 mm at three widths, each at the five inductance values of its bracket and without inductance, behind sdlclkp_4, dfrtp_2 and an ideal ramp through 50 ohm. Behind either cell inductance changes the sink delay by at most 0.14%, so a cell-driven sky130 spine stays an RC net; behind 50 ohm it changes it by up to 49%. The study also fits the coefficients of equations 6 and 13 to its runs and gives the error histogram of the equivalent Elmore delay. The reduced model is the PRIMA reduction of each tree's MNA network (src/uvula/wires/mna.py, prima.py) with the order rule of *Wire model*, integrated by the trapezoidal rule. signoff's spec row trees_unseen runs it beside the ngspice ladder at six trees no study saw (tests/cases/unseen/), at both corners, and a planted fault that drops its inductance (tests/faults/inductance_dropped.patch) must fail that row. `python -m uvula.wires.spef TREE.toml --out DIR` writes the RC part of a tree as SPEF with a Verilog netlist of its cells, and sta/read_spef.tcl reads both with the written Liberty in OpenSTA. The delay uncertainty of three coupled lines (equations 9 to 12, src/uvula/wires/uncertainty.py) is checked against the coupled network's MNA moments for every switching pattern, and `python -m uvula uncertainty` sets it beside ngspice across the bracket in reports/uncertainty.md. Two more planted faults, the mutual-inductance sign of equation 12 and the minimum read for the maximum in equation 9, must fail the uncertainty tests.

The driver-into-line stage joins the two. For a timing group, an input slew and a Ceff, src/uvula/drive/thevenin.py turns the ECSM crossings of the sidecar into a Thevenin source behind Rd: the monotone cubic through the 13 crossings, continued to the rails by exponentials that match its value and slope, with vth = v + Rd Ceff dv/dt and Rd the local slope of the 50% crossing against load over ln 2. src/uvula/drive/ceff.py drives the reduced tree through Rd with that source and sets Ceff to the charge delivered up to the driving point's 50% crossing over half the swing, from the smaller of the total load and the grid's last load, until it moves by less than 0.1% within 20 steps. A Ceff or slew off the sidecar's grid is an error. Twelve points that no table or fit saw (tests/cases/drive/) put sdlclkp_4, dlclkp_1 and dfrtp_2 into met4 and met5 lines and fishbones from 0.32 to 5.4 mm, three of them just past their driver's last load, where the model must refuse them. signoff's spec row drive_unseen holds every sink's delay and slew to ngspice on the cells' extracted netlists driving reference ladders within 5% or 2 ps, at both corners (worst ratio 0.505 of that bound at tt_025C_1v80 (2.5%, 13.3 ps) and 0.841 at tt_125C_1v80 (4.2%, 26.3 ps), both on the falling slew at sink end1 of the 5.4 mm met4 line behind sdlclkp_4, in the clean-clone CI run of dc8b239; reports/drive_tt.md). `python -m uvula drive TREE --slew NS [--reference]` prints the model and ngspice at each sink.

One clock path is timed end to end (trees/path_spine.toml): an sdlclkp_4 with GATE high and SCE low drives a 4 mm met5 spine whose eight met4 taps feed the CLK pins of eight dfrtp_2, each Q loaded with 15 fF. The model path adds each flop's CLK to Q from the written table, at its sink slew and Q load, to the driver model's arrival at its CLK pin. signoff's spec row path_timed holds every Q arrival, for Q rising and Q falling, within 10% of one ngspice run of the nine extracted netlists and the reference ladder (worst Q error 0.24% of the arrival (0.024 of the bound) at tt_025C_1v80 and 0.05% at tt_125C_1v80, and at the CLK pins 0.74% and 0.92%, in the same run; reports/path_tt.md and reports/path_tt_125C.md, which set each OpenSTA delay calculator on the spine's RC part beside the model and ngspice). The path is also written as SPEF with an SDF holding the gate's and the flops' IOPATH delays and the spine's INTERCONNECT delays, and OpenSTA's arrival at every Q with that SDF equals the model path within 1 ps in make test. reports/flags.md gives for every net of trees/ and tests/cases/ the node damping factor and rise-time ratio of equations 4 and 5, the time of flight, the overshoot and the measured change of delay with and without inductance, with the survey's rule as the wire study applies it. *Timed clock path* in doc/ gives what the flip-flops at the end of the path see, beside the wire study's map and the RC baseline.

Everything not built or not met stands in signoff/pending, one row per item with its reason, and that file is the one list. It holds three test cases kept as listed misses, the scan register that Yosys does not map onto sdfxtp_1, the SPEF of coupled groups, the coupled groups on layers below met5, and the wire study's ladders without the halving check. An arc or constraint table whose refined grid still misses its bound is left out of the library, and an arc whose ECSM waveforms miss in playback is left out of its sidecar. Either must be added to that list by name with its measured error. The note *Design review findings* in doc/ maps each finding of the design review to its test and, where that is not built, to its pending row.

## 7. Repository layout

The folders in use now are listed below.

| folder            | contents                                                                                   |
|-------------------|--------------------------------------------------------------------------------------------|
| src/uvula/kit     | locating kit files under $PDK_ROOT, reading the Liberty header and index grids and LEF sizes, the device-model subset of a netlist, extraction one cell at a time |
| src/uvula/spice   | ngspice session runner, strict result parser, runner that holds all arcs to -j processes   |
| src/uvula/decks   | SPICE deck templates: flop_delay.sp, unate_delay.sp, clear_delay.sp, pin_capacitance.sp, leakage.sp, pin_energy.sp, constraint.sp, constraint_settle.sp |
| src/uvula/char    | cell specifications, delay, capacitance, leakage, energy and constraint measurement (with the stored states that constraint runs start from), grid refinement and pulse-width breakpoints, the off-grid constraint bench, the sample plan, the build of one corner, the ECSM playback |
| src/uvula/liberty | Liberty writer, table lookup (OpenSTA's bilinear rule), cell-group merge, the groups without when of split arcs and the variant for reading beside the kit's library, the rewrite command, the beside-kit check, ECSM sidecar writer and reader, and the sidecar's check against its tables |
| src/uvula/report  | errors against the kit's tables (from signoff's report), side states and grids, constraints and power (from the build summary), ECSM playback (from the build and signoff's bench) |
| src/uvula/charlib | the CharLib comparison: subset plan, wrapper netlists and configurations, the PySpice adapter, the runner and the table matching |
| src/uvula/synth   | the Yosys mapping run and its checks                                                       |
| src/uvula/wires   | layer reader, inductance bracket and power-grid reader, tree descriptions and builder, lumped tree, survey figures, reference ladders, MNA stamping and PRIMA reduction (ramp or sampled source), the Magic extraction of coupled lines, the trees bench, SPEF and Verilog writers, the study and its fits, the figures table and the wire datasheet |
| src/uvula/drive   | Thevenin driver from the ECSM sidecars, Ceff iteration and the model's predict, unseen cases and their ngspice references, the drive bench and report, the timed path with its reference, bench and reports, SDF writer, OpenSTA baseline per delay calculator, inductance flags |
| cells/            | one TOML specification per cell (dfrtp_2, dlclkp_1, sdlclkp_4, edfxtp_1, dlxtn_1, sdfxtp_1) |
| signoff/          | signoff configuration (uvula.toml), the specification's part of it copied from the lock (uvula.limits.toml, never edited) and the pending list (pending) |
| synth/            | the mapping design uvula_demo.v with its description, and the Yosys script map.tcl         |
| trees/            | tree descriptions of the studies and of the timed path (TOML)                              |
| sta/              | OpenSTA scripts: read_spef.tcl, beside_kit.tcl with six_cells.v, time_path.tcl, read_views.tcl, delay_calculators.tcl |
| lib/              | committed Liberty and ECSM sidecars per corner, and in lib/CORNER/beside_kit/ the variant for reading after the kit's library, generated, with their generator, command and commit in their first lines |
| reports/          | committed short reports, each naming the run that made it                                  |
| doc/              | method note, wire datasheet (generated) and design review table (reStructuredText)          |
| tests/            | pytest suites, with project-written inputs in tests/cases/ (hand decks, sample, constraint cases and the deck before stored states' values, mapping cases, unseen trees, drive cases, path cases, probes) and files from elsewhere in tests/fixtures/ (CharLib's output) |
| .ci/run           | CI entry                                                                                   |
| build/            | virtual environment, run folders, cell fragments and built libraries (not committed)       |

tests/faults/ holds the planted faults, each a patch whose first lines say it is a deliberate test bug.
