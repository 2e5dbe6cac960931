# Budget of the CI run and the build

Figures below come from runs on this machine, which has eight cores. The full build is `make JOBS=8 library` (which runs `python -m uvula -j 8 library`) in a clean clone of commit fb97867, on the extracted netlists, at both corners. Its figures are read from build/cells/CORNER/summary.json of that run and from GNU time around the make command. CPU seconds of a job are each ngspice session's user plus system time as `wait4` reports it. The clean-clone CI runs are reported in section 3.

## 1. Full build at both corners

The full build of the six cells at both corners took 9,598 s wall (2 h 40 min) and 72,113 s of user CPU time in all. The corners run one after the other. Table 1 gives each corner's ngspice time by kind of job.

| jobs | tt_025C_1v80 CPU (s) | tt_125C_1v80 CPU (s) | note |
|---|---:|---:|---|
| delay and transition tables, 8 arcs, 16 side-state groups, refinement | 3,001 | 3,235 | with the 13 ECSM crossings of each edge |
| constraint tables, 52 tables with refinement | 32,017 | 32,796 | every table written |
| pin capacitance | 159 | 158 | |
| leakage | 72 | 64 | |
| input pin energy, 113 states | 751 | 820 | |
| all ngspice sessions | 36,000 in 707 sessions | 37,073 in 699 sessions | 4,801 s and 4,739 s wall |
| ECSM playback after the build | 180 | 181 | 16 sessions per corner, two points each |

The ECSM crossings added 26 measurements per point to the delay decks and no measurable cost. The same delay tables took 3,297 CPU s at tt_025C_1v80 in the build at 55cef20, which had no ECSM measurements, and every delay and transition table of that corner came out identical.

Table 2 gives the constraint CPU time per cell.

| cell | tables written | tt_025C_1v80 CPU (s) | tt_125C_1v80 CPU (s) |
|---|---:|---:|---:|
| sky130_fd_sc_hd__dfrtp_2 | 9 of 9 | 5,204 | 5,263 |
| sky130_fd_sc_hd__dlclkp_1 | 5 of 5 | 1,687 | 1,568 |
| sky130_fd_sc_hd__sdlclkp_4 | 9 of 9 | 2,739 | 2,812 |
| sky130_fd_sc_hd__edfxtp_1 | 10 of 10 | 7,101 | 6,463 |
| sky130_fd_sc_hd__dlxtn_1 | 5 of 5 | 1,359 | 1,388 |
| sky130_fd_sc_hd__sdfxtp_1 | 14 of 14 | 13,927 | 15,301 |

A written table cost 616 CPU s on average at tt_025C_1v80 (270 s at the median, 4,933 s at most) and 631 CPU s at tt_125C_1v80 (296 s, 4,105 s). Table 3 gives the transients each search of a point in one state used after the point's relaxed run, over grid points, refinement midpoints and breakpoint tests.

| corner | searches with an intended output edge | median (least to most) | searches with no intended output edge | median (least to most) |
|---|---:|---|---:|---|
| tt_025C_1v80 | 5,565 | 4 (1 to 17) | 3,870 | 7 (7 to 19) |
| tt_125C_1v80 | 5,212 | 4 (1 to 16) | 3,695 | 7 (7 to 19) |

The two edfxtp_1 hold tables that stopped at the former limit of 16 transients closed with 17 under the limit of 20 (*Characterisation method*, section 9.6).

## 2. Against the plan

Table 4 sets the measured figures beside the budgets that stood when this build was made. The budgets in force, raised since, are given in *Characterisation method*, section 12.

| item | budget | measured | note |
|---|---|---|---|
| transients per constraint point | 7 on average, 8 without an intended edge | median 4 with an edge, 7 without, at both corners | |
| delay tables, one corner | 2,000 CPU s | 3,001 and 3,235 CPU s | 16 groups, each state over the whole grid |
| constraint tables, one corner | 11,000 CPU s (52 x 150 x 7 x 0.21) | 32,017 and 32,796 CPU s | about 9,400 and 8,900 searches |
| capacitance, leakage, power, one corner | 300 CPU s | 982 and 1,042 CPU s | input energy in 113 states |
| full build, both corners | 27,000 CPU s, 60 min on 8 cores | 73,073 CPU s of ngspice, 160 min on 8 cores | |

