# Budget of the CI run and the build

Figures below come from three runs on this machine, which has eight cores. The full build is `python -m uvula -j 8 library` at commit 3aaa2f9, on all eight cores. The CI run is `taskset -c 0,1 env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY CI=true bash .ci/run` in a clean clone of commit e95a048, pinned to two cores. The first CI run, at commit c672f69 before constraints, refinement and power existed, is kept in section 4 for comparison. CPU seconds are user plus system time of the step and its children, as bash's `time` and each ngspice session's `wait4` report them.

## 1. Full build at tt_025C_1v80

The full build of the six cells took 31 min 21 s wall and 14,714 CPU s in 454 ngspice sessions (245 CPU min for the whole process). Table 1 splits the CPU time by kind of job, from build/cells/tt_025C_1v80/summary.json.

| jobs | CPU (s) | note |
|---|---:|---|
| delay and transition tables, 8 arcs with side states and refinement | 831 | |
| constraint tables, 52 tables with refinement | 13,719 | 264 s per table on average |
| pin capacitance | 72 | |
| leakage | 31 | |
| input pin energy | 62 | |

Table 2 gives the constraint CPU time per cell.

| cell | constraint tables | CPU (s) |
|---|---:|---:|
| sky130_fd_sc_hd__dfrtp_2 | 9 | 1,709 |
| sky130_fd_sc_hd__dlclkp_1 | 5 | 798 |
| sky130_fd_sc_hd__sdlclkp_4 | 9 | 1,972 |
| sky130_fd_sc_hd__edfxtp_1 | 10 | 4,087 |
| sky130_fd_sc_hd__dlxtn_1 | 5 | 567 |
| sky130_fd_sc_hd__sdfxtp_1 | 14 | 4,585 |

reports/constraints_tt.md gives the CPU time of each table. Over the 5,957 constraint points searched (grid points and refinement midpoints), the search used 1 to 20 transients after the relaxed run, 11 at the median, against the plan's 6. A written constraint grid holds 5 to 64 points, 35 on average, where the plan counted 36 at most, and the midpoints checked come on top.

## 2. CI on two cores

The CI run took 31 min 48 s wall in all against the 60-minute limit, and signoff ended SIGNOFF PASS. Table 2a gives its steps.

| step | wall (s) | CPU (s) | content |
|---|---:|---:|---|
| make test | 53.2 | 73.1 | venv and pinned packages from PyPI, then 427 tests and one expected failure (29.9 s) |
| make sample | 1,750.3 | 3,439.2 | dfrtp_2 and dlclkp_1 at tt_025C_1v80, every table of each, constraints included |
| signoff run | 104.2 | 205.2 | liberty, logic, arcs (144 items), reference, rebuilt and the constraint bench over all six cells |
| whole .ci/run | 1,907.8 | 3,717.5 | |

The sample's long pole is the chain of refinement steps of single constraint tables, which run one after another; the sample cost 2,833 CPU s of ngspice in the full build, and the two cores were busy for most of the 29 minutes.

## 3. Against the plan

Table 3 sets the measured figures beside the plan's budgets (architecture, Table 9).

| item | plan | measured | note |
|---|---|---|---|
| unit cost of a transient | 0.5 to 0.75 CPU s | 0.33 to 0.69 CPU s for delays | measured in the first CI run |
| delay tables, one corner | 900 CPU s | 831 CPU s | six cells, side states and refinement |
| constraint tables, one corner | 4,600 CPU s for 42 tables | 13,719 CPU s for 52 tables | 3 times the plan |
| pulse width, capacitance, leakage, power | 500 CPU s | 165 CPU s, pulse widths excluded (they are among the constraint tables) | |
| full build, both corners | about 12,000 CPU s, 30 min on 8 cores | 14,714 CPU s, 31 min on 8 cores for one corner | the 125 C corner is not built |
| CI sample | about 1,600 CPU s, 15 min on 2 cores | 3,439 CPU s, 29 min on 2 cores | the whole CI run took 32 min |

The plan was wrong in three places, and CI keeps within its hour with little room for the 125 C corner that the sample is to add. Loading the models takes about 5 CPU s per session, which the per-transient figure leaves out. A constraint point needs 11 transients at the median rather than 6, because near the boundary the margin is close to a step and the search is bound by bisection (*Characterisation method*, section 9.6). Refinement re-checks every interval along each new grid line, so a refined table holds more points than the plan's 36. With both corners the full build would take about an hour on 8 cores, twice the plan's 30 minutes.

## 4. First CI run, before constraints

The CI run at commit c672f69 took 109 s: make test 43.0 s (53.2 CPU s), make sample 60.7 s (116.6 CPU s for three arcs and five pins), and signoff run 4.3 s.
