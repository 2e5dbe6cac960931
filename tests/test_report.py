# ---------------------------------------------------------------------------
# test_report.py: kit comparison report from signoff's files
# ---------------------------------------------------------------------------

import json

import pytest

from uvula.report.constraints import ReportError as ConstraintsError, bench_rows, constraints_report
from uvula.report.kit import ReportError, kit_report, relative_errors
from uvula.report.states import ReportError as StatesError, states_report

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def _signoff_folder(tmp_path, rows, figure, arcs=()):
    folder = tmp_path / "uvula"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt_025C_1v80.csv").write_text(HEADER + "".join(rows))
    report = {"figures": {"kit_median_error_tt_025C_1v80_plain_pct": figure},
              "checks": {"arcs": {"items": list(arcs)}}}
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


def test_pooled_median_differing_from_signoff_fails(tmp_path):
    folder = _signoff_folder(tmp_path, ROWS, 25.02)
    with pytest.raises(ReportError, match="differs from signoff"):
        kit_report(folder, "tt_025C_1v80", "c", "x")


@pytest.mark.parametrize("states", [[100.0, 104.0], [104.0, 100.0]])
def test_error_taken_against_slowest_state(tmp_path, states):
    item = {"name": "c/tt/delay/A-Y/rise", "table_ps": 103.0, "ngspice_ps": states}
    folder = _signoff_folder(tmp_path, ROWS, 25.0, [item])
    text = kit_report(folder, "tt_025C_1v80", "c", "x")
    assert "| c/tt/delay/A-Y/rise | 103.00 | 100.00 to 104.00 | -1.00 | -0.96 |" in text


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

def _summary(tmp_path, worst):
    arc = {"cell": "c", "arc": "A_Y_combinational", "states": ["S=0", "S=1"], "chosen": {"rise": "S=1"},
           "state_scores_ns": {"rise": [0.100, 0.104]}, "kit_points": [7, 7], "points": [8, 7],
           "added_slews": [0.4665], "added_loads": [], "simulated": 135, "probes": [[0.01, 0.0005]] * 5,
           "runs": 150, "passed": True, "worst": worst}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "cpu_seconds": 12.0, "sessions": 3, "arcs": [arc]}))
    return path


@pytest.mark.parametrize("order", [("cell_rise", "rise_transition"), ("rise_transition", "cell_rise")])
def test_states_report_picks_worst_table(tmp_path, order):
    ratios = {"cell_rise": 0.4, "rise_transition": 0.7}
    worst = {t: {"ratio": ratios[t], "error_ps": ratios[t] * 2, "slew": 0.1, "load": 0.01} for t in order}
    text = states_report(_summary(tmp_path, worst), "make library", "abc")
    assert "| c | A_Y_combinational | rise | S=0; S=1 | 100.0, 104.0 | S=1 | 4.00 |" in text
    assert "| 7 x 7 | 8 x 7 | 0.4665 | none | 140 | 150 | rise_transition | 1.40 | 0.70 | yes |" in text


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
                "worst": {table: {"ratio": 0.3, "error_ps": 0.6}}} for name, table, n2 in tables]
    jobs = [{"label": "tt_025C_1v80__c__D_setup_rising__rise_constraint__0", "cpu_seconds": 30.0},
            {"label": "tt_025C_1v80__c__D_setup_rising__rise_constraint__1", "cpu_seconds": 12.5},
            {"label": "tt_025C_1v80__c__D_setup_rising__fall_constraint__0", "cpu_seconds": 99.0}]
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "constraints": entries, "jobs": jobs}))
    return path


def test_constraint_report_rows(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text(BENCH_LINES)
    path = _constraint_summary(tmp_path, [("D_setup_rising", "rise_constraint", 3),
                                          ("CLK_min_pulse_width", "rise_constraint", 0)])
    text = constraints_report(path, log, "make library", "abc")
    assert "| sky130_fd_sc_hd__c | D_setup_rising | rise_constraint | 3x3 | 4x3 | 0.255 | none | 0.30 | 42 | " in text
    assert ("| sky130_fd_sc_hd__c | CLK_min_pulse_width | rise_constraint | 3 | 4 | 0.255 | none | 0.30 | 0 | "
            "related 0.19 ns | 90.00 | 91.50 | 0.750 |") in text
    assert "The bench's worst ratio is 0.750 (1.50 ps)" in text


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
    log = tmp_path / "bench.log"
    log.write_text(BENCH_LINES)
    path = _constraint_summary(tmp_path, [("D_setup_rising", "rise_constraint", 3),
                                          ("CLK_min_pulse_width", "rise_constraint", 0)])
    misses = tmp_path / "misses.txt"
    misses.write_text("miss:c:D_hold_rising:rise_constraint  sky130_fd_sc_hd__c D_hold_rising misses its bound by 1.64 "
                      "times (3.61 ps) after refinement; left out of the library\n")
    text = constraints_report(path, log, "make library", "abc", misses)
    assert "| miss:c:D_hold_rising:rise_constraint | sky130_fd_sc_hd__c D_hold_rising misses its bound by 1.64" in text


def test_kit_report_leaves_constraint_rows_out(tmp_path):
    rows = ROWS + ["c,D-CLK,setup_rising,rise_constraint,0 0,40,-121.3\n"]
    folder = _signoff_folder(tmp_path, rows, 25.0)
    assert "rise_constraint" not in kit_report(folder, "tt_025C_1v80", "c", "x")