The transient counts meet the plan, and the CPU time misses it by a factor of 2.7 over the whole build and 2.9 on constraints. A constraint transient on the extracted netlists costs about 0.48 CPU s against the 0.21 CPU s of the plain netlists on which the plan was counted. Holds are searched from either stored level and the select pins in both captured levels, so about 9,400 searches were made per corner where 52 x 150 = 7,800 points were planned. Hold windows run to the end of the offset range, so a hold transient runs longer than its setup twin by that whole range. sdfxtp_1 alone took 13,927 and 15,301 CPU s. The search's count is at or under the plan, so the next saving must come from shorter hold windows and fewer states per point, not from the search.

## 3. CI

Two clean-clone CI runs were made, each as `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY CI=true bash .ci/run` under `taskset`, so that the runner and signoff see only the cores given. Table 5 gives their steps.

| step | 2 cores, commit a185c4b: wall (s) | CPU (s) | 6 cores, commit 8b5cd61: wall (s) | CPU (s) | content |
|---|---:|---:|---:|---:|---|
| make test | 226 | 279 | 243 | 302 | venv and pinned packages, extraction of six cells, 702 tests and one expected failure |
| make sample | 1,950 | 3,829 | 731 | 3,818 | dfrtp_2 at tt_025C_1v80 and dlclkp_1 at tt_125C_1v80 on the committed grids, every table of each, and their playback |
| signoff run | 601 | 1,190 | 221 | 1,285 | rebuilt, liberty, reference, logic, arcs (452 items) and both benches over all six cells, at both corners |
| whole .ci/run | 2,777 | | 1,195 | | |

The run on six cores ended SIGNOFF PASS. The run on two cores was made on the commit before the writer took the corner's own nominal temperature, and signoff's liberty check failed on that one item (the 125 C library stated 25 C), which the next commits mend. Its CPU time is that of the final code, since the header is the only difference.

On two cores the run took 46.3 minutes, within the 60 allowed but past the 45 at which the cause must be named. The sample costs what it did with both cells at tt_025C_1v80 (3,790 CPU s in the run at b50d514 against 3,829 s now), because dlclkp_1 costs about the same at either corner. signoff grew: it now judges both corners, with 452 arcs items and two benches at each, and took 601 s on two cores against an estimated 300 s for one corner. The sample's CPU time is 3.5 times its budget of 1,100 CPU s, for the reasons of section 2. Of the 3,762 CPU s of ngspice in the sample, dfrtp_2 took 3,030 s and dlclkp_1 732 s, and dfrtp_2's D hold tables alone took 1,772 s, because they are searched from either stored level and their windows run to the end of the offset range. Shorter hold windows are therefore the first saving to make.

## 4. CharLib comparison

`make JOBS=6 charlib` (which runs `python -m uvula -j 6 charlib`) at commit dc8b239 ran apart from CI on this machine and took 1,622 s wall (27.0 minutes) with six runs at once. Table 6 sets the two tools side by side on the same 27 table points (three flip-flops, a 3 by 3 subset of each CLK to Q grid, both output edges per point), as reports/charlib_tt.md, section 7, gives them.

| tool | work counted | CPU s | points per CPU s | ratio |
|---|---|---:|---:|---:|
| uvula-ladder | three ngspice sessions, one per cell, and the driver | 62.6 | 0.431 | 1 |
| CharLib 1.0.0 | 27 processes, 171 simulations, as measured | 8,317 | 0.0032 | 133 |
| CharLib 1.0.0 | the 108 transients alone, the 63 AC sweeps of the pin capacitance counted apart | 7,317 | 0.0037 | 117 |
| CharLib 1.0.0 | the 108 transients, each at the cost of its process's first simulation | 695 | 0.0388 | 11.1 |
| CharLib 1.0.0 | all 171 simulations, each at the cost of its process's first simulation | 1,103 | 0.0245 | 17.6 |

On the same work, the transients of the delay tables alone, the project simulates 117 times as many points per CPU s as CharLib. A CharLib simulation costs 6.5 CPU s when it is the first in its process, at the median, and each later one costs more (109 CPU s for the seventh), so most of the ratio comes from that growth within one process, an effect of its host library. At the cost of each process's first simulation the ratio is 11.1 on the transients and 17.6 on everything. The figure of about 38 simulations per point that the plan assumed counted a setup and hold search that CharLib 1.0.0 never simulates (reports/charlib_tt.md, section 2). The project's values of that run equal the committed library at every one of the 27 points to 0.00 ps (reports/charlib_tt.md, Table 8).

## 5. Wire study

