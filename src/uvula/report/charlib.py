# ---------------------------------------------------------------------------
# charlib.py: reports/charlib_tt.md from a CharLib comparison run
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from ..charlib import plan
from ..charlib.compare import (CompareError, entries, median_pct, per_table, read_charlib, read_project,
                               worst)
from ..charlib.run import CharlibError, logged_simulations
from ..liberty.writer import write_atomic

SHARE    = 0.6      # the 20% to 80% part of a rail-to-rail ramp
KINDS    = ("ac", "transient")     # PySpice's names of the analyses CharLib runs
LOG_STEP = 0.01     # CPU s; the adapter logs each simulation to two decimals

# arcs of the compared cells that CharLib 1.0.0 does not measure, and why
ARCS_NOT_COMPARED = (
    ("RESET_B to Q (clear)", "dfrtp_2",
     "CharLib holds the reset pin inactive and stores no set or reset arc"),
    ("setup and hold of D", "all three",
     "CharLib's tables hold the setup and hold it applied, not a searched minimum. Its search "
     "(_sweep_ts and _sweep_th) raises NameError inside _measure_c2q before each transient runs, and "
     "treats that as a failed capture, so every search returns the top of its range (1.4 ns setup and "
     "1 ns hold at the default range of 0.1 to 1 ns). Its index is the data ramp and the load, where the "
     "project's is the clock and data transitions"),
    ("recovery and removal of RESET_B", "dfrtp_2", "CharLib stores no recovery or removal table"),
    ("minimum pulse width of CLK and RESET_B", "all three", "CharLib has no pulse-width measurement"),
    ("setup and hold of DE, SCD and SCE", "edfxtp_1, sdfxtp_1",
     "these pins are tied in CharLib's wrapper (see section 1)"),
    ("CLK to Q with SCE high, or with SCD high", "sdfxtp_1",
     "one test vector per cell; the wrapper holds SCE and SCD low"),
    ("leakage and internal power", "all three", "CharLib 1.0.0 stores no power table"),
)


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no CharLib run; `make charlib` makes it")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: does not read as JSON ({error})") from None
    for run in results.get("charlib", []):
        if "simulations" not in run:
            run["simulations"] = _from_log(path, run)
    return results


def _from_log(path, run):
    """Kinds of a run recorded before they were kept, read again from the run's own adapter log."""
    compared = {c.cell: c for c in plan.COMPARED}
    if run.get("cell") not in compared:
        raise CompareError(f"{path}: a run of {run.get('cell')!r}, which the comparison does not hold")
    name = plan.Job(compared[run["cell"]], run["slew"], run["load"], run.get("ramp", 0.0)).name
    log = path.parent / "run" / name / "charlib.log"
    if not log.is_file():
        raise CompareError(f"{path}: run {name} records no simulation kinds and {log} is missing; "
                           "`make charlib` records both")
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
    try:
        found = logged_simulations(lines, log)
    except CharlibError as error:
        raise CompareError(str(error)) from None
    if [s["cpu_seconds"] for s in found] != run.get("simulation_cpu_seconds"):
        raise CompareError(f"{log}: its simulations differ from those {path} records for run {name}")
    return found


