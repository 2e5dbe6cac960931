# ---------------------------------------------------------------------------
# test_drive_path.py: the timed path's reader, sums, rows and bench
# ---------------------------------------------------------------------------

import io
import json
import re
import types
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from uvula.corners import HEADER_TABLE, corner as find_corner
from uvula.drive import bench, cases, path as timed, path_bench, reference
from uvula.drive.path import Measured, PathError, ReferencePath, Row
from uvula.kit.liberty import KitLiberty, subgroup
from uvula.wires import ladder
from uvula.wires.trees import TreeError

PATH    = Path("trees/path_spine.toml")
CORNER  = "tt_025C_1v80"
LIBRARY = Path("lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib")
FLOP    = "sky130_fd_sc_hd__dfrtp_2"
SINKS   = [f"ff{k}" for k in range(1, 9)]


@pytest.fixture(scope="module")
def path_case():
    return timed.read(PATH)


@pytest.fixture(scope="module")
def built(path_case, kit):
    return timed.trees(path_case, CORNER, "lib", kit)


@pytest.fixture(scope="module")
def limits(kit):
    return KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds


def _variant(tmp_path, old, new, count=1):
    text = PATH.read_text()
    assert old in text, old
    target = tmp_path / "path_variant.toml"
    target.write_text(text.replace(old, new, count))
    return target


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
    driving: tuple


# every sink's rise and fall differ, and differ from every other sink, so that a swapped edge or sink shows
RISE = {f"ff{k}": (0.900 + 0.004 * k, 1.080 + 0.002 * k) for k in range(1, 9)}
FALL = {f"ff{k}": (0.540 + 0.003 * k, 0.440 + 0.001 * k) for k in range(1, 9)}


def stand_in(refuse=False, crash=False, clock_slew=None):
    def predict(tree, arc, edge, sidecar, vdd, thresholds, library=None):
        if crash:
            raise RuntimeError("stand-in crashed")
        if refuse:
            raise StandInError("Ceff settles off the grid")
        sinks = RISE if edge == "rise" else FALL
        if clock_slew is not None:
            sinks = {sink: (delay, clock_slew) for sink, (delay, _) in sinks.items()}
        return StandInPrediction(edge, 0.39, 0.41, 2.5 if edge == "rise" else 1.2, 2, dict(sinks),
                                 (0.895, 1.07) if edge == "rise" else (0.537, 0.44))
    return types.SimpleNamespace(DriverArc=StandInArc, DriveError=StandInError, predict=predict,
                                 load_sidecar=lambda path, cell=None: object())


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def test_the_path_reads(path_case):
    assert path_case.case.cell == "sky130_fd_sc_hd__sdlclkp_4"
    assert path_case.case.when == "GATE&!SCE" and path_case.case.slew == 0.15
    assert path_case.q_load == pytest.approx(0.015, rel=1e-12)
    assert [flop.sink for flop in path_case.flops] == SINKS
    assert {(flop.cell, flop.clock, flop.output) for flop in path_case.flops} == {(FLOP, "CLK", "Q")}
    assert all(flop.state.levels == {"RESET_B": 1} for flop in path_case.flops)


def test_the_spine_holds_ceff_inside_the_gate_s_grid(built):
    # the total is what Ceff starts from and the most it can settle at
    for tree in built.values():
        assert 0.35e-12 < cases.total_capacitance(tree) < 0.5328e-12 * 0.8