`python -m uvula -j 6 study` at commit dc8b239 made the full sweep of reports/wires_study.md, 1,920 ladder runs at the ladder's relative tolerance of 1e-5, in 85 s wall on six cores and 446 CPU s (429 s of them in ngspice). The run at ba070a6 before that tolerance took 179 s wall on four cores and 628 CPU s. A driven line costs under 2 CPU s and a 5 mm step line with a 2 ps ramp 5 to 8 CPU s. The default study of `make`, met5 at 4 um alone, is 320 of those runs, about a sixth of the sweep.

## 6. CI after the wire stage

A clean-clone CI run of commit 372fa80 on two cores (`taskset -c 0,1 env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY CI=true bash .ci/run`) ended SIGNOFF PASS in 2,875 s (47.9 minutes), within the 60 allowed and past the 45 at which the cause must be named. Table 7 sets its steps beside the run of commit 9a64eba on two cores, which held the CharLib comparison and the Yosys mapping but no wire stage.

| step | 9a64eba: wall (s) | 372fa80: wall (s) | what grew |
|---|---:|---:|---|
| make test | 202 | 323 | about 260 new tests: the Yosys mapping of both libraries, CharLib's decks rerun in ngspice, and the wire stage's ladders, reduced model, SPEF check and the 27 coupled-line runs of the uncertainty test |
| make sample | 1,582 | 1,908 | nothing in the sample changed; other runs shared the machine during the later CI, on other cores |
| signoff run | 510 | 643 | the trees bench at both corners inside spec, and three planted faults (34 s) |
| whole .ci/run | 2,294 | 2,875 | |

The sample is the step that sets the CI time, and its cost is cut by method as section 2 names (shorter hold windows), not by dropping points. No step of the wire stage runs in the sample.

## 7. Constraint runs from a stored state

The build of commit 1ec219d changed two things of every session and none of the points, grids, states or bounds. A deck loads only the files of the tt section that its netlist's device types need (*Characterisation method*, section 2), and a constraint run starts from the cell's stored state and ends at its last edge plus the settle window (section 9.9 of the same note). The full build is `make JOBS=8 library` (which runs `python -m uvula -j 8 library`) in a clean clone of 1ec219d on eight cores. It took 3,431 s wall (57.2 min) and 25,640 CPU s (24,347 s user, 1,293 s system), against 9,598 s and 72,113 CPU s at fb97867. Every one of the 52 constraint tables and the 8 arcs at each corner was written, and no ECSM waveform missed in playback (worst ratio 0.365 and 0.372). Table 8 gives the figures per corner, read from build/cells/CORNER/summary.json of that run, beside those of the build at fb97867 and the budgets of *Characterisation method*, section 12.

| item | tt_025C_1v80 at fb97867 | tt_025C_1v80 at 1ec219d | tt_125C_1v80 at fb97867 | tt_125C_1v80 at 1ec219d | budget |
|---|---:|---:|---:|---:|---|
| ngspice CPU s, all sessions | 36,000 | 13,088 | 37,073 | 12,410 | |
| sessions | 707 | 10,941 (5,025 settling) | 699 | 9,979 (4,572 settling) | |
| delay, transition and capacitance tables, CPU s | 3,160 | 1,693 | 3,393 | 1,599 | 3,000 per corner |
| constraint tables with their settling runs, CPU s | 32,017 | 10,906 | 32,796 | 10,313 | 12,000 per corner |
| leakage and input pin energy, CPU s | 823 | 490 | 884 | 499 | 1,000 per corner |
| searches with an intended output edge, median transients | 5,565, 4 | 5,611, 6 | 5,212, 4 | 5,230, 6 | |
| searches with no intended output edge, median transients | 3,870, 7 | 3,947, 7 | 3,695, 7 | 3,704, 7 | |
| CPU s per search transient, with an edge | about 0.48 | 0.115 | about 0.48 | 0.118 | |
| CPU s per search transient, with no edge | about 0.48 | 0.108 | about 0.48 | 0.111 | |
| CPU s per settling session | none | 0.40 | none | 0.39 | |
| whole build, both corners | 72,113 CPU s, 160 min | 25,640 CPU s, 57.2 min | | | 32,000 CPU s, 70 min on 8 cores |