def _cell(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def _cell_text(text):
    """Text for a Markdown table cell."""
    return text.replace("|", "\\|")


def _ps(value):
    return f"{value * 1e3:.1f}"


def comparison(results):
    """Entries of every CharLib run that wrote a library, and the runs that did not."""
    compared = {c.cell: c for c in plan.COMPARED}
    library = results["library"]
    project = {c.cell: read_project(library, c.cell, c.when) for c in plan.COMPARED}
    found, failed, capacitances = [], [], {}
    for run in results["charlib"]:
        cell = run["cell"]
        if not run["liberty"]:
            failed.append(run)
            continue
        tables, capacitance = read_charlib(run["liberty"], cell, compared[cell].data)
        where = f"{run['liberty']}"
        found += entries(cell, tables, project[cell][0], SHARE, where)
        for pin, value in capacitance.items():
            capacitances.setdefault((cell, pin), []).append(value)
    return found, failed, capacitances, project


def simulations(run):
    """(kind, CPU s) of each simulation of one CharLib process, checked against the process's CPU time."""
    where = f"CharLib run of {run['cell']} at {run['slew']:g} ns, {run['load']:g} pF"
    found = []
    for item in run["simulations"]:
        kind, seconds = item.get("kind"), item.get("cpu_seconds")
        if kind not in KINDS:
            raise CompareError(f"{where}: simulation of unknown kind {kind!r}")
        if not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
            raise CompareError(f"{where}: simulation with CPU time {seconds!r}")
        found.append((kind, float(seconds)))
    if sum(s for _, s in found) > run["cpu_seconds"] + LOG_STEP * len(found):
        raise CompareError(f"{where}: its simulations took more CPU time than its process "
                           f"({sum(s for _, s in found):.2f} against {run['cpu_seconds']:.2f} s)")
    if run["liberty"] and not any(kind == "transient" for kind, _ in found):
        raise CompareError(f"{where}: wrote a library with no transient logged")
    return found


def throughput(results):
    """Table points per CPU second of the project and of CharLib, CharLib's counted four ways.

    A point is one slew and load of the arc, both edges."""
    runs = results["charlib"]
    charlib_points = sum(1 for run in runs if run["liberty"])
    project = results["project"]
    project_points = sum(len(cell["points"]) for cell in project["cells"])
    project_cpu = sum(cell["cpu_seconds"] for cell in project["cells"]) + project["driver_cpu_seconds"]
    measured = sum(run["cpu_seconds"] for run in runs)
    if measured <= 0 or project_cpu <= 0:
        raise CompareError("a tool reports no CPU time")
    if charlib_points == 0:
        raise CompareError("no CharLib run wrote a library")

    # each process's own first simulation prices the rest of it
    count = {"ac": 0, "transient": 0}
    spent = {"ac": 0.0, "transient": 0.0}
    first_cost = {"transient": 0.0, "all": 0.0}
    for run in runs:
        found = simulations(run)
        for kind, seconds in found:
            count[kind] += 1
            spent[kind] += seconds
        if found:
            first = found[0][1]
            first_cost["transient"] += first * sum(1 for kind, _ in found if kind == "transient")
            first_cost["all"] += first * len(found)
    if spent["transient"] <= 0 or first_cost["transient"] <= 0:
        raise CompareError("CharLib logged no transient with CPU time")

    project_rate = project_points / project_cpu
    rows = [("whole processes, measured", count["ac"] + count["transient"], measured),
            ("transients only, measured", count["transient"], spent["transient"]),
            ("transients only, each at its process's first simulation", count["transient"], first_cost["transient"]),
            ("every simulation at its process's first simulation", count["ac"] + count["transient"],
             first_cost["all"])]
    return {"project_points": project_points, "project_cpu": project_cpu, "project_rate": project_rate,
            "project_sessions": len(project["cells"]), "charlib_points": charlib_points,
            "charlib_processes": len(runs), "ac_sweeps": count["ac"], "ac_cpu": spent["ac"],
            "outside": measured - spent["ac"] - spent["transient"],
            "charlib": [{"work": work, "simulations": n, "cpu": cpu, "rate": charlib_points / cpu,
                         "ratio": project_rate / (charlib_points / cpu)}
                        for work, n, cpu in rows]}


def _growth(results):
    """(k, runs, AC sweeps, transients, median CPU s) of the k-th simulation over the CharLib processes."""
    by_position = {}
    for run in results["charlib"]:
        for k, (kind, seconds) in enumerate(simulations(run), start=1):
            by_position.setdefault(k, []).append((kind, seconds))
    return [(k, len(v), sum(1 for kind, _ in v if kind == "ac"), sum(1 for kind, _ in v if kind == "transient"),
             float(np.median([s for _, s in v]))) for k, v in sorted(by_position.items())]


def _grid_position(axis, value, where):
    found = [i for i, entry in enumerate(axis) if math.isclose(entry, value, rel_tol=1e-9, abs_tol=1e-15)]
    if len(found) != 1:
        raise CompareError(f"{where}: {value:g} is not an index of the committed table")
    return found[0]


def fresh_deviation(results, project):
    """[(cell, table, points, largest difference in ps)] of the project's values of this run against the
    committed library at the same points."""
    rows = []
    for cell in results["project"]["cells"]:
        tables = project[cell["cell"]][0]
        for name in plan.TABLES:
            table = tables[name]
            largest = 0.0
            for point in cell["points"]:
                where = f"{cell['cell']} {name}"
                i = _grid_position(table.index_1, point["slew"], f"{where} slew")
                j = _grid_position(table.index_2, point["load"], f"{where} load")
                value = point.get(name)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise CompareError(f"{where}: this run's value at {point['slew']:g} ns, {point['load']:g} pF "
                                       f"is {value!r}")
                largest = max(largest, abs(value - table.values[i, j]) * 1e3)
            rows.append((cell["cell"], name, len(cell["points"]), largest))
    return rows


def _first_kind(positions):
    """What the first simulations of the processes were, and so what the first-simulation rows price."""
    if not positions:
        raise CompareError("CharLib logged no simulation")
    _, runs, ac, transients, _ = positions[0]
    if ac == runs:
        return ("The first simulation of every process is an AC sweep, so those rows price each transient at the "
                "cost of a first AC sweep, and a transient that runs first in its process was not measured.")
    if transients == runs:
        return "The first simulation of every process is a transient."
    return f"The first simulation is an AC sweep in {ac} processes and a transient in {transients}."


def _ratio(value):
    return f"{value:.0f}" if value >= 100 else f"{value:.1f}"


def report_text(results):
    found, failed, capacitances, project = comparison(results)
    rate = throughput(results)
    run = results["run"]
    lines = [
        "# CharLib comparison at tt_025C_1v80",
        "",
        f"Generated by uvula-ladder (uvula.report.charlib) from the run `{run['command']}` at commit "
        f"{run['commit']}, finished {run['finished']} on this machine ({run['cores']} cores, {run['workers']} "
        f"runs at once). CharLib {results['versions']['charlib']} and PySpice {results['versions']['PySpice']} "
        "come from PyPI into a virtual environment of their own under build/charlib/. The project's values "
        "are those of the committed library lib/tt_025C_1v80. Nothing in this report gates CI.",
        "",
        "## 1. Method",
        "",
        "CharLib characterised sky130_fd_sc_hd__dfrtp_2, __edfxtp_1 and __sdfxtp_1 with the kit's sky130.lib.spice "
        "(section tt), the extracted netlists that the library was made from, 1.80 V, 25 C and the kit's thresholds "
        "(20% and 80% for transitions, 50% for delays). CharLib connects only the two supplies it names and puts "
        "every other pin on one floating node, so each cell sits in a wrapper subcircuit that ties VPB to VPWR and "
        "VNB to VGND. The wrapper also ties DE high on edfxtp_1, and SCE and SCD low on sdfxtp_1, so that the "
        "configured function is Q<=D on all three (one test vector pair, D rising and D falling). The sdfxtp_1 "
        "entries are compared with the project's timing group when !SCE&!SCD.",
        "",
        "CharLib drives the clock with one ramp per run (clock_slew), so it ran once per point of a 3 by 3 subset "
        "of each cell's CLK to Q grid (first, middle and last slew and load of the committed table), with the "
        "clock and data ramps both set to that point. CharLib's ramps run rail to rail, so each was set to the "
        "project's slew divided by 0.6, the ramp whose 20% to 80% time equals the slew, as the project's own "
        "decks do. CharLib's cell_rise and cell_fall are timed from the data's 50% crossing to Q's. Its setup "
        "table of the same run holds the time from that data crossing to the clock's 50% crossing, measured in "
        "the same transient, and the difference of the two is CharLib's CLK to Q delay, which is compared. Its "
        "rise and fall transitions (20% to 80%) of Q after the clock edge are compared as written.",
        "",
        "## 2. What was tried",
        "",
        "CharLib as installed returns no measurement on this machine. PySpice 1.5 builds its result from the "
        "vectors of ngspice's last plot, and ngspice 45 prints .meas results without storing a vector for them. "
        "The comparison therefore runs CharLib through uvula.charlib.adapter, which reads the measurement lines "
        "ngspice printed in each run and hands them to PySpice's result under the measure's name, and which "
        "removes each finished circuit from the shared ngspice instance. CharLib's decks, searches and tables "
        "are left as they are. Each CharLib simulation in one process costs more than the one before it, with "
        "or without the circuit removed, which is why every point runs in a process of its own (section 7). "
        "Table 1 lists each attempt of this run and its result.",
        "",
        "Table 1. Attempts",
        "",
        "| attempt | exit status | last line |",
        "|---|---:|---|",
    ]
    for probe in results["probes"]:
        lines.append(f"| {_cell_text(probe['what'])} | {probe['status']} | `{_cell_text(probe['result'])}` |")
    lines += [
        "",
        "CharLib's parser takes the cells' own functions only where Python can evaluate them after it rewrites "
        "`!` as ` not `. A term like D&!SCE becomes `D& not SCE`, which Python rejects, so edfxtp_1 and sdfxtp_1 "
        "are configured as Q<=D with the other inputs tied, as section 1 describes.",
        "",
        "## 3. Differences per arc",
        "",
        "Table 2 gives, for each table both tools define, the median and the worst difference of CharLib from the "
        "project over the subset. A positive difference means CharLib's value is larger.",
        "",
        "Table 2. Differences per table",
        "",
        "| cell | table | entries | median abs. difference (%) | worst (%) | worst (ps) | at slew (ns), load (pF) |",
        "|---|---|---:|---:|---:|---:|---|",
    ]
    for (cell, table), group in per_table(found).items():
        top = worst(group)
        lines.append(f"| {_cell(cell)} | {table} | {len(group)} | {median_pct(group):.1f} | "
                     f"{top.difference_pct:+.1f} | {top.difference_ps:+.1f} | {top.slew:g}, {top.load:g} |")
    lines += [
        "",
        "Below the largest slew, every CLK to Q delay agrees to within 1% (Table 3). CharLib sets "
        "its step to a quarter of its smallest input ramp or a thousandth of the run, whichever is smaller, "
        "and at the largest slew that step is longer than the edge it measures. In its run of dfrtp_2 at 1.5 ns "
        "and 12.7 fF the settle time came out at 1.26 us, so the run lasts 3.8 us and the step is 0.625 ns. "
        "Its own deck of that point (tests/fixtures/charlib/dfrtp_2_delay_rise_slew_1.5.sp), rerun at that "
        "step, gives the 400.4 ps transition and the 531.0 ps CLK to Q it wrote (tests/test_charlib_hand.py). "
        "One ngspice run of the same deck with the largest step set to 10 ps (`.tran 0.625ns 3800.446ns 0 10ps`, "
        "111 CPU s) gave 91.4 ps and 606.8 ps, against the project's 91.1 ps and 606.4 ps. The other large "
        "transition differences, at the middle and largest slews, were not rerun.",
    ]
    if failed:
        lines += ["", "These CharLib runs wrote no library and give no entry:", ""]
        lines += [f"- {_cell(r['cell'])} at slew {r['slew']:g} ns, load {r['load']:g} pF: `{r['last_line']}`"
                  for r in failed]
    lines += [
        "",
        "## 4. Entries",
        "",
        "Table 3 lists every compared entry.",
        "",
        "Table 3. Entries",
        "",
        "| cell | table | slew (ns) | load (pF) | project (ps) | CharLib (ps) | difference (ps) | difference (%) |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for entry in found:
        lines.append(f"| {_cell(entry.cell)} | {entry.table} | {entry.slew:g} | {entry.load:g} | {_ps(entry.project)} "
                     f"| {_ps(entry.charlib)} | {entry.difference_ps:+.1f} | {entry.difference_pct:+.1f} |")
    lines += [
        "",
        "## 5. Pin capacitance",
        "",
        "CharLib takes a pin's capacitance from the slope of its admittance in an AC sweep at 0 V on the pin, "
        "where the project takes the charge of a full edge over the swing (mean of rise and fall). Table 4 sets "
        "them side by side. CharLib's value is the mean over its runs of the cell, which agree to the digits shown.",
        "",
        "Table 4. Pin capacitance",
        "",
        "| cell | pin | project (fF) | CharLib (fF) | difference (%) |",
        "|---|---|---:|---:|---:|",
    ]
    for (cell, pin), values in sorted(capacitances.items()):
        ours = project[cell][1].get(pin)
        theirs = sum(values) / len(values)
        if ours is None:
            continue
        lines.append(f"| {_cell(cell)} | {pin} | {ours * 1e3:.3f} | {theirs * 1e3:.3f} | "
                     f"{(theirs - ours) / ours * 100:+.1f} |")
    lines += [
        "",
        "## 6. Not compared",
        "",
        "Table 5 lists the cells CharLib does not cover.",
        "",
        "Table 5. Cells not compared",
        "",
        "| cell | reason |",
        "|---|---|",
    ]
    lines += [f"| {_cell(cell)} | {reason} |" for cell, reason in plan.NOT_COMPARED.items()]
    lines += [
        "",
        "Table 6 lists the arcs of the three compared cells that have no CharLib counterpart.",
        "",
        "Table 6. Arcs not compared",
        "",
        "| arc | cells | reason |",
        "|---|---|---|",
    ]
    lines += [f"| {arc} | {cells} | {reason} |" for arc, cells, reason in ARCS_NOT_COMPARED]
    positions = _growth(results)
    deviation = fresh_deviation(results, project)
    lines += [
        "",
        "## 7. Throughput",
        "",
        f"The project simulated {rate['project_points']} points in {rate['project_sessions']} ngspice sessions, one "
        f"per cell, and CharLib's {rate['charlib_processes']} processes of one point each wrote "
        f"{rate['charlib_points']} of them. A point is one slew and load with both output edges. The project's "
        "sessions ran first and alone, and its figure adds the driver's own CPU time to the sessions'. A CharLib "
        "process runs one AC sweep per input pin for the pin capacitance and then, for each edge, a settling "
        "transient and a delay transient. The adapter logged the kind and the CPU time of each simulation. The "
        "project's figure holds no capacitance measurement, so CharLib's AC sweeps are counted apart "
        f"({rate['ac_sweeps']} sweeps, {rate['ac_cpu']:.0f} CPU s), and its transients cover the same points and "
        "edges as the project's sessions. Because each simulation of a CharLib process costs more than the one "
        "before it (Table 9), CharLib is also costed with every simulation at the CPU time of its own process's "
        f"first simulation. {_first_kind(positions)} Table 7 gives the throughput, and the ratio is the project's "
        "points per CPU second over the row's.",
        "",
        "Table 7. Throughput",
        "",
        "| tool | work counted | points | simulations | CPU s | points per CPU s | ratio |",
        "|---|---|---:|---:|---:|---:|---:|",
        f"| uvula-ladder | ngspice sessions and driver, measured | {rate['project_points']} | "
        f"{rate['project_sessions']} sessions | {rate['project_cpu']:.1f} | {rate['project_rate']:.3f} | 1 |",
    ]
    lines += [f"| CharLib {results['versions']['charlib']} | {row['work']} | {rate['charlib_points']} | "
              f"{row['simulations']} | {row['cpu']:.0f} | {row['rate']:.4f} | {_ratio(row['ratio'])} |"
              for row in rate["charlib"]]
    lines += [
        "",
        f"Of CharLib's {rate['charlib'][0]['cpu']:.0f} CPU s, {rate['outside']:.0f} were spent outside the logged "
        "simulations.",
        "",
        "Table 3 takes the project's values from the committed library. Table 8 gives, for each table, the largest "
        "difference between the values of the project's sessions in this run and the committed library's entries "
        "at the same points.",
        "",
        "Table 8. The project's values of this run against the committed library",
        "",
        "| cell | table | points | largest difference (ps) |",
        "|---|---|---:|---:|",
    ]
    lines += [f"| {_cell(cell)} | {name} | {points} | {largest:.2f} |" for cell, name, points, largest in deviation]
    lines += [
        "",
        "Table 9 gives the median CPU time of the k-th simulation of a process over the CharLib processes of this "
        "comparison, with the kinds of simulation at that position, as the adapter logged them.",
        "",
        "Table 9. CPU time of CharLib's k-th simulation in one process",
        "",
        "| k | runs | AC sweeps | transients | median CPU s |",
        "|---:|---:|---:|---:|---:|",
    ]
    lines += [f"| {k} | {count} | {ac} | {transients} | {value:.1f} |" for k, count, ac, transients, value in positions]
    lines.append("")
    return "\n".join(lines)


def write_report(results_path, target):
    results = _load(results_path)
    write_atomic(Path(target), report_text(results))
    return target
