# ---------------------------------------------------------------------------
# test_report_charlib.py: the CharLib report from a small run record
# ---------------------------------------------------------------------------

import copy
import json

import pytest

from uvula.charlib import plan
from uvula.charlib.compare import CompareError, read_project
from uvula.charlib.run import CharlibError, logged_simulations
from uvula.report.charlib import fresh_deviation, report_text, simulations, throughput, write_report

from test_charlib import CELL, LIBRARY, charlib_text

I, J = 3, 2


def _sims(*pairs):
    return [{"kind": kind, "cpu_seconds": seconds} for kind, seconds in pairs]


def _record(tmp_path, cut=False):
    project, _ = read_project(LIBRARY, CELL)
    slew, load = project["cell_rise"].index_1[I], project["cell_rise"].index_2[J]
    path = tmp_path / "charlib.lib"
    text = charlib_text(ramp=slew / 0.6, load=load)
    path.write_text(text[:len(text) // 2] if cut else text)
    point = {"slew": slew, "load": load, **{t: float(project[t].values[I, J]) for t in plan.TABLES}}
    return {
        "run": {"command": "python -m uvula charlib", "commit": "abc", "workers": 1, "cores": 8, "finished": "now"},
        "corner": "tt_025C_1v80", "library": str(LIBRARY), "versions": {"charlib": "1.0.0", "PySpice": "1.5"},
        "charlib": [{"cell": CELL, "slew": slew, "load": load, "ramp": slew / 0.6, "liberty": str(path),
                     "cpu_seconds": 400.0, "status": 0, "last_line": "",
                     "simulations": _sims(("ac", 7.0), ("ac", 22.0), ("transient", 43.0), ("transient", 60.0))},
                    {"cell": CELL, "slew": slew, "load": load, "ramp": slew / 0.6, "liberty": None,
                     "cpu_seconds": 100.0, "status": 1, "last_line": "IndexError: t_stabilizing",
                     "simulations": _sims(("ac", 5.0))}],
        "project": {"driver_cpu_seconds": 1.0,
                    "cells": [{"cell": CELL, "when": None, "cpu_seconds": 9.0, "points": [point], "flags": []}]},
        "probes": [{"what": "CharLib as installed", "status": 1, "result": "IndexError: t_stabilizing"}],
    }


# ---------------------------------------------------------------------------
# throughput
# ---------------------------------------------------------------------------

def test_throughput_counts_charlib_four_ways(tmp_path):
    rate = throughput(_record(tmp_path))
    assert rate["project_points"] == 1 and rate["project_cpu"] == 10.0
    assert rate["charlib_points"] == 1 and rate["charlib_processes"] == 2
    assert rate["ac_sweeps"] == 3 and rate["ac_cpu"] == pytest.approx(34.0)
    assert rate["outside"] == pytest.approx(500.0 - 34.0 - 103.0)
    rows = {row["work"]: row for row in rate["charlib"]}
    whole = rows["whole processes, measured"]
    assert (whole["simulations"], whole["cpu"], whole["ratio"]) == (5, 500.0, pytest.approx(50.0))
    same = rows["transients only, measured"]
    assert (same["simulations"], same["cpu"], same["ratio"]) == (2, 103.0, pytest.approx(10.3))
    # each process is priced at its own first simulation: 7 s for the first, 5 s for the second
    first = rows["transients only, each at its process's first simulation"]
    assert (first["simulations"], first["cpu"], first["ratio"]) == (2, pytest.approx(14.0), pytest.approx(1.4))
    every = rows["every simulation at its process's first simulation"]
    assert (every["simulations"], every["cpu"], every["ratio"]) == (5, pytest.approx(33.0), pytest.approx(3.3))


def test_first_simulation_is_taken_per_process_in_both_orders(tmp_path):
    record = _record(tmp_path)
    record["charlib"][1]["simulations"] = _sims(("ac", 70.0), ("transient", 1.0))
    rows = {row["work"]: row for row in throughput(record)["charlib"]}
    assert rows["transients only, each at its process's first simulation"]["cpu"] == pytest.approx(7.0 * 2 + 70.0)
    record["charlib"].reverse()
    rows = {row["work"]: row for row in throughput(record)["charlib"]}
    assert rows["transients only, each at its process's first simulation"]["cpu"] == pytest.approx(7.0 * 2 + 70.0)


def test_simulations_may_fill_their_process_to_the_logging_step(tmp_path):
    run = _record(tmp_path)["charlib"][0]
    run["cpu_seconds"] = 132.0 - 4 * 0.01 + 1e-6
    assert len(simulations(run)) == 4


def test_simulations_past_their_process_cpu_time_are_refused(tmp_path):
    run = _record(tmp_path)["charlib"][0]
    run["cpu_seconds"] = 132.0 - 4 * 0.01 - 1e-3
    with pytest.raises(CompareError, match="more CPU time than its process"):
        simulations(run)


@pytest.mark.parametrize("item", [{"kind": "op", "cpu_seconds": 1.0}, {"kind": "ac", "cpu_seconds": -1.0},
                                  {"kind": "ac", "cpu_seconds": float("nan")}, {"kind": "ac"},
                                  {"cpu_seconds": 1.0}])
def test_garbled_simulation_is_refused(tmp_path, item):
    record = _record(tmp_path)
    record["charlib"][0]["simulations"].append(item)
    with pytest.raises(CompareError):
        throughput(record)


def test_library_without_a_transient_is_refused(tmp_path):
    record = _record(tmp_path)
    record["charlib"][0]["simulations"] = _sims(("ac", 7.0))
    with pytest.raises(CompareError, match="no transient"):
        throughput(record)


def test_no_cpu_time_is_refused(tmp_path):
    record = _record(tmp_path)
    for run in record["charlib"]:
        run["cpu_seconds"] = 0.0
        run["simulations"] = []
    with pytest.raises(CompareError):
        throughput(record)


# ---------------------------------------------------------------------------
# the project's values of the run against the committed library
# ---------------------------------------------------------------------------

def test_fresh_values_equal_to_the_library_differ_by_nothing(tmp_path):
    record = _record(tmp_path)
    project = {CELL: read_project(LIBRARY, CELL)}
    rows = fresh_deviation(record, project)
    assert [(name, points, largest) for _, name, points, largest in rows] == [(t, 1, 0.0) for t in plan.TABLES]


@pytest.mark.parametrize("step", [+0.0012, -0.0012])
def test_fresh_values_off_the_library_show_in_both_senses(tmp_path, step):
    record = _record(tmp_path)
    record["project"]["cells"][0]["points"][0]["fall_transition"] += step
    rows = {name: largest for _, name, _, largest in fresh_deviation(record, {CELL: read_project(LIBRARY, CELL)})}
    assert rows["fall_transition"] == pytest.approx(1.2)
    assert rows["cell_rise"] == 0.0


def test_fresh_point_off_the_grid_is_refused(tmp_path):
    record = _record(tmp_path)
    record["project"]["cells"][0]["points"][0]["slew"] *= 1.001
    with pytest.raises(CompareError, match="not an index of the committed table"):
        fresh_deviation(record, {CELL: read_project(LIBRARY, CELL)})


def test_fresh_value_missing_is_refused(tmp_path):
    record = _record(tmp_path)
    del record["project"]["cells"][0]["points"][0]["cell_fall"]
    with pytest.raises(CompareError, match="cell_fall"):
        fresh_deviation(record, {CELL: read_project(LIBRARY, CELL)})


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def test_report_lists_entries_failures_and_cells_not_compared(tmp_path):
    text = report_text(_record(tmp_path))
    assert "| dfrtp_2 | cell_rise | 1 |" in text
    assert "IndexError: t_stabilizing" in text
    for cell in plan.NOT_COMPARED:
        assert f"| {cell.removeprefix('sky130_fd_sc_hd__')} |" in text
    assert "| 1 | 2 | 2 | 0 | 6.0 |" in text and "| 3 | 1 | 0 | 1 | 43.0 |" in text
    assert "| CharLib 1.0.0 | transients only, measured | 1 | 2 | 103 | 0.0097 | 10.3 |" in text
    assert "| uvula-ladder | ngspice sessions and driver, measured | 1 | 1 sessions | 10.0 | 0.100 | 1 |" in text
    assert "| dfrtp_2 | fall_transition | 1 | 0.00 |" in text
    assert "AC sweeps are counted apart (3 sweeps, 34 CPU s)" in text
    assert "The first simulation of every process is an AC sweep" in text


def test_report_says_nothing_that_no_table_backs(tmp_path):
    text = report_text(_record(tmp_path))
    assert "reloading the device models" not in text
    assert "at most" not in text


def test_report_names_a_mixed_first_simulation(tmp_path):
    record = _record(tmp_path)
    record["charlib"][1]["simulations"] = _sims(("transient", 5.0))
    assert "The first simulation is an AC sweep in 1 processes and a transient in 1." in report_text(record)


def test_report_stops_on_a_cut_charlib_library(tmp_path):
    with pytest.raises(CompareError):
        report_text(_record(tmp_path, cut=True))


def test_report_needs_a_run(tmp_path):
    with pytest.raises(CompareError, match="no CharLib run"):
        write_report(tmp_path / "results.json", tmp_path / "r.md")


def test_report_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(_record(tmp_path))[:-20])
    with pytest.raises(CompareError, match="does not read as JSON"):
        write_report(path, tmp_path / "r.md")
    assert not (tmp_path / "r.md").exists()


def test_report_is_written_whole(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(_record(tmp_path)))
    target = write_report(path, tmp_path / "r.md")
    assert (tmp_path / "r.md").read_text().startswith("# CharLib comparison at tt_025C_1v80")
    assert target == tmp_path / "r.md"


# ---------------------------------------------------------------------------
# a record of the earlier form: kinds read again from each run's adapter log
# ---------------------------------------------------------------------------

LOG = ("Running input_capacitance for pin D\n"
       "adapter: simulation 1 (ac) took 7.00 CPU s\n"
       "adapter: simulation 2 (ac) took 22.00 CPU s\n"
       "Running sequential delay adapter: simulation 3 (transient) took 43.00 CPU s\n"
       "adapter: simulation 4 (transient) took 60.00 CPU s\n")


def _earlier(tmp_path, log=LOG):
    record = _record(tmp_path)
    for run, seconds in zip(record["charlib"], ([7.0, 22.0, 43.0, 60.0], [5.0])):
        del run["simulations"]
        run["simulation_cpu_seconds"] = seconds
    name = plan.Job(plan.COMPARED[0], record["charlib"][0]["slew"], record["charlib"][0]["load"], 0.0).name
    folder = tmp_path / "run" / name
    folder.mkdir(parents=True)
    (folder / "charlib.log").write_text(log)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(record))
    return path, record


