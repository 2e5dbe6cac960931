# ---------------------------------------------------------------------------
# test_report.py: report modules and their command line
# ---------------------------------------------------------------------------

import json

import pytest

from uvula.report import constraints, kit, power, states
from uvula.report.command import run_report
from uvula.report.constraints import (ReportError as ConstraintsError, bench_rows, constraints_report,
                                      constraints_report_over)
from uvula.report.kit import ReportError, kit_report, relative_errors
from uvula.report.states import ReportError as StatesError, states_report

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def _signoff_folder(tmp_path, rows, figure, arcs=(), kinds=("plain",), reference=None):
    folder = tmp_path / "uvula"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt_025C_1v80.csv").write_text(HEADER + "".join(rows))
    report = {"figures": {f"kit_median_error_tt_025C_1v80_{kind}_pct": figure for kind in kinds},
              "checks": {"arcs": {"items": list(arcs)}}}
    if reference is not None:
        report["checks"]["reference"] = reference
    (folder / "report.json").write_text(json.dumps(report))
    return folder


ROWS = ["c,A-Y,combinational,cell_rise,0 0,90,100\n",      # 10%
        "c,A-Y,combinational,cell_rise,0 1,130,100\n",     # 30%
        "c,A-Y,combinational,cell_fall,0 0,100,80\n"]      # 25%


def test_errors_by_table():
    rows = [dict(zip(HEADER.strip().split(","), row.strip().split(","))) for row in ROWS]
    errors = relative_errors(rows, "x.csv")
    assert errors[("c", "A-Y", "combinational", "cell_rise")] == pytest.approx([10.0, 30.0])
    assert errors[("c", "A-Y", "combinational", "cell_fall")] == pytest.approx([25.0])


def test_report_matches_signoff_median(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0)
    text = kit_report(folder, "tt_025C_1v80", "signoff run x", "abc123")
    assert "| c | A-Y | combinational | cell_rise | 2 | 20.0 | 30.0 |" in text
    assert "25.0%" in text and "abc123" in text and "signoff run x" in text


def test_extracted_netlists_take_their_own_bound(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0, kinds=("extracted",))
    text = kit_report(folder, "tt_025C_1v80", "c", "x")
    assert "bound of 10% for extracted netlists" in text and "signoff extract" in text


