# ---------------------------------------------------------------------------
# test_drive_path_report.py: the timed path report's inputs and picks
# ---------------------------------------------------------------------------

import json
from types import SimpleNamespace

import pytest

from uvula.drive import path_report
from uvula.drive.path_report import ReportError


def _results(corner="tt_025C_1v80"):
    flops = {"ff1": {"clock": {"rise": [0.91, 1.09], "fall": [0.54, 0.45]}, "clock_to_q": {"rise": 0.58, "fall": 0.62},
                     "q_slew": {"rise": 0.1, "fall": 0.07}, "q": {"rise": 1.49, "fall": 1.53}}}
    return {"corner": corner, "path": "trees/path_spine.toml", "name": "path_spine", "why": "w", "cell": "c",
            "when": "GATE&!SCE", "slew": 0.15, "q_load": 0.015, "flops": [], "reference": {}, "rows": [],
            "figures": {}, "command": "c", "commit": "x", "libraries": "lib", "header": "h",
            "reference_cpu_seconds": 1.0, "cpu_seconds": 2.0,
            "model": {"gate": {"rise": 0.9, "fall": 0.53}, "gate_table": {"rise": 0.89, "fall": 0.52},
                      "predictions": {}, "flops": flops}}


def _write(tmp_path, name, data):
    target = tmp_path / name
    target.write_text(data if isinstance(data, str) else json.dumps(data))
    return target


def test_results_read_in_corner_order(tmp_path):
    hot = _write(tmp_path, "hot.json", _results("tt_125C_1v80"))
    cold = _write(tmp_path, "cold.json", _results())
    assert list(path_report.read([hot, cold])) == ["tt_025C_1v80", "tt_125C_1v80"]
    assert path_report.rebuilt(_results()).flops["ff1"].clock["rise"] == (0.91, 1.09)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("rows"), "field rows missing"),
    (lambda d: d.update(corner="nokit"), "field corner = 'nokit' is no corner"),
    (lambda d: d["model"]["flops"]["ff1"].pop("q"), "field model does not hold a model path"),
    (lambda d: d["model"]["gate"].update(fall="late"), "field model does not hold a model path"),
])
def test_garbled_results_are_refused(tmp_path, change, message):
    data = _results()
    change(data)
    with pytest.raises(ReportError, match=message):
        path_report.read([_write(tmp_path, "bad.json", data)])


def test_missing_broken_and_repeated_results_are_refused(tmp_path):
    with pytest.raises(ReportError, match="none.json: No such file"):
        path_report.read([tmp_path / "none.json"])
    with pytest.raises(ReportError, match="cut.json: "):
        path_report.read([_write(tmp_path, "cut.json", json.dumps(_results())[:40])])
    twice = _write(tmp_path, "one.json", _results())
    with pytest.raises(ReportError, match="a second run of tt_025C_1v80"):
        path_report.read([twice, twice])
    with pytest.raises(ReportError, match="no bench result"):
        path_report.read([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_errors_pick_the_largest_magnitude_in_both_orders(order):
    rows = [("ff1/CLK", "rise", 1.0, 1.01, {"a": 0.97}), ("ff2/CLK", "rise", 1.0, 0.98, {"a": 1.02}),
            ("ff1/Q", "rise", 2.0, 2.02, {"a": 2.06}), ("ff2/Q", "fall", 2.0, 1.97, {"a": 2.01}),
            ("driver/GCLK", "rise", 1.0, 1.5, {"a": 1.5})][::order]
    found = path_report.worst_errors(rows, ["model", "a"])
    assert found["model"] == (pytest.approx(-2.0), pytest.approx(-1.5))
    assert found["a"] == (pytest.approx(-3.0), pytest.approx(3.0))


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_and_farthest_flop_in_both_orders(order):
    clock = dict([("ff1", {"delay": 0.91e-9}), ("ff2", {"delay": 0.93e-9}), ("ff3", {"delay": 0.92e-9})][::order])
    assert path_report._far({"reference": {"clock": {"rise": clock}}}) == ("ff1", "ff2")


def test_wire_study_without_its_run_or_table_is_refused(tmp_path):
    report = _write(tmp_path, "study.md", "# Where a sky130 spine stops being an RC net\n\nno run named here\n")
    with pytest.raises(ReportError, match="names no run"):
        path_report._study(report)
    report.write_text("# t\n\nGenerated from the run `python -m uvula study` at commit x on this machine.\n")
    with pytest.raises(ReportError, match="no line of sdlclkp_4"):
        path_report._study(report)
    report.write_text(report.read_text() + "| met5 | 4 | sdlclkp_4 | 20 | none | -0.3 at 2 mm | -0.1 | nowhere |\n"
                      "| met5 | 4 | sdlclkp_4 | 100 | none | +0.2 at 1 mm | -0.1 | nowhere |\n")
    assert path_report._study(report) == ("`python -m uvula study` at commit x", 0.3)


def test_a_problem_in_opensta_stops_the_report(monkeypatch, tmp_path):
    data = _results()
    data["results"] = str(tmp_path / "path.json")
    monkeypatch.setattr(path_report.baseline, "baseline",
                        lambda *a, **k: (None, SimpleNamespace(problems=["OpenSTA: Warning: pin not found"])))
    with pytest.raises(ReportError, match="OpenSTA: Warning: pin not found"):
        path_report.opensta(data, tmp_path)
