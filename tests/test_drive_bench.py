# ---------------------------------------------------------------------------
# test_drive_bench.py: the drive bench's ratio, picker and failures
# ---------------------------------------------------------------------------

import json
import types
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from uvula.drive import bench, cases, reference
from uvula.drive.bench import BenchError, Outcome, Row
from uvula.drive.reference import Reference
from uvula.wires.ladder import SinkResult

DRIVE   = Path("tests/cases/drive")
GOOD    = DRIVE / "dlclkp_1_met4_line_0p35mm.toml"
REFUSED = DRIVE / "dlclkp_1_met5_line_1p62mm.toml"
CORNER  = "tt_025C_1v80"


# ---------------------------------------------------------------------------
# a stand-in for the driver model, for these tests only
# ---------------------------------------------------------------------------

class StandInError(Exception):
    pass


@dataclass
class StandInArc:
    cell: str
    related_pin: str
    pin: str
    when: str | None
    slew: float


@dataclass
class StandInPrediction:
    edge: str
    ceff: float
    total: float
    rd: float
    steps: int
    sinks: dict
    sensitivity: dict = field(default_factory=dict)
    elmore: dict = field(default_factory=dict)
    vth_range: tuple = (0.0, 1.8)


def stand_in(refuse=(), error=0.01, crash=False):
    """A model that answers every sink with 100 ps delay and 50 ps slew, scaled by 1 + error; the cases
    named in `refuse` raise its DriveError."""
    def predict(tree, arc, edge, sidecar, vdd, thresholds, library=None):
        if crash:
            raise RuntimeError("stand-in crashed")
        if tree.name in refuse:
            raise StandInError(f"{tree.name}: Ceff settles off the grid")
        sinks = {sink.name: (0.1 * (1 + error), 0.05 * (1 + error)) for sink in tree.sinks}
        return StandInPrediction(edge, 0.03, 0.031, 5.0, 2, sinks)
    return types.SimpleNamespace(DriverArc=StandInArc, DriveError=StandInError, predict=predict,
                                 load_sidecar=lambda path, cell=None: object())


def canned(points, corner_name, thresholds, folder, header=None, netlist=None, out=None, **_):
    found = {}
    for point in points:
        for edge in cases.EDGES:
            sinks = {sink.name: SinkResult(100e-12, 50e-12) for sink in point.trees[edge].sinks}
            found[(point.case.name, edge)] = Reference(point.case.name, edge, sinks, 0.03e-12)
    return found, 1.5


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", CORNER), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setattr(reference, "run", canned)
    return tmp_path


def _main(monkeypatch, model, *paths):
    monkeypatch.setattr(bench, "model_module", lambda: model)
    return bench.main(["--libraries", "lib", *map(str, paths)])


# ---------------------------------------------------------------------------
# ratio and worst
# ---------------------------------------------------------------------------

def _row(model, measured, sink="end"):
    return Row(CORNER, "case", "rise", sink, "delay", model, measured)