@pytest.mark.parametrize("old, new, message", [
    ("q_load = 15.0", "q_load = -15.0", r"\[path\]: field q_load = -15.0 is not a value in fF above zero"),
    ("q_load = 15.0", 'q_load = "15"', r"\[path\]: field q_load = '15' is not a value in fF"),
    ("q_load = 15.0", "q_lode = 15.0", r"\[path\]: field q_lode is not a field of a timed path"),
    ("[path]\nq_load = 15.0", "", r"\[path\] missing"),
    ("slew        = 0.15", "slew        = 0.0", r"\[driver\]: field slew = 0.0 is not a value in ns"),
    ('name        = "path_spine"', "", "field name missing"),
    ('why         = "', 'whence      = "', "field whence is not a field of a timed path"),
    ('cell = "sky130_fd_sc_hd__dfrtp_2"\npin  = "CLK"', 'cell = "sky130_fd_sc_hd__dfrtp_2"',
     "sink 1: field pin missing"),
    ('cell = "sky130_fd_sc_hd__dfrtp_2"\npin  = "CLK"', 'cell = "sky130_fd_sc_hd__dfrtp_2"\npin  = "D"',
     "sink ff1: field pin = 'D': sky130_fd_sc_hd__dfrtp_2 has 0 clocked arcs from it"),
    ('cell = "sky130_fd_sc_hd__dfrtp_2"\npin  = "CLK"', 'cell = "sky130_fd_sc_hd__sdlclkp_4"\npin  = "CLK"',
     "sink ff1: field pin = 'CLK': sky130_fd_sc_hd__sdlclkp_4 has 0 clocked arcs"),
    ('cell = "sky130_fd_sc_hd__dfrtp_2"', 'cell = "sky130_fd_sc_hd__nokit"', "sink ff1: field cell = 'sky130_fd_sc_hd__nokit'"),
    ("[[sink]]", "[[sinks]]", "field sinks is not a field of a timed path"),
    ("q_load = 15.0", "q_load = 15.0\n[[", "path_variant.toml"),
])
def test_garbled_path_is_refused_with_file_and_field(tmp_path, old, new, message):
    target = _variant(tmp_path, old, new)
    with pytest.raises(PathError, match=message):
        timed.read(target)


def test_missing_path_file_is_refused(tmp_path):
    with pytest.raises(PathError, match=f"{tmp_path / 'none.toml'}: No such file"):
        timed.read(tmp_path / "none.toml")


def test_garbled_tree_is_refused_as_it_is_built(tmp_path, kit):
    target = _variant(tmp_path, "length = 500.0", "length = -500.0")
    with pytest.raises(TreeError, match="segment 1: field length = -500 must be above zero"):
        timed.trees(timed.read(target), CORNER, "lib", kit)
    target = _variant(tmp_path, 'when        = "GATE&!SCE"', 'when        = "GATE&SCEX"')
    with pytest.raises(TreeError, match="field when = 'GATE&SCEX' names no timing group"):
        timed.trees(timed.read(target), CORNER, "lib", kit)


# ---------------------------------------------------------------------------
# the model path against a hand sum
# ---------------------------------------------------------------------------

def _hand_table(name, slew, load):
    """The flop's table by hand: the four entries around the point, weighted by hand."""
    library = parse_liberty(LIBRARY.read_text())
    pin = subgroup(subgroup(library, "cell", FLOP), "pin", "Q")
    timing = next(t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == "CLK")
    table = timing.get_groups(name)[0]
    slews, loads = table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist()
    values = table.get_array("values")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    a = (slew - slews[i]) / (slews[i + 1] - slews[i])
    b = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = values[i][j] + b * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + b * (values[i + 1][j + 1] - values[i + 1][j])
    return low + a * (high - low)


def test_a_q_arrival_is_the_hand_sum_of_its_stages(path_case, built, limits):
    found = timed.model_path(path_case, built, CORNER, "lib", limits, stand_in())
    arrival, slew = RISE["ff3"]
    rise = arrival + _hand_table("cell_rise", slew, 0.015)
    fall = arrival + _hand_table("cell_fall", slew, 0.015)
    assert found.flops["ff3"].q["rise"] == pytest.approx(rise, abs=1e-9)
    assert found.flops["ff3"].q["fall"] == pytest.approx(fall, abs=1e-9)
    # a swapped edge would move the sum by more than 1 ps, a doubled stage by hundreds
    assert abs(rise - fall) > 1e-3 and 0.3 < rise - arrival < 0.8
    # the falling clock only reaches the SDF's wires
    assert found.flops["ff3"].clock["fall"] == FALL["ff3"]
    assert found.gate == {"rise": 0.895, "fall": 0.537}


def test_a_flop_off_its_table_is_refused(path_case, built, limits, tmp_path, kit):
    with pytest.raises(PathError, match="sink ff1: clock slew 1.6 ns lies off"):
        timed.model_path(path_case, built, CORNER, "lib", limits, stand_in(clock_slew=1.6))
    heavy = timed.read(_variant(tmp_path, "q_load = 15.0", "q_load = 400.0"))
    with pytest.raises(PathError, match=r"\[path\] field q_load = 400 fF lies off"):
        timed.model_path(heavy, timed.trees(heavy, CORNER, "lib", kit), CORNER, "lib", limits, stand_in())