def test_earlier_record_reads_kinds_from_the_logs(tmp_path):
    path, record = _earlier(tmp_path)
    record["charlib"] = record["charlib"][:1]
    path.write_text(json.dumps(record))
    write_report(path, tmp_path / "r.md")
    assert "| 3 | 1 | 0 | 1 | 43.0 |" in (tmp_path / "r.md").read_text()


def test_earlier_record_whose_log_disagrees_is_refused(tmp_path):
    path, _ = _earlier(tmp_path)
    # both runs share one folder name here, and the second records 5 s where the log holds four simulations
    with pytest.raises(CompareError, match="differ from those"):
        write_report(path, tmp_path / "r.md")
    assert not (tmp_path / "r.md").exists()


def test_earlier_record_without_its_log_is_refused(tmp_path):
    path, record = _earlier(tmp_path)
    for log in tmp_path.glob("run/*/charlib.log"):
        log.unlink()
    with pytest.raises(CompareError, match="charlib.log is missing"):
        write_report(path, tmp_path / "r.md")


def test_earlier_record_with_a_garbled_log_is_refused(tmp_path):
    path, _ = _earlier(tmp_path, LOG.replace("took 22.00 CPU s", "took 22.00"))
    with pytest.raises(CompareError, match="unreadable adapter line"):
        write_report(path, tmp_path / "r.md")