@pytest.mark.parametrize("measured, error, ratio", [
    (100e-12, 5e-12, 1.0),          # 5% of 100 ps is the bound
    (100e-12, 5.05e-12, 1.01),      # just past it
    (20e-12, 2e-12, 1.0),           # 5% of 20 ps is under the 2 ps floor
    (20e-12, 2.02e-12, 1.01),
    (40e-12, -2e-12, 1.0),          # 5% of 40 ps equals the floor; the sign does not count
])
def test_ratio_takes_the_larger_of_5_percent_and_2_ps(measured, error, ratio):
    assert _row(measured + error, measured).ratio == pytest.approx(ratio, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_ratio_in_both_orders(order):
    small, large, negative = _row(101e-12, 100e-12, "a"), _row(108e-12, 100e-12, "b"), _row(94e-12, 100e-12, "c")
    assert bench.worst([small, large, negative][::order]) is large
    assert bench.worst([small, negative][::order]) is negative


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        bench.worst([])


# ---------------------------------------------------------------------------
# points that must fail, and points that must not
# ---------------------------------------------------------------------------

def test_failures_catch_an_expected_failure_that_passes_and_an_unexpected_one():
    good, refused = cases.read(GOOD), cases.read(REFUSED)
    prediction = StandInPrediction("rise", 0.03, 0.031, 5.0, 2, {})
    assert bench.failures([Outcome(good, "rise", prediction), Outcome(refused, "rise", error="off the grid")]) == []
    found = bench.failures([Outcome(good, "fall", error="no Ceff convergence"), Outcome(refused, "fall", prediction)])
    assert len(found) == 2
    assert "the model failed: no Ceff convergence" in found[0] and GOOD.stem in found[0]
    assert "must fail (settled Ceff off the grid), but the model settled" in found[1] and REFUSED.stem in found[1]


def test_bench_passes_with_the_refusal_the_case_expects(monkeypatch, signoff_env, capsys):
    assert _main(monkeypatch, stand_in(refuse={REFUSED.stem}), GOOD, REFUSED) == 0
    out = capsys.readouterr().out
    assert f"{REFUSED.stem} rise: refused as the case expects" in out
    assert (f"* {CORNER} {GOOD.stem} fall end1: delay 101.00 ps against 100.00 ps (ratio 0.200), "
            "slew 50.50 ps against 50.00 ps (ratio 0.200)") in out
    assert float(out.split("worst_ratio = ")[1].split()[0]) == pytest.approx(0.2, rel=1e-6)
    assert "worst_pct = 1" in out and "worst_ps = 1" in out
    written = json.loads((signoff_env / bench.RESULTS).read_text())
    assert written["failures"] == [] and written["figures"]["worst_ratio"] == pytest.approx(0.2, rel=1e-6)


def test_bench_fails_where_an_expected_failure_does_not_fail(monkeypatch, signoff_env, capsys):
    assert _main(monkeypatch, stand_in(), GOOD, REFUSED) == 1
    err = capsys.readouterr().err
    assert f"{REFUSED.stem}" in err and "must fail" in err


def test_bench_fails_where_a_model_run_fails_unexpectedly(monkeypatch, signoff_env, capsys):
    assert _main(monkeypatch, stand_in(refuse={GOOD.stem, REFUSED.stem}), GOOD, REFUSED) == 1
    err = capsys.readouterr().err
    assert f"{GOOD.stem}" in err and "the model failed" in err
    # with no point judged at all the bench cannot pass either
    assert "no point was judged" in err


def test_bench_fails_past_the_bound_only_through_its_figure(monkeypatch, signoff_env, capsys):
    # a 6% error is judged by signoff's row; the bench itself still exits cleanly with its figure
    assert _main(monkeypatch, stand_in(error=0.06), GOOD) == 0
    assert float(capsys.readouterr().out.split("worst_ratio = ")[1].split()[0]) == pytest.approx(1.2, rel=1e-6)


def test_a_crash_in_the_model_is_no_pass(monkeypatch, signoff_env):
    with pytest.raises(RuntimeError, match="stand-in crashed"):
        _main(monkeypatch, stand_in(crash=True), GOOD)


# ---------------------------------------------------------------------------
# missing and garbled input
# ---------------------------------------------------------------------------

def test_bench_needs_its_signoff_variables(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    assert bench.main([str(GOOD)]) == 2
    assert "'SIGNOFF_HEADER' is not set" in capsys.readouterr().err


def test_garbled_case_and_wrong_corner_fail_the_bench(monkeypatch, signoff_env, capsys, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(GOOD.read_text().replace("slew        = 0.095", "slew        = -1.0"))
    assert _main(monkeypatch, stand_in(), garbled) == 1
    assert f"{garbled}: [driver]: field slew = -1.0" in capsys.readouterr().err
    assert _main(monkeypatch, stand_in(), tmp_path / "none.toml") == 1
    assert "No such file" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert _main(monkeypatch, stand_in(), GOOD) == 1
    assert "SIGNOFF_VDD = 1.62" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert _main(monkeypatch, stand_in(), GOOD) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_sinks_must_agree_between_model_and_ngspice():
    good = cases.read(GOOD)
    prediction = StandInPrediction("rise", 0.03, 0.031, 5.0, 2, {"end1": (0.1, 0.05)})
    measured = {(good.name, "rise"): Reference(good.name, "rise", {"end1": SinkResult(1e-10, 5e-11),
                                                                   "end2": SinkResult(1e-10, 5e-11)}, 3e-14)}
    with pytest.raises(BenchError, match="the model times sinks"):
        bench.compare([Outcome(good, "rise", prediction)], measured, CORNER)
    with pytest.raises(BenchError, match="no ngspice reference"):
        bench.compare([Outcome(good, "fall", prediction)], measured, CORNER)


# ---------------------------------------------------------------------------
# command line and report
# ---------------------------------------------------------------------------

def test_command_line_prints_model_and_ngspice_per_sink(monkeypatch, capsys):
    from uvula.drive import __main__ as command

    def sensitive(tree, arc, edge, sidecar, vdd, thresholds, library=None):
        found = stand_in().predict(tree, arc, edge, sidecar, vdd, thresholds)
        found.sensitivity = {"half": {s: (0.099, 0.048) for s in found.sinks},
                             "double": {s: (0.102, 0.052) for s in found.sinks}}
        return found

    model = stand_in()
    model.predict = sensitive
    monkeypatch.setattr(command, "model_module", lambda: model)
    monkeypatch.setattr(reference, "run", canned)
    assert command.main([str(GOOD), "--slew", "0.2", "--libraries", "lib", "--reference"]) == 0
    out = capsys.readouterr().out
    assert "at an input slew of 0.2 ns, tt_025C_1v80" in out
    assert "rise: Ceff 0.03 pF of 0.031 pF (ngspice charge 0.03 pF), Rd 5 kohm" in out
    lines = [line.split() for line in out.splitlines() if line.strip().startswith("end1")]
    assert len(lines) == 2
    assert [float(word) for word in lines[0][1:]] == [101.0, 50.5, 99.0, 48.0, 102.0, 52.0, 100.0, 50.0, 1.0, 0.5]
    assert command.main([str(GOOD), "--slew", "0", "--libraries", "lib"]) == 1
    assert "slew 0.0 is not a time" in capsys.readouterr().err


def _result(corner, ratios):
    """A bench result of one judged point with one sink per ratio, and one point refused as expected."""
    rows, sinks, elmore = [], {}, {}
    for k, ratio in enumerate(ratios):
        sink = f"s{k}"
        rows.append({"corner": corner, "case": "a", "edge": "rise", "sink": sink, "what": "delay",
                     "model": (100 + 5 * ratio) * 1e-12, "reference": 100e-12, "ratio": ratio})
        sinks[sink] = [0.1, 0.05]
        elmore[sink] = 0.08
    prediction = {"edge": "rise", "ceff": 0.03, "total": 0.031, "rd": 5.0, "steps": 2, "intrinsic": 0.021,
                  "sinks": {s: [0.1, 0.05] for s in sinks}, "elmore": elmore,
                  "sensitivity": {"half": {s: [0.099, 0.05] for s in sinks}, "double": {s: [0.1, 0.053] for s in sinks}}}
    points = [{"case": "a", "path": "a.toml", "cell": "sky130_fd_sc_hd__dlclkp_1", "when": None, "slew": 0.1,
               "inductance": 0.7, "fails": None, "why": "a reason", "tree": "met4 line", "edge": "rise",
               "error": None, "prediction": prediction, "reference": {"ceff": 0.0301, "sinks": sinks}},
              {"case": "b", "path": "b.toml", "cell": "sky130_fd_sc_hd__dlclkp_1", "when": None, "slew": 0.1,
               "inductance": 0.7, "fails": "off the grid", "why": "past", "tree": "met5 line", "edge": "rise",
               "error": "x: Ceff settles at 0.16 pF, off the rise waveform grid"}]
    return {"corner": corner, "points": points, "rows": rows, "reference_cpu_seconds": 20.0, "cpu_seconds": 30.0,
            "wall_seconds": 31.0, "failures": [], "command": "bench", "libraries": "lib",
            "figures": {"worst_ratio": max(ratios), "worst_pct": 1.0, "worst_ps": 1.0}}


@pytest.mark.parametrize("ratios", [[0.2, 0.7], [0.7, 0.2]])
def test_report_picks_each_point_s_worst_sink_in_both_orders(tmp_path, ratios):
    from uvula.drive import report
    paths = []
    for corner in ("tt_125C_1v80", "tt_025C_1v80"):
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps(_result(corner, ratios)))
        paths.append(path)
    out = tmp_path / "drive_tt.md"
    assert report.main([*map(str, paths), "--command", "the run", "--commit", "abc", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.index("| tt_025C_1v80 | a | rise |") < text.index("| tt_125C_1v80 | a | rise |")
    assert f"s{ratios.index(0.7)} delay | 103.50 | 100.00 | +3.50 | +3.50 | 0.700 |" in text
    # the Elmore estimate 0.021 + 0.08 ns against 100 ps
    assert "| tt_025C_1v80 | 2 | +1.0 | +1.0 | +1.0 |" in text
    assert "refused: Ceff settles at 0.16 pF, off the rise waveform grid" in text
    assert "`the run` at commit abc" in text and (tmp_path / "drive_tt_elmore.png").is_file()


def test_report_refuses_missing_and_garbled_results(tmp_path, capsys):
    from uvula.drive import report
    good = _result("tt_025C_1v80", [0.1])
    broken = dict(good)
    del broken["rows"]
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    (tmp_path / "garbled.json").write_text("{")
    (tmp_path / "nokit.json").write_text(json.dumps(good | {"corner": "nokit"}))
    for name, message in (("none.json", "No such file"), ("broken.json", "field rows missing"),
                          ("garbled.json", "garbled.json"), ("nokit.json", "corner = 'nokit'")):
        with pytest.raises(report.ReportError, match=message):
            report.read([tmp_path / name])
    assert report.main([str(tmp_path / "broken.json"), "--command", "x", "--commit", "y",
                        "--out", str(tmp_path / "out.md")]) == 1
    assert "field rows missing" in capsys.readouterr().err and not (tmp_path / "out.md").exists()
