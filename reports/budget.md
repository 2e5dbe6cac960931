# Budget of the CI run and the build

Figures below come from runs on this machine, which has eight cores. The full build is `make JOBS=8 library` (which runs `python -m uvula -j 8 library`) in a clean clone of commit 55cef20, on the extracted netlists. Its figures are read from build/cells/tt_025C_1v80/summary.json of that run. CPU seconds are each ngspice session's user plus system time as `wait4` reports it. The clean-clone CI run is reported in section 3.

## 1. Full build at tt_025C_1v80

The full build of the six cells took 4,519 s wall (75 min) and 35,271 CPU s of ngspice in 677 sessions. Table 1 splits the CPU time by kind of job.

| jobs | CPU (s) | note |
|---|---:|---|
| delay and transition tables, 8 arcs, 16 side-state groups, refinement | 3,297 | every state over the whole grid |
| constraint tables, 52 tables with refinement | 30,946 | the two tables left out included |
| pin capacitance | 142 | |
| leakage | 69 | |
| input pin energy, 113 states | 817 | |

Table 2 gives the constraint CPU time per cell.

| cell | constraint tables written | CPU (s) |
|---|---:|---:|
| sky130_fd_sc_hd__dfrtp_2 | 9 of 9 | 5,246 |
| sky130_fd_sc_hd__dlclkp_1 | 5 of 5 | 1,691 |
| sky130_fd_sc_hd__sdlclkp_4 | 9 of 9 | 3,015 |
| sky130_fd_sc_hd__edfxtp_1 | 8 of 10 | 5,326 |
| sky130_fd_sc_hd__dlxtn_1 | 5 of 5 | 1,359 |
| sky130_fd_sc_hd__sdfxtp_1 | 14 of 14 | 14,308 |

Over the 8,985 searches of a point in one state (grid points, refinement midpoints and breakpoint tests), the search used the transients below after each point's relaxed run. A written table cost 611 CPU s on average, 296 s at the median and 4,830 s at most (sdfxtp_1's SCE hold, searched in four states).

| searches | count | median | least | most |
|---|---:|---:|---:|---:|
| with an intended output edge | 5,199 | 4 | 1 | 16 |
| with no intended output edge | 3,786 | 7 | 7 | 19 |

## 2. Against the plan

Table 3 sets the measured figures beside the budgets of *uvula-ladder architecture*, Table 9.

| item | budget | measured | note |
|---|---|---|---|
| transients per constraint point | 7 on average, 8 without an intended edge | median 4 with an edge, 7 without | |
| delay tables, one corner | 2,000 CPU s | 3,297 CPU s | 16 groups, each state over the whole grid |
| constraint tables, one corner | 11,000 CPU s (52 x 150 x 7 x 0.21) | 30,946 CPU s | 8,985 searches, 65,000 transients |
| capacitance, leakage, power, one corner | 300 CPU s | 1,028 CPU s | input energy in 113 states |
| full build, both corners | 27,000 CPU s, 60 min on 8 cores | 35,271 CPU s, 75 min on 8 cores for one corner | the 125 C corner is not built |

The transient counts meet the plan, and the CPU time misses it by a factor of 2.8 on constraints. Three causes were measured. A constraint transient on the extracted netlists costs about 0.48 CPU s against the 0.21 CPU s of the plain netlists (30,946 CPU s over some 65,000 transients, relaxed runs included). Holds are searched from either stored level and the select pins of sdfxtp_1 in both captured levels, so 8,985 searches were made where 52 x 150 = 7,800 points were planned, and hold windows run to the end of the offset range. sdfxtp_1 alone took 14,308 CPU s. Both corners would take about 2.5 hours on 8 cores at this cost. The search's count is at or under the plan, so the next saving must come from shorter windows and fewer states per point, not from the search.

## 3. CI

The CI run is `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY CI=true bash .ci/run` in a clean clone of commit b50d514, on all eight cores. It took 824 s wall in all, and signoff ended SIGNOFF OPEN, with the one open arcs item standing in signoff/pending. Table 4 gives its steps.

| step | wall (s) | CPU (s) | content |
|---|---:|---:|---|
| make test | 200 | 252 | venv and pinned packages, extraction of six cells, 590 tests and one expected failure (135 s) |
| make sample | 539 | 3,790 | dfrtp_2 and dlclkp_1 at tt_025C_1v80 on the committed grids, every table of each |
| signoff run | 86 | 609 | rebuilt, liberty, reference, logic, arcs (225 items) and the constraint bench over all six cells |
| whole .ci/run | 824 | | |

No run on two cores was made. From the CPU seconds above, the same run would take about 40 minutes on two cores (make test about 3 minutes, the sample about 32 and signoff about 5), which is an estimate from this run and stays under the hour.