# ---------------------------------------------------------------------------
# rows, the 10% bound and the worst
# ---------------------------------------------------------------------------

def _row(model, measured, sink="ff1", kind="q", edge="rise"):
    return Row(CORNER, sink, kind, "Q" if kind == "q" else "CLK", edge, model, measured)


@pytest.mark.parametrize("error, ratio", [(0.099, 0.99), (0.101, 1.01), (-0.101, 1.01), (0.05, 0.5)])
def test_ratio_is_the_error_over_10_percent(error, ratio):
    assert _row(1.5e-9 * (1 + error), 1.5e-9).ratio == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_ratio_in_both_orders(order):
    small, large, negative = _row(1.51e-9, 1.5e-9, "ff1"), _row(1.62e-9, 1.5e-9, "ff2"), _row(1.41e-9, 1.5e-9, "ff3")
    assert timed.worst([small, large, negative][::order]) is large
    assert timed.worst([small, negative][::order]) is negative


def test_worst_of_nothing_fails():
    with pytest.raises(PathError):
        timed.worst([])


def test_figures_judge_q_and_report_the_clock_apart():
    rows = [_row(1.53e-9, 1.5e-9, "ff1"), _row(1.5e-9, 1.5e-9, "ff2", edge="fall"),
            _row(0.95e-9, 0.9e-9, "ff1", "clock"), _row(0.5e-9, 0.4e-9, "ff1", "clock", timed.CLOCK_FALL)]
    found = timed.figures(rows)
    assert found["worst_ratio"] == pytest.approx(0.2) and found["worst_ps"] == pytest.approx(30.0)
    # the falling clock times no Q, so it is not the clock's worst
    assert found["clock_worst_pct"] == pytest.approx(5.555555, rel=1e-5)
    assert timed.clock_share(rows, "ff1", "rise") == pytest.approx(50 / 30)


# ---------------------------------------------------------------------------
# the reference deck
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(path_case, built, limits, kit):
    corner = find_corner(CORNER)
    point = timed.prepare(path_case, built, CORNER, limits, "lib")
    header, netlists = timed.reference.inputs([point], corner, kit=kit, cells=[FLOP])
    text, expected, plan = timed.deck(path_case, point, path_case.flops, limits, corner, header, netlists, 1)
    return text, expected, plan


def test_deck_holds_the_gate_and_eight_flops_in_one_circuit(written):
    text, expected, _ = written
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert [words[-1] for words in instances] == ["sky130_fd_sc_hd__sdlclkp_4"] + [FLOP] * 8
    # CLK D RESET_B VGND VNB VPB VPWR Q: RESET_B high, D shared, CLK at the end of its tap
    for k, words in enumerate(instances[1:], 1):
        assert words[1] == f"p0_tap{k}_{50}" and words[2] == "path_d" and words[3] == "vpwr"
        assert words[8] == f"q_ff{k}"
        assert f"cq_ff{k} q_ff{k} 0 1.500000e-14" in text
    # the gate: GATE high, SCE low
    assert instances[0][1:4] == ["p0_in", "vpwr", "vgnd"]
    assert len([name for name in expected if name.endswith("_q_delay")]) == 16
    assert len([name for name in expected if name.endswith("_clk_delay")]) == 24


def _level(pairs, at):
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return pairs[-1][1]


def test_data_moves_only_while_the_clock_is_low_and_three_edges_rise(written):
    _, _, plan = written
    rises = [t for (t, v), (_, w) in zip(plan.clock, plan.clock[1:]) if v == 0 and w > 0]
    assert len(rises) == 3
    changes = [t for (t, v), (_, w) in zip(plan.data, plan.data[1:]) if v != w]
    assert len(changes) == 2
    # D rises between edges 0 and 1, falls between 1 and 2, each at least a setup time of 1 ns before the edge
    assert rises[0] < changes[0] < rises[1] - 1e-9 and rises[1] < changes[1] < rises[2] - 1e-9
    assert all(_level(plan.clock, t) == 0 for t in changes)
    assert plan.edges["rise"][0] == rises[1] and plan.edges["fall"][0] == rises[2]