The CPU s per transient divide each kind's session time by its transients: every search run, each point's relaxed run and the stored-level check. They include the model load of each session, which costs 0.11 to 0.17 CPU s with the subset and 5.6 to 6.2 CPU s with the whole section, measured by running `op` on dfrtp_2 three times with each header on this machine. A transient costs a quarter of what it did, because each run now ends where its outcome is decided and idles at most about 1 ns before its first edge. The sessions are many more, because the points of a table are cut into sessions whose stored states are read within 1 ns of each other, and each such session has a settling session of its own (section 9.9 of the method note). The settling sessions took 1,987 and 1,805 CPU s, most of it in model loads, and the session's first point, which has no neighbour to start from, raised the median transients of a search with an intended edge from 4 to 6. Since that build, the settling runs of one table round share one session, as the constraint bench's already did, and give the same node voltages to the last digit (12 states of sdfxtp_1 SCE hold fall compared). In `python -m uvula -j 8 sample` on this machine the sample's settling sessions went from 224 and 82 to 9 and 5, and their CPU time from 94 and 23 s to 47 and 10 s; about 700 CPU s per corner of the full build's settling time is model loads of that kind.

A first build at e136cc0 read one stored state per table and state, 8,901 and 10,891 CPU s per corner, but the slow-slew holds then moved by up to 2.5 ps against the library of fb97867, because a state read early for the fastest point of a table was too young for the slowest (section 9.9 of the method note). Its refined grids also placed one midpoint more or less than before in seven of the 104 constraint tables, so signoff's rebuilt check, which holds a table only on equal grids, could not compare the two libraries.

The values held. The six cells were characterised again at both corners on the grids of the library of fb97867, without refinement, by tests/cases/probes/fixed_grid_build.py at 1ec219d (10,424 s user, 470 s system, 23.7 min wall on eight cores), which takes the path of make sample for all six cells. `signoff run signoff/uvula.toml --only rebuilt` with the library of fb97867 as committed and that build as built passed at both corners: no value moved by more than 1% or 0.5 ps. The largest move was 0.32 ps in a constraint table and 0.002 ps in a delay or transition table. The committed library is the refined build of 1ec219d, written again by `python -m uvula rewrite` at 1792fdf, which adds the groups without when and the variants for reading beside the kit's library and changes no table. Since then three tables were characterised again with refinement checking cell centres by `python -m uvula -j 8 table` (*Design review findings*, R25). edfxtp_1 DE setup_rising rise_constraint at tt_125C_1v80 (at 8dcc73c) took 436 CPU s for an 8 by 6 grid, against 247 CPU s for its 7 by 5 grid in the build of 1ec219d. At tt_025C_1v80 (at c1257a0) dfrtp_2 RESET_B recovery_rising rise_constraint took 285 CPU s for 12 by 6, against 179 CPU s for the same size, and dfrtp_2 D hold_rising fall_constraint 1,010 CPU s for 12 by 9, against 472 CPU s for 11 by 8. A full build with centre checks has not been run.

## 8. CI with the driver-into-line benches

A clean-clone CI run of commit dc8b239 on two cores (`taskset -c 0,1 env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY CI=true bash .ci/run`, with HOME an empty folder) ended SIGNOFF PASS in 1,575 s (26.3 minutes), within the 40 minutes allowed with the driver-into-line benches. The clone lay in /tmp, where no ../shared/lock exists, so signoff's lock check had nothing to compare there. Table 9 sets its steps beside the run of 071a3d4 and the budgets of *Characterisation method*, section 12.

| step | 071a3d4: wall (s) | dc8b239: wall (s) | dc8b239: user CPU (s) | budget | what changed |
|---|---:|---:|---:|---|---|
| make test | 338 | 575 | 651 | 4 min | about 600 more tests; the slowest are the coupled-line uncertainty runs with their ladder halvings (72 s), the halving check of the drive cases' ladders (70 s) and the 82 constraint searches held to the deck before stored states (47 s) |
| make sample | 2,059 | 613 | 1,150 | 2,000 CPU s, 17 min | constraint runs from stored states and the model subset |
| signoff run | 640 | 386 | 717 | 11 min, and 500 CPU s for the drive and path benches | the drive bench (49 and 46 CPU s at the two corners) and the path bench (53 and 44 CPU s) added; the constraint bench's transients shortened |
| whole .ci/run | 3,039 | 1,575 | | 35 min, 40 with the driver-into-line benches | |

make test misses its budget of 4 minutes by 335 s. Of that, the three slowest setups above take 189 s, and each of them is a check that the plan puts in make test (the ladder's halving per tree, and the equality of the constraint decks) or a simulation that the uncertainty tests need. The whole run stays within its budget by 13.7 minutes.
