# Budget of the CI run and the build

Figures below come from two runs. The CI run is `taskset -c 0,1 env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY CI=true bash .ci/run` in a clean clone of commit c672f69, on this machine pinned to two of its eight cores. The build run is `make library JOBS=8` at commit ec1a1a7 on all eight cores. CPU seconds are user plus system time of the step and its children, as bash's `time` and each job's `wait4` report them.

## 1. CI on two cores

The CI run took 109 s wall in all against the 60-minute limit. Table 1 gives its steps.

| step | wall (s) | CPU (s) | content |
|---|---:|---:|---|
| make test | 43.0 | 53.2 | venv and pinned packages from PyPI, then 169 tests (16.4 s) |
| make sample | 60.7 | 116.6 | dfrtp_2 and dlclkp_1 at tt_025C_1v80, three arcs and five pins |
| signoff run | 4.3 | 6.5 | liberty, logic, arcs, reference and rebuilt checks |
| whole .ci/run | 108.2 | 176.4 | |

## 2. Sample jobs

Each job is one ngspice session. Table 2 gives the jobs of the CI run's sample, from build/cells/tt_025C_1v80/summary.json.

| job | table points | CPU (s) | CPU per point (s) |
|---|---:|---:|---:|
| dfrtp_2 CLK to Q, both edges per transient | 49 | 38.6 | 0.79 |
| dfrtp_2 RESET_B to Q | 49 | 27.8 | 0.57 |
| dlclkp_1 CLK to GCLK, both edges per transient | 49 | 21.4 | 0.44 |
| capacitance, five pins in 2 or 3 side states | 11 | 28.0 | 2.5 |

A session spends about 5 CPU s loading the models and the cell netlist before its first transient (a deck that only loads them and solves one operating point took 4.8 s of user time). Net of that load, a transient costs 0.69 s for the flop (two output edges), 0.47 s for the clear and 0.33 s for the clock gate. Throughput over the three delay jobs is 147 table points in 87.8 CPU s, or 1.67 points per CPU s with the load included.

## 3. Against the plan

Table 3 sets the measured figures beside the plan's budgets (architecture, Table 9).

| item | plan | measured | note |
|---|---|---|---|
| unit cost of a transient | 0.5 to 0.75 CPU s | 0.33 to 0.69 CPU s | within the plan |
| delay tables, one corner | 900 CPU s for 8 arc sets of up to 169 points | 88 CPU s for 3 arc sets of 49 points | no side states or refinement yet |
| CI sample | about 1,600 CPU s, 15 min on 2 cores | 117 CPU s, 61 s on 2 cores | no constraints, power or 125 C corner yet |
| CI signoff run | 30 min on 2 cores | 4.3 s | no own benches and no faults yet |
| CI install | 5 min | under 43 s with the tests | |
| full build | 30 min on 8 cores | 50 s on 8 cores (120 CPU s) | two cells at one corner |

The plan misses one cost. Loading the models takes about 5 CPU s per session, which the per-transient figure leaves out. With one job per constraint table, 42 tables per corner add about 210 CPU s per corner on model loading alone, so the constraint budget should count it. The signoff run costs far less than its budget while it has no benches; the benches of later parts will set that figure.