def _values(path_case, vdd=1.8, change=None):
    values = {}
    for name in (*timed.PASSES, timed.CLOCK_FALL):
        edge, q_edge = timed._pass_edges(name)
        rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        nodes = [(f"{name}_gclk", rail)]
        for flop in path_case.flops:
            nodes.append((f"{name}_{flop.sink}_clk", rail))
            if q_edge:
                nodes.append((f"{name}_{flop.sink}_q", (0.0, vdd) if q_edge == "rise" else (vdd, 0.0)))
        for node, (before, after) in nodes:
            values.update({f"{node}_delay": 1e-9, f"{node}_slew": 0.5e-9, f"{node}_before": before,
                           f"{node}_after": after, f"{node}_peak": max(before, after)})
        values.update({f"{name}_gclk_start": rail[0], f"{name}_gclk_charge": 0.36e-12})
    values.update(change or {})
    return values


def test_results_read_every_pass(path_case, limits):
    found = timed.results(path_case, path_case.flops, _values(path_case), limits, 1.8, CORNER, "deck.sp")
    assert set(found.q) == {"rise", "fall"} and set(found.q["fall"]) == set(SINKS)
    assert found.ceff["rise"] == pytest.approx(0.4e-12)
    assert found.clock[timed.CLOCK_FALL]["ff8"].peak == 0.0


@pytest.mark.parametrize("name, value, message", [
    ("rise_ff5_q_after", 1.2, "rise pass, sink ff5 Q .*at 1.200 V when its window ends"),
    ("fall_ff2_q_before", 0.0, "fall pass, sink ff2 Q .*not at 1.8 V"),
    ("clock_fall_ff7_clk_slew", -1e-12, "must both be positive"),
])
def test_a_pin_off_its_rail_stops_the_job(path_case, limits, name, value, message):
    with pytest.raises(timed.reference.RunError, match=message):
        timed.results(path_case, path_case.flops, _values(path_case, change={name: value}), limits, 1.8, CORNER,
                      "deck.sp")


# ---------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------