@pytest.mark.parametrize("kinds", [(), ("plain", "extracted")])
def test_kit_median_figure_must_be_single(tmp_path, kinds):
    folder = _signoff_folder(tmp_path, ROWS, 25.0, kinds=kinds)
    with pytest.raises(ReportError, match="no single kit median figure"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


def test_pooled_median_differing_from_signoff_fails(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.02)
    with pytest.raises(ReportError, match="differs from signoff"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


@pytest.mark.parametrize("states", [[100.0, 104.0], [104.0, 100.0]])
def test_error_taken_against_slowest_state(tmp_path, states):
    item = {"name": "c/tt_025C_1v80/delay/A-Y/rise", "table_ps": 103.0, "ngspice_ps": states}
    folder = _signoff_folder(tmp_path, ROWS, 25.0, [item])
    text = kit_report(folder, "tt_025C_1v80", "c", "x")
    assert "| c/tt_025C_1v80/delay/A-Y/rise | 103.00 | 100.00 to 104.00 | -1.00 | -0.96 |" in text


HOT_ITEMS = [{"name": "c/tt_025C_1v80/delay/A-Y/rise", "table_ps": 103.0, "ngspice_ps": [104.0]},
             {"name": "c/tt_125C_1v80/delay/A-Y/rise", "table_ps": 121.0, "ngspice_ps": [120.0]},
             {"name": "c/tt_125C_1v80/leakage/mean", "status": "pass"}]
REFERENCE = {"items": [{"name": "tt_025C_1v80/plain"}], "notes": ["corner tt_025C_1v80: constraints are not judged"]}


def test_corner_without_kit_table_is_listed(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0, HOT_ITEMS, reference=REFERENCE)
    text = kit_report(folder, "tt_025C_1v80", "c", "x")
    assert text.endswith("| tt_125C_1v80 | not comparable to a kit table | the kit ships no Liberty at this corner, "
                         "so it is held to signoff's direct ngspice checks (arcs) | 2 |\n")
    assert "## 3. Corners with no kit table" in text and "| tt_025C_1v80 | not comparable" not in text
    assert "| c/tt_125C_1v80/delay/A-Y/rise | 121.00 | 120.00 | +1.00 | +0.83 |" in text


def test_corner_named_by_reference_note_needs_arcs_items(tmp_path):
    reference = {"items": REFERENCE["items"], "notes": REFERENCE["notes"] + ["corner tt_125C_1v80: no kit table"]}
    folder = _signoff_folder(tmp_path, ROWS, 25.0, HOT_ITEMS[:1], reference=reference)
    with pytest.raises(ReportError, match="tt_125C_1v80 has neither a kit figure nor an arcs item"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


def test_single_corner_report_lists_no_other_corner(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0, HOT_ITEMS[:1], reference=REFERENCE)
    text = kit_report(folder, "tt_025C_1v80", "c", "x")
    assert text.endswith("## 3. Corners with no kit table\n\nEvery corner in signoff's report has a kit table.\n")


def test_corner_with_kit_figure_is_not_listed(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0, HOT_ITEMS, reference=REFERENCE)
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["kit_median_error_tt_125C_1v80_plain_pct"] = 30.0
    (folder / "report.json").write_text(json.dumps(report))
    assert "Every corner in signoff's report has a kit table." in kit_report(folder, "tt_025C_1v80", "c", "x")


@pytest.mark.parametrize("name, message", [
    ("c/nokit/delay/A-Y/rise", "corners the project does not know: nokit"),
    ("c-tt_125C_1v80", "names no corner"),
])
def test_unknown_corner_in_arcs_item_fails(tmp_path, name, message):
    folder = _signoff_folder(tmp_path, ROWS, 25.0, [{"name": name, "table_ps": 1.0, "ngspice_ps": [1.0]}])
    with pytest.raises(ReportError, match=message):
        kit_report(folder, "tt_025C_1v80", "c", "x")


def test_missing_reference_table_fails(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0)
    (folder / "models" / "reference.tt_025C_1v80.csv").unlink()
    with pytest.raises(ReportError, match="missing"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


def test_garbled_line_fails(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS + ["c,A-Y,combinational,cell_rise,0 2,abc,100\n"], 25.0)
    with pytest.raises(ReportError, match="line 5"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


def test_empty_table_fails(tmp_path):
    folder = _signoff_folder(tmp_path, [], 25.0)
    with pytest.raises(ReportError, match="no entries"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


# ---------------------------------------------------------------------------
# side-state and grid report
# ---------------------------------------------------------------------------

def _summary(tmp_path, worsts, passed=(True, True)):
    groups = [{"state": state, "when": when, "sdf_cond": cond, "passed": ok, "worst": worst}
              for (state, when, cond), worst, ok in zip((("S=0", "!S", "S == 1'b0"), ("S=1", "S", "S == 1'b1")),
                                                        worsts, passed)]
    arc = {"cell": "c", "arc": "A_Y_combinational", "kit_points": [7, 7], "points": [8, 7],
           "added_slews": [0.4665], "added_loads": [], "simulated": 140, "runs": 280, "passed": all(passed),
           "groups": groups}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "cpu_seconds": 12.0, "sessions": 3, "arcs": [arc]}))
    return path


def _worst(ratios):
    return {t: {"ratio": r, "error_ps": r * 2, "slew": 0.1, "load": 0.01} for t, r in ratios.items()}


@pytest.mark.parametrize("order", [("cell_rise", "rise_transition"), ("rise_transition", "cell_rise")])
def test_states_report_picks_worst_table(tmp_path, order):
    ratios = {"cell_rise": 0.4, "rise_transition": 0.7}
    worst = _worst({t: ratios[t] for t in order})
    text = states_report(_summary(tmp_path, [worst, _worst({"cell_rise": 0.1})]), "make library", "abc")
    assert "| c | A_Y_combinational | S=0 | !S | S == 1'b0 | rise_transition | 1.40 | 0.70 | yes |" in text
    assert "| c | A_Y_combinational | S=1 | S | S == 1'b1 | cell_rise | 0.20 | 0.10 | yes |" in text
    assert "| c | A_Y_combinational | 2 | 7 x 7 | 8 x 7 | 0.4665 | none | 140 | 280 | !S | rise_transition | 0.70 | " \
           "yes |" in text


@pytest.mark.parametrize("ratios", [(0.3, 1.2), (1.2, 0.3)])
def test_states_report_names_worst_group(tmp_path, ratios):
    worsts = [_worst({"cell_fall": r}) for r in ratios]
    text = states_report(_summary(tmp_path, worsts, passed=tuple(r <= 1 for r in ratios)), "c", "x")
    when = "!S" if ratios[0] > ratios[1] else "S"
    assert f"| 140 | 280 | {when} | cell_fall | 1.20 | no |" in text


def test_states_report_single_state_arc(tmp_path):
    path = _summary(tmp_path, [_worst({"cell_rise": 0.2})])
    summary = json.loads(path.read_text())
    summary["arcs"][0]["groups"][0].update({"when": None, "sdf_cond": None})
    path.write_text(json.dumps(summary))
    text = states_report(path, "c", "x")
    assert "| c | A_Y_combinational | S=0 | none | none | cell_rise | 0.40 | 0.20 | yes |" in text
    assert "| 1 | 7 x 7 |" in text and "| the only one | cell_rise |" in text


@pytest.mark.parametrize("change", ["groups", "worst", "when", "ratio"])
def test_states_report_incomplete_summary_fails(tmp_path, change):
    path = _summary(tmp_path, [_worst({"cell_rise": 0.2}), _worst({"cell_rise": 0.3})])
    summary = json.loads(path.read_text())
    arc = summary["arcs"][0]
    if change == "groups":
        arc["groups"] = []
    elif change == "worst":
        arc["groups"][1]["worst"] = {}
    elif change == "when":
        del arc["groups"][0]["when"]
    else:
        arc["groups"][1]["worst"]["cell_rise"]["ratio"] = "high"
    path.write_text(json.dumps(summary))
    with pytest.raises(StatesError):
        states_report(path, "c", "x")


def test_states_report_missing_summary_fails(tmp_path):
    with pytest.raises(StatesError, match="missing"):
        states_report(tmp_path / "summary.json", "c", "x")


def test_states_report_garbled_summary_fails(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text('{"corner": "tt"')
    with pytest.raises(StatesError, match="does not read"):
        states_report(path, "c", "x")


def test_states_report_without_arcs_fails(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"corner": "tt", "cpu_seconds": 1, "sessions": 1, "arcs": []}))
    with pytest.raises(StatesError, match="no arc"):
        states_report(path, "c", "x")


# ---------------------------------------------------------------------------
# constraint report
# ---------------------------------------------------------------------------


BENCH_LINES = """* sky130_fd_sc_hd__c D_setup_rising rise_constraint at related 0.19 ns, constrained 0.19 ns: table 40.10 ps, ngspice 39.90 ps, ratio 0.100
* sky130_fd_sc_hd__c CLK_min_pulse_width rise_constraint at related 0.19 ns: table 90.00 ps, ngspice 91.50 ps, ratio 0.750
worst_ratio = 0.75
"""


def _constraint_summary(tmp_path, tables):
    entries = [{"cell": "sky130_fd_sc_hd__c", "constraint": name, "table": table, "kit_points": [3, n2],
                "points": [4, n2], "added_related": [0.255], "added_constrained": [], "passed": True,
                "worst": {table: {"ratio": 0.3, "error_ps": 0.6}},
                "transients": {"edge": [5, 9, 6], "none": []} if n2 else {"edge": [], "none": [8, 7, 12, 7]}}
               for name, table, n2 in tables]
    jobs = [{"label": "tt_025C_1v80__c__D_setup_rising__rise_constraint__0", "cpu_seconds": 30.0},
            {"label": "tt_025C_1v80__c__D_setup_rising__rise_constraint__1", "cpu_seconds": 12.5},
            {"label": "tt_025C_1v80__c__D_setup_rising__fall_constraint__0", "cpu_seconds": 99.0}]
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "constraints": entries, "jobs": jobs}))
    return path