# ---------------------------------------------------------------------------
# the adapter's log
# ---------------------------------------------------------------------------

def test_log_lines_give_kind_and_time_in_order():
    found = logged_simulations(LOG.splitlines(), "log")
    assert found == _sims(("ac", 7.0), ("ac", 22.0), ("transient", 43.0), ("transient", 60.0))


def test_log_with_a_simulation_missing_is_refused():
    lines = [line for line in LOG.splitlines() if "simulation 2 " not in line]
    with pytest.raises(CharlibError, match="simulation 3 logged after 1"):
        logged_simulations(lines, "log")


def test_log_with_a_cut_line_is_refused():
    with pytest.raises(CharlibError, match="unreadable"):
        logged_simulations(["adapter: simulation 1 (ac) took 7.0"], "log")


def test_record_is_not_changed_by_the_report(tmp_path):
    record = _record(tmp_path)
    before = copy.deepcopy(record)
    report_text(record)
    assert record == before


def test_ratio_keeps_a_decimal_below_one_hundred():
    from uvula.report.charlib import _ratio
    assert (_ratio(99.94), _ratio(100.4), _ratio(1.44)) == ("99.9", "100", "1.4")


def test_no_written_library_is_refused(tmp_path):
    record = _record(tmp_path)
    record["charlib"][0]["liberty"] = None
    with pytest.raises(CompareError, match="no CharLib run wrote a library"):
        throughput(record)


def test_earlier_record_of_a_cell_not_compared_is_refused(tmp_path):
    path, record = _earlier(tmp_path)
    record["charlib"][0]["cell"] = "sky130_fd_sc_hd__dlxtn_1"
    path.write_text(json.dumps(record))
    with pytest.raises(CompareError, match="does not hold"):
        write_report(path, tmp_path / "r.md")