def canned(error=0.0):
    """A reference run whose every arrival is the stand-in's with the given relative error at ff4's Q rise."""
    def run(path_case, built, corner_name, thresholds, folder, header=None, netlist=None, libraries=None, **_):
        found = timed.model_path(path_case, built, corner_name, libraries, thresholds, stand_in())
        measured = ReferencePath(corner_name, {}, {}, {}, {}, 12.5, "deck.sp")
        for name in (*timed.PASSES, timed.CLOCK_FALL):
            edge, q_edge = timed._pass_edges(name)
            measured.gate[name] = Measured(found.gate[edge] * 1e-9, 1e-9, 0.0)
            measured.ceff[name] = 0.39e-12
            measured.clock[name] = {s: Measured(t.clock[edge][0] * 1e-9, t.clock[edge][1] * 1e-9, 0.0)
                                    for s, t in found.flops.items()}
            if q_edge:
                measured.q[q_edge] = {s: Measured(t.q[q_edge] * 1e-9, 0.1e-9, 0.0) for s, t in found.flops.items()}
        late = measured.q["rise"]["ff4"]
        measured.q["rise"]["ff4"] = Measured(late.delay / (1 + error), late.slew, 0.0)
        return measured
    return run


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text('* models\n.lib "sky130.lib.spice" tt\n')
    netlist.write_text("")
    for name, value in (("SIGNOFF_CORNER", CORNER), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    return tmp_path


def _main(monkeypatch, model, reference_run, path=PATH):
    monkeypatch.setattr(path_bench, "model_module", lambda: model)
    monkeypatch.setattr(timed, "run", reference_run)
    return path_bench.main(["--libraries", "lib", str(path)])


def _figure(out, name):
    return float(re.search(rf"^{name} = (\S+)$", out, re.M)[1])


def test_bench_prints_its_figures_and_results(monkeypatch, signoff_env, capsys):
    assert _main(monkeypatch, stand_in(), canned(0.05)) == 0
    out = capsys.readouterr().out
    assert _figure(out, "worst_ratio") == pytest.approx(0.5, rel=1e-5)
    assert _figure(out, "clock_worst_ratio") == pytest.approx(0.0, abs=1e-9)
    assert "* worst point: tt_025C_1v80 ff4/Q rise" in out
    written = json.loads((signoff_env / path_bench.RESULTS).read_text())
    assert written["header"] == "sky130.lib.spice section tt" and len(written["rows"]) == 40


def test_bench_just_past_the_bound_fails_through_its_figure(monkeypatch, signoff_env, capsys):
    # 10.2% late against ngspice is 1.02 of the bound; signoff's row max 1 fails it
    assert _main(monkeypatch, stand_in(), canned(0.102)) == 0
    assert _figure(capsys.readouterr().out, "worst_ratio") == pytest.approx(1.02, rel=1e-6)


def test_a_model_failure_fails_the_bench_before_ngspice(monkeypatch, signoff_env, capsys):
    def never(*_, **__):
        raise AssertionError("ngspice must not run after the model failed")
    assert _main(monkeypatch, stand_in(refuse=True), never) == 1
    captured = capsys.readouterr()
    assert "the model failed: Ceff settles off the grid" in captured.err
    assert "worst_ratio" not in captured.out
    assert not (signoff_env / path_bench.RESULTS).exists()


def test_a_crash_in_the_model_is_no_pass(monkeypatch, signoff_env):
    with pytest.raises(RuntimeError, match="stand-in crashed"):
        _main(monkeypatch, stand_in(crash=True), canned())


def test_a_failed_simulation_fails_the_bench(monkeypatch, signoff_env, capsys):
    def failed(*_, **__):
        raise timed.reference.RunError("sink ff3 CLK: at 0.400 V when its window ends, not settled at 1.8 V")
    assert _main(monkeypatch, stand_in(), failed) == 1
    assert "not settled at 1.8 V" in capsys.readouterr().err


def test_bench_needs_its_signoff_variables_and_input(monkeypatch, signoff_env, capsys, tmp_path):
    assert _main(monkeypatch, stand_in(), canned(), tmp_path / "none.toml") == 1
    assert "none.toml: No such file" in capsys.readouterr().err
    (signoff_env / "header.spice").write_text("* no models\n")
    assert _main(monkeypatch, stand_in(), canned()) == 1
    assert "header.spice: loads no model file" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert _main(monkeypatch, stand_in(), canned()) == 1
    assert "SIGNOFF_TEMP = 27" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert _main(monkeypatch, stand_in(), canned()) == 2
    assert "'SIGNOFF_HEADER' is not set" in capsys.readouterr().err


def test_command_line_prints_the_model_path(monkeypatch, capsys):
    monkeypatch.setattr(bench, "model_module", lambda: stand_in())
    assert timed.main(["--libraries", "lib", str(PATH)]) == 0
    out = capsys.readouterr().out
    assert "clock rise: Ceff 0.39 pF of 0.41 pF, Rd 2.5 kohm, GCLK at 895.00 ps" in out
    assert re.search(r"^  ff8 +932\.00 +1096\.00 ", out, re.M)
    monkeypatch.setattr(bench, "model_module", lambda: stand_in(refuse=True))
    assert timed.main(["--libraries", "lib", str(PATH)]) == 1
    assert "Ceff settles off the grid" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# the reference ladder
# ---------------------------------------------------------------------------

@pytest.mark.usefixtures("real_ngspice")
def test_halving_the_path_s_ladder_moves_every_sink_less_than_its_bound(path_case, built, limits, kit, tmp_path):
    # the gate into the ladder with capacitor sinks, as the drive references run; the flops do not enter the
    # ladder's rule for sections and step
    points = reference.prepare([(path_case.case, built)], cases.library_path(CORNER, "lib"), limits)
    found = {scale: reference.run(points, CORNER, limits, tmp_path, scale=scale, kit=kit, out=io.StringIO())[0]
             for scale in (1, reference.FINE)}
    moves = [move for key in sorted(found[1]) for move in
             ladder.moves(found[1][key].sinks, found[reference.FINE][key].sinks, 1, key[0])]
    assert len(moves) == 2 * 2 * 8
    top = ladder.worst(moves)
    assert top.ratio < 1, top.describe()