def _two_tables(tmp_path, bench=BENCH_LINES, name="bench.log"):
    """A summary of a setup table and a pulse-width table, and a bench log."""
    log = tmp_path / name
    log.write_text(bench)
    return _constraint_summary(tmp_path, [("D_setup_rising", "rise_constraint", 3),
                                          ("CLK_min_pulse_width", "rise_constraint", 0)]), log


def test_constraint_report_rows(tmp_path):
    path, log = _two_tables(tmp_path)
    text = constraints_report(path, log, "make library", "abc")
    assert ("| sky130_fd_sc_hd__c | D_setup_rising | rise_constraint | 3x3 | 4x3 | 0.255 | none | 0.30 | yes | 6 | "
            "42 | ") in text
    assert ("| sky130_fd_sc_hd__c | CLK_min_pulse_width | rise_constraint | 3 | 4 | 0.255 | none | 0.30 | no | 7.5 | "
            "0 | related 0.19 ns | 90.00 | 91.50 | 0.750 |") in text
    assert "The bench's worst ratio is 0.750 (1.50 ps)" in text
    # the medians of each kind, with the least and most picked over unequal counts
    assert "| with an intended output edge | 3 | 6 | 5 | 9 |" in text
    assert "| with no intended output edge | 4 | 7.5 | 7 | 12 |" in text


def test_constraint_report_needs_transient_counts(tmp_path):
    path, log = _two_tables(tmp_path)
    summary = json.loads(path.read_text())
    summary["constraints"][1]["transients"] = {"edge": [], "none": []}
    path.write_text(json.dumps(summary))
    with pytest.raises(ConstraintsError, match="has no transient counts"):
        constraints_report(path, log, "make library", "abc")


def test_constraint_report_refuses_a_bench_table_the_build_lacks(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text(BENCH_LINES)
    path = _constraint_summary(tmp_path, [("D_setup_rising", "rise_constraint", 3)])
    with pytest.raises(ConstraintsError, match="did not write"):
        constraints_report(path, log, "make library", "abc")


def test_bench_log_without_lines_fails(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("worst_ratio = 0.1\n")
    with pytest.raises(ConstraintsError, match="no bench line"):
        bench_rows(log)


def test_constraint_report_lists_tables_left_out(tmp_path):
    path, log = _two_tables(tmp_path)
    misses = tmp_path / "misses.txt"
    misses.write_text("miss:c:D_hold_rising:rise_constraint  sky130_fd_sc_hd__c D_hold_rising misses its bound by 1.64 "
                      "times (3.61 ps) after refinement; left out of the library\n")
    text = constraints_report(path, log, "make library", "abc", misses)
    assert "| miss:c:D_hold_rising:rise_constraint | sky130_fd_sc_hd__c D_hold_rising misses its bound by 1.64" in text


FIXED_LINE = ("fixed point sky130_fd_sc_hd__c D_setup_rising rise_constraint at related 0.25 ns, constrained 0.3 ns: "
              "table 41.00 ps, ngspice 40.00 ps, ratio {ratio}\n")


@pytest.mark.parametrize("ratio, worst", [("0.500", "0.750 (1.50 ps)"), ("0.800", "0.800 (1.00 ps)")],
                         ids=["off-grid row worse", "fixed point worse"])
def test_constraint_report_lists_fixed_points_apart(tmp_path, ratio, worst):
    path, log = _two_tables(tmp_path, BENCH_LINES + FIXED_LINE.format(ratio=ratio))
    text = constraints_report(path, log, "make library", "abc")
    # the fixed point neither replaces the table's off-grid row nor counts as a table of its own
    assert "| related 0.19 ns, constrained 0.19 ns | 40.10 | 39.90 | 0.100 |" in text
    assert (f"| sky130_fd_sc_hd__c | D_setup_rising | rise_constraint | related 0.25 ns, constrained 0.3 ns | 41.00 | "
            f"40.00 | {ratio} |") in text
    assert f"The bench's worst ratio is {worst}; 1 or less passes." in text


def _base_report(tmp_path):
    path, log = _two_tables(tmp_path, name="bench_old.log")
    base = tmp_path / "constraints_tt.md"
    base.write_text(constraints_report(path, log, "make library", "abc"))
    return base


def _tables(tmp_path, corner="tt_025C_1v80", name="D_setup_rising"):
    entry = {"cell": "sky130_fd_sc_hd__c", "constraint": name, "table": "rise_constraint", "kit_points": [3, 3],
             "points": [5, 4], "added_related": [0.255, 1.25], "added_constrained": [1.0], "passed": True,
             "worst": {"rise_constraint": {"ratio": 0.499, "error_ps": 6.5}},
             "transients": {"edge": [4, 5, 9], "none": []}}
    jobs = [{"label": f"{corner}__c__{name}__rise_constraint__3", "cpu_seconds": 80.4}]
    path = tmp_path / "tables.json"
    path.write_text(json.dumps({"corner": corner, "constraints": [entry], "jobs": jobs}))
    return path


NEW_BENCH = """* sky130_fd_sc_hd__c D_setup_rising rise_constraint at related 1.3 ns, constrained 0.19 ns: table 40.50 ps, ngspice 40.00 ps, ratio 0.250
* sky130_fd_sc_hd__c CLK_min_pulse_width rise_constraint at related 0.19 ns: table 90.00 ps, ngspice 91.00 ps, ratio 0.500
fixed point sky130_fd_sc_hd__c D_setup_rising rise_constraint at related 1.25 ns, constrained 1 ns: table 40.00 ps, ngspice 40.10 ps, ratio 0.050
"""


def test_constraint_report_over_an_earlier_one(tmp_path):
    base = _base_report(tmp_path)
    log = tmp_path / "bench.log"
    log.write_text(NEW_BENCH)
    text = constraints_report_over(base, _tables(tmp_path), log, "python -m uvula table", "def")
    assert ("from the rows of the report made from summary.json of the run `make library` at commit abc, with the "
            "rows of sky130_fd_sc_hd__c D_setup_rising rise_constraint from tables.json of the run "
            "`python -m uvula table` at commit def") in text
    # the table characterised again takes its new row, the other keeps its columns with the new bench's
    assert ("| sky130_fd_sc_hd__c | D_setup_rising | rise_constraint | 3x3 | 5x4 | 0.255, 1.25 | 1 | 0.50 | yes | 5 | "
            "80 | related 1.3 ns, constrained 0.19 ns | 40.50 | 40.00 | 0.250 |") in text
    assert ("| sky130_fd_sc_hd__c | CLK_min_pulse_width | rise_constraint | 3 | 4 | 0.255 | none | 0.30 | no | 7.5 | "
            "0 | related 0.19 ns | 90.00 | 91.00 | 0.500 |") in text
    assert "| related 0.19 ns, constrained 0.19 ns | 40.10 | 39.90 | 0.100 |" not in text
    assert "| worst checked ratio |" in text and "related 1.25 ns, constrained 1 ns | 40.00 | 40.10 | 0.050 |" in text
    assert "The bench's worst ratio is 0.500 (1.00 ps); 1 or less passes." in text
    # the earlier run's transient counts stay, named as that run's
    assert "over every point searched in the build of the earlier report's run" in text
    assert "| with an intended output edge | 3 | 6 | 5 | 9 |" in text
    assert text.count("## 1. Tables") == 1 and text.count("The bench's worst ratio") == 1


def test_constraint_report_over_a_report_written_over_fails(tmp_path):
    base = _base_report(tmp_path)
    log = tmp_path / "bench.log"
    log.write_text(NEW_BENCH)
    base.write_text(constraints_report_over(base, _tables(tmp_path), log, "python -m uvula table", "def"))
    with pytest.raises(ConstraintsError, match="was itself written over an earlier report"):
        constraints_report_over(base, _tables(tmp_path), log, "python -m uvula table", "ghi")


@pytest.mark.parametrize("case, reason", [
    ("no base", "constraints_tt.md missing"), ("no tables", "tables.json missing"),
    ("not a report", "not a constraints report of this generator"),
    ("garbled tables", "does not read as a record of python -m uvula table"),
    ("other corner", "is not the report of tt_125C_1v80"),
    ("unknown table", "has no row of sky130_fd_sc_hd__c D_hold_rising rise_constraint to replace"),
    ("bench table unknown", "the bench judged tables the report lacks")])
def test_constraint_report_over_refuses(tmp_path, case, reason):
    base = _base_report(tmp_path)
    tables = _tables(tmp_path, "tt_125C_1v80" if case == "other corner" else "tt_025C_1v80",
                     "D_hold_rising" if case == "unknown table" else "D_setup_rising")
    log = tmp_path / "bench.log"
    log.write_text(NEW_BENCH + ("* sky130_fd_sc_hd__c D_hold_rising fall_constraint at related 0.2 ns: table 1.00 ps, "
                                "ngspice 1.00 ps, ratio 0.000\n" if case == "bench table unknown" else ""))
    if case == "no base":
        base.unlink()
    if case == "no tables":
        tables.unlink()
    if case == "not a report":
        base.write_text("# Something else\n")
    if case == "garbled tables":
        tables.write_text("{")
    with pytest.raises(ConstraintsError, match=reason):
        constraints_report_over(base, tables, log, "python -m uvula table", "def")


def test_kit_report_leaves_constraint_rows_out(tmp_path):
    rows = ROWS + ["c,D-CLK,setup_rising,rise_constraint,0 0,40,-121.3\n"]
    folder = _signoff_folder(tmp_path, rows, 25.0)
    assert "rise_constraint" not in kit_report(folder, "tt_025C_1v80", "c", "x")


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

class _Refused(Exception):
    pass


def _build(*arguments):
    if "bad" in arguments:
        raise _Refused("input bad")
    return " ".join(arguments) + "\n"


@pytest.mark.parametrize("argv", [["a"], ["a", "b", "c"]])
def test_command_with_wrong_argument_count_prints_usage(tmp_path, capsys, argv):
    status = run_report(argv + [str(tmp_path / "out.md")], "python -m x A B OUT", (3,), "x report", _Refused, _build)
    assert status == 2
    assert capsys.readouterr().err == "usage: python -m x A B OUT\n"
    assert not (tmp_path / "out.md").exists()


def test_command_writes_report_without_its_output_argument(tmp_path):
    out = tmp_path / "out.md"
    assert run_report(["a", "b", str(out)], "python -m x A B OUT", (3,), "x report", _Refused, _build) == 0
    assert out.read_text() == "a b\n"


def test_command_takes_output_from_its_position(tmp_path):
    out = tmp_path / "out.md"
    usage = "python -m x A OUT [C]"
    assert run_report(["a", str(out), "c"], usage, (2, 3), "x report", _Refused, _build, out=1) == 0
    assert out.read_text() == "a c\n"
    assert run_report(["b", str(out)], usage, (2, 3), "x report", _Refused, _build, out=1) == 0
    assert out.read_text() == "b\n"


def test_command_error_exits_nonzero_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out.md"
    assert run_report(["bad", str(out)], "python -m x A OUT", (2,), "x report", _Refused, _build) == 1
    assert capsys.readouterr().err == "x report: error: input bad\n"
    assert not out.exists()


def test_command_lets_other_faults_through(tmp_path):
    def broken(*arguments):
        raise KeyError("figures")
    with pytest.raises(KeyError):
        run_report(["a", str(tmp_path / "out.md")], "python -m x A OUT", (2,), "x report", _Refused, broken)
    assert not (tmp_path / "out.md").exists()


MODULES = [
    (kit,         "python -m uvula.report.kit SIGNOFF_FOLDER CORNER COMMAND COMMIT OUT", 5),
    (power,       "python -m uvula.report.power SUMMARY_JSON SIGNOFF_FOLDER COMMAND COMMIT OUT", 5),
    (states,      "python -m uvula.report.states SUMMARY_JSON COMMAND COMMIT OUT", 4),
    (constraints, "python -m uvula.report.constraints SUMMARY_JSON BENCH_LOG COMMAND COMMIT OUT [MISSES]", 5),
]


@pytest.mark.parametrize("module, usage, count", MODULES, ids=[m[0].__name__ for m in MODULES])
def test_module_argument_counts_just_past_the_limits(capsys, module, usage, count):
    highest = count + 1 if module is constraints else count
    for wrong in (count - 1, highest + 1):
        assert module.main(["x"] * wrong) == 2
        assert capsys.readouterr().err == f"usage: {usage}\n"


# arguments before OUT, with every input file absent
ABSENT = [
    (kit,         ["folder", "tt_025C_1v80", "make library", "abc"]),
    (power,       ["summary.json", "folder", "make library", "abc"]),
    (states,      ["summary.json", "make library", "abc"]),
    (constraints, ["summary.json", "bench.log", "make library", "abc"]),
]


@pytest.mark.parametrize("module, arguments", ABSENT, ids=[m[0].__name__ for m in ABSENT])
def test_module_missing_input_exits_one_and_writes_nothing(tmp_path, capsys, module, arguments):
    out = tmp_path / "out.md"
    argv = [str(tmp_path / a) if "." in a or a == "folder" else a for a in arguments] + [str(out)]
    assert module.main(argv) == 1
    label = module.__name__.rsplit(".", 1)[1]
    error = capsys.readouterr().err
    assert error.startswith(f"{label} report: error: ") and "missing" in error
    assert not out.exists()


def test_kit_module_writes_its_report(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.0)
    out = tmp_path / "kit.md"
    assert kit.main([str(folder), "tt_025C_1v80", "signoff run x", "abc123", str(out)]) == 0
    assert out.read_text() == kit_report(folder, "tt_025C_1v80", "signoff run x", "abc123")


def test_constraints_module_passes_misses_after_its_output(tmp_path):
    path, log = _two_tables(tmp_path)
    misses = tmp_path / "misses.txt"
    misses.write_text("miss:c:D_hold_rising:rise_constraint  left out\n")
    out = tmp_path / "constraints.md"
    assert constraints.main([str(path), str(log), "make library", "abc", str(out), str(misses)]) == 0
    assert "| miss:c:D_hold_rising:rise_constraint | left out |" in out.read_text()


def test_constraint_report_over_argument_count_just_past_the_limits(capsys):
    for wrong in (5, 7):
        assert constraints.main(["--over"] + ["x"] * wrong) == 2
        assert capsys.readouterr().err == ("usage: python -m uvula.report.constraints --over REPORT TABLES_JSON "
                                           "BENCH_LOG COMMAND COMMIT OUT\n")
