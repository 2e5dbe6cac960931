# ---------------------------------------------------------------------------
# test_constraint.py: constraint search loop and its pass rules
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from uvula.char import constraint as C
from uvula.char import constraint_bench as bench
from uvula.char import decks
from uvula.liberty import constraints as groups
from uvula.liberty.table import lookup
from uvula.char.spec import load
from uvula.spice import session as spice
from uvula.spice.pool import Runner
from uvula.spice.session import Session, SpiceError

UNIT  = Path(__file__).resolve().parent / "cases" / "unit"
CELLS = Path(__file__).resolve().parents[1] / "cells"


# ---------------------------------------------------------------------------
# the deck's search on analytic margins
# ---------------------------------------------------------------------------

METHOD = Path(__file__).resolve().parents[1] / "doc" / "method.rst"


def _section(number):
    """Text of one numbered section of the method note."""
    text = METHOD.read_text()
    start = text.index(f"\n{number} ")
    end = re.search(r"\n\d+\.\d+ [A-Z]", text[start + 1:])
    return text[start:start + 1 + end.start()] if end else text[start:]


def _budget():
    found = re.search(r"budgeted at (\d+) transients per point", _section("9.6"))
    assert found, "the method note states no transient budget in section 9.6"
    return int(found[1])


def _lines(margin, edge):
    """Deck lines for a margin given as an expression of x, or lines that set m and sat themselves."""
    if isinstance(margin, str):
        return f"  let m = {margin}\n  let sat = {0 if edge else 1}"
    return "\n".join(margin)


def _pushout(boundary_ps, d0_ps=300.0, tau_ps=10.0, capture_ps=6.6):
    """Delay margin of a flop: 10% pushout at the boundary, 3 ps of delay per ps of offset there, and no
    output crossing from `capture_ps` below it (margin at its window-end sentinel)."""
    return [f"  if x < {(boundary_ps - capture_ps) * 1e-12:.9e}",
            "    let m = -2e-9",
            "    let sat = 1",
            "  else",
            f"    let m = {0.1 * d0_ps * 1e-12:.9e} * "
            f"(1 - exp(-(x - {boundary_ps * 1e-12:.9e}) / {tau_ps * 1e-12:.9e}))",
            "    let sat = 0",
            "  end"]


def _plateaus(boundary_ps):
    """Glitch margin with no intended edge: 0.08 while the cell holds, -0.9 once it captures, a 0.5 ps step."""
    centre = boundary_ps - 0.1 * math.atanh(0.41 / 0.49)
    return [f"  let m = -0.41 + 0.49 * tanh((x - {centre * 1e-12:.9e}) / 0.1e-12)", "  let sat = 1"]


def _step(boundary_ps, edge):
    """A margin that only passes or fails; on the passing side an edge point reads a flat delay margin."""
    return [f"  if x >= {boundary_ps * 1e-12:.9e}",
            f"    let m = {'3e-11' if edge else '0.08'}",
            f"    let sat = {0 if edge else 1}",
            "  else",
            f"    let m = {'-2e-9' if edge else '-0.9'}",
            "    let sat = 1",
            "  end"]


def _search(tmp_path, margins, guess_ns, x_min_ns=-1.0, x_max_ns=2.0, floor=False, edge=True, points=None,
            pin_ns=None, predictions=None):
    """Runs the real constraint template with the transient left out: each point's margin is computed from x.

    With `pin_ns` a first point is put in front that passes everywhere above pin_ns, so it resolves to
    exactly that offset and the next point's prediction is pin_ns."""
    common = {"cell": "dummy_cell", "table": "analytic", "corner": "none", "header": "", "netlist": UNIT / "dummy_cell.sp",
              "temp": "25", "vdd": "1.8", "sources": "", "sides": "", "initial": "", "state_check": "",
              "connections": "vpwr vgnd", "out": "vpwr", "cload": "1e-15",
              "saved": "v(vpwr)", **C.session_fields(guess_ns if pin_ns is None else pin_ns)}
    ranges = [(x_min_ns, x_max_ns, floor)] * len(margins)
    if pin_ns is not None:
        margins = [["  let m = 1e-11" if edge else "  let m = 0.08", f"  let sat = {0 if edge else 1}"], *margins]
        ranges = [(pin_ns, x_max_ns, True), *ranges]
    points = points or [C.Point(0.01 * (k + 1), 0.01) for k in range(len(margins))]
    blocks, expected, scenarios = [], {}, []
    for k, (margin, (low, high, at_floor)) in enumerate(zip(margins, ranges)):
        p = f"p{k}"
        blocks.append({"p": p, "relaxed": "1e-9", "relaxed_stimulus": "let tstop = 1e-9", "relaxed_measure": "",
                       "relaxed_keep": f"let {p}_relaxed = 1", "stimulus": "", "simulate": "  let undecided = 0",
                       "discard": "",
                       "margin": _lines(margin, edge), "x_min": f"{low * 1e-9:.9e}", "x_max": f"{high * 1e-9:.9e}",
                       "tmax": "1e-11", **C.search_fields(edge, C.line_trend(points, k)),
                       "predict": C._predict_lines(SimpleNamespace(cross=True if edge else None, x_min=low, x_max=high),
                                                   None if predictions is None else predictions[k])})
        for name in ("value", "width", "runs", "phase", "relaxed"):
            expected[f"{p}_{name}"] = f"analytic point {k}"
        scenarios.append(SimpleNamespace(cross=True if edge else None, floor=at_floor, x_min=low))
    deck = decks.expand(decks.template("constraint"), common, blocks, "analytic")
    item = Session("analytic", deck, expected)
    item.points, item.scenarios = points, scenarios
    spice.run(item, tmp_path)
    setup = SimpleNamespace(spec=SimpleNamespace(cell="dummy_cell"), c=SimpleNamespace(name="analytic"),
                            table="rise_constraint")
    return C.table_values(setup, item), item


def _values(result):
    return [v["rise_constraint"] for v in result.values()]


def _trace(item, p):
    """(count, step kind, x in s, m, sat) of every transient of one point, as the deck echoes them."""
    rows = []
    for line in (item.folder / "ngspice.log").read_text().splitlines():
        words = line.split()
        if words[:2] == ["trace", p]:
            k, how, x, m, sat = (float(w) for w in words[2:7])
            rows.append((int(k), int(how), x, m, int(sat)))
    return rows


NEWTON, SECANT, BISECT, WIDEN = 1, 2, 3, 4


@pytest.mark.parametrize("guess", [0.0, 0.3], ids=["from below", "from above"])
def test_smooth_margin_converges_from_either_side(tmp_path, guess):
    # boundaries at 123.456 ps and 141.1 ps
    result, item = _search(tmp_path, ["tanh((x - 123.456e-12) / 20e-12)", "tanh((x - 141.1e-12) / 5e-12)"], guess)
    first, second = _values(result)
    assert first == pytest.approx(0.123456, abs=C.TOLERANCE_PS * 1e-3)
    assert second == pytest.approx(0.1411, abs=C.TOLERANCE_PS * 1e-3)
    # the reported value always passes: it lies at or above the boundary
    assert first >= 0.123456 - 1e-9 and second >= 0.1411 - 1e-9
    assert item.values["p1_runs"] <= C.EDGE_RUNS


@pytest.mark.parametrize("guess", [-0.2, 0.5], ids=["from below", "from above"])
def test_step_margin_converges_from_either_side(tmp_path, guess):
    result, _ = _search(tmp_path, ["0.5 * tanh((x - 57.3e-12) / 1e-16) - 0.4"], guess)
    assert _values(result)[0] == pytest.approx(0.0573, abs=C.TOLERANCE_PS * 1e-3)


@pytest.mark.parametrize("neighbour_ps", [131.0, 137.0], ids=["neighbour below", "neighbour above"])
def test_pushout_search_starts_at_the_neighbour_and_closes(tmp_path, neighbour_ps):
    # both neighbours lie on the far side of the boundary at 133.3 ps: 131 ps has a late crossing, 137 ps passes
    result, item = _search(tmp_path, [_pushout(neighbour_ps), _pushout(133.3)], neighbour_ps * 1e-3)
    value = _values(result)[1]
    assert 0.1333 <= value < 0.1333 + C.TOLERANCE_PS * 1e-3
    runs = _trace(item, "p1")
    assert runs[0][2] == pytest.approx(item.values["p0_value"], abs=1e-15)
    assert runs[1][1] == NEWTON
    assert all(how in (NEWTON, SECANT) for _, how, *_ in runs[1:])
    assert len(runs) <= 5


def test_pushout_slope_is_carried_to_the_next_point(tmp_path):
    # the second point starts from the first one's value, with the first one's slope of 3 ps of delay per ps
    result, item = _search(tmp_path, [_pushout(120.0), _pushout(124.0)], 0.1)
    assert _values(result) == [pytest.approx(0.12, abs=0.00025), pytest.approx(0.124, abs=0.00025)]
    (_, _, start, margin, _), (_, how, newton, _, _) = _trace(item, "p1")[:2]
    assert start == pytest.approx(item.values["p0_value"], abs=1e-15) and how == NEWTON
    assert newton == pytest.approx(start - margin / 3.0 + C.PAST_PS * 1e-12, abs=0.15e-12)


@pytest.mark.parametrize("boundary_ps", [75.0, 330.0], ids=["below", "above"])
def test_pushout_search_bisects_where_an_end_never_crosses(tmp_path, boundary_ps):
    # the neighbour lies far from the boundary, so an end of the first bracket has no output crossing
    result, item = _search(tmp_path, [_pushout(boundary_ps)], 0.0, pin_ns=0.2)
    value = _values(result)[1]
    assert boundary_ps * 1e-3 <= value < boundary_ps * 1e-3 + C.TOLERANCE_PS * 1e-3
    runs = _trace(item, "p1")
    assert any(sat for *_, sat in runs) and BISECT in [how for _, how, *_ in runs]
    # no Newton or secant step is ever taken from a run without a crossing
    for (_, _, _, _, before), (_, how, *_) in zip(runs, runs[1:]):
        assert not (before and how == NEWTON)


def test_boundary_outside_range_fails(tmp_path):
    with pytest.raises(SpiceError, match="unresolved after .* at the end of its offset range"):
        _search(tmp_path, ["tanh((x - 2.5e-9) / 20e-12)"], 0.0, x_max_ns=2.0)


def test_boundary_below_range_fails(tmp_path):
    with pytest.raises(SpiceError, match="at the end of its offset range \\(passing at -0.3 ns"):
        _search(tmp_path, [_pushout(-400.0)], 0.0, x_min_ns=-0.3, pin_ns=-0.1)


def test_no_edge_boundary_outside_range_fails(tmp_path):
    with pytest.raises(SpiceError, match="at the end of its offset range \\(no passing offset"):
        _search(tmp_path, [_plateaus(2100.0)], 0.0, edge=False, pin_ns=1.9)


def test_margin_that_never_passes_fails(tmp_path):
    with pytest.raises(SpiceError, match="unresolved"):
        _search(tmp_path, ["-1 + 0 * x"], 0.0)


def test_count_limit_fails(tmp_path):
    # a boundary this far from the guess needs more transients than the first point may use
    with pytest.raises(SpiceError, match=f"at its count limit of {C.FIRST_RUNS}"):
        _search(tmp_path, ["0.5 * tanh((x - 800e-9) / 1e-16) - 0.4"], -0.9, x_min_ns=-1.0, x_max_ns=1000.0)


@pytest.mark.parametrize("edge, offset_ps, runs", [(True, 1258.4, 19), (False, 2040.0, 23)],
                         ids=["edge", "no edge"])
def test_search_just_inside_its_count_limit(tmp_path, edge, offset_ps, runs):
    # widening and bisection alone, from the pinned prediction at 0.1 ns; the widening steps reach 1260 ps
    # (20 to 640 ps) and 2042 ps (2 ps, then 8 to 1024 ps) above it
    result, item = _search(tmp_path, [_step(100.0 + offset_ps, edge)], 0.0, edge=edge, x_max_ns=6.0, pin_ns=0.1)
    assert item.values["p1_runs"] == runs < (C.EDGE_RUNS if edge else C.STAY_RUNS)
    assert _values(result)[1] == pytest.approx((100.0 + offset_ps) * 1e-3, abs=C.TOLERANCE_PS * 1e-3)


@pytest.mark.parametrize("edge, offset_ps", [(True, 1261.0), (False, 2045.0)], ids=["edge", "no edge"])
def test_search_just_past_its_count_limit_fails(tmp_path, edge, offset_ps):
    # a few ps further, one more widening step and one more halving need one transient over the limit
    limit = C.EDGE_RUNS if edge else C.STAY_RUNS
    with pytest.raises(SpiceError, match=f"after {limit} transients, at its count limit of {limit}"):
        _search(tmp_path, [_step(100.0 + offset_ps, edge)], 0.0, edge=edge, x_max_ns=6.0, pin_ns=0.1)


def test_no_edge_search_closes_by_bisection_from_its_prediction(tmp_path):
    # an exact prediction: two runs enclose the boundary and five halvings close the 4 ps bracket
    result, item = _search(tmp_path, [_plateaus(150.7)], 0.0, edge=False, pin_ns=0.1507)
    assert 0.1507 <= _values(result)[1] < 0.1507 + C.TOLERANCE_PS * 1e-3
    runs = _trace(item, "p1")
    assert [round(x * 1e12, 3) for _, _, x, _, _ in runs[:2]] == [148.7, 152.7]
    assert [how for _, how, *_ in runs[2:]] == [BISECT] * 5


def test_no_edge_search_from_a_prediction_10_ps_high(tmp_path):
    # the boundary lies 9.9 ps below the prediction: the lower end passes, one widening encloses it
    result, item = _search(tmp_path, [_plateaus(140.2)], 0.0, edge=False, pin_ns=0.1501)
    assert 0.1402 <= _values(result)[1] < 0.1402 + C.TOLERANCE_PS * 1e-3
    assert item.values["p1_runs"] <= _budget()


@pytest.mark.xfail(strict=True, reason="needs 9 transients against the budget of 8: both ends of the 4 ps bracket "
                                       "fail, the doubled bracket is 8 ps wide, and six halvings bring it under "
                                       "0.25 ps, since five leave exactly 0.25 ps")
def test_no_edge_search_from_a_prediction_10_ps_low(tmp_path):
    result, item = _search(tmp_path, [_plateaus(160.0)], 0.0, edge=False, pin_ns=0.1501)
    assert 0.16 <= _values(result)[1] < 0.16 + C.TOLERANCE_PS * 1e-3
    assert item.values["p1_runs"] <= _budget()


def test_no_edge_search_predicts_along_the_table_line(tmp_path):
    # three points on one row: the third starts 2 ps below the line through the first two values
    points = [C.Point(0.5, 0.01), C.Point(0.5, 0.2), C.Point(0.5, 0.6)]
    result, item = _search(tmp_path, [_plateaus(100.0), _plateaus(110.0), _plateaus(130.0)], 0.1, edge=False,
                           points=points)
    first, second, third = _values(result)
    assert third == pytest.approx(0.13, abs=C.TOLERANCE_PS * 1e-3)
    predicted = second + (second - first) * (0.6 - 0.2) / (0.2 - 0.01)
    assert _trace(item, "p2")[0][2] == pytest.approx((predicted - 0.002) * 1e-9, abs=1e-15)
    assert item.values["p2_runs"] <= _budget()


def test_line_trend_only_along_one_table_line():
    row = [C.Point(0.5, 0.01), C.Point(0.5, 0.2), C.Point(0.5, 0.6)]
    assert C.line_trend(row, 2) == pytest.approx(0.4 / 0.19)
    column = [C.Point(0.01, 0.5), C.Point(0.2, 0.5), C.Point(0.6, 0.5)]
    assert C.line_trend(column, 2) == pytest.approx(0.4 / 0.19)
    # a turn of the snake, a pulse width's one axis, and too few points
    assert C.line_trend([C.Point(0.5, 0.01), C.Point(0.5, 0.2), C.Point(0.6, 0.2)], 2) == 0.0
    assert C.line_trend([C.Point(0.01, None), C.Point(0.1, None), C.Point(0.3, None)], 2) == pytest.approx(0.2 / 0.09)
    assert C.line_trend(row, 1) == 0.0


def test_count_limits_are_the_method_notes():
    found = re.search(r"intended output edge may use (\d+) transients after its relaxed run, a point with none "
                      r"(\d+), and a session's first point (\d+)", " ".join(_section("9.6").split()))
    assert found, "section 9.6 of the method note does not state the count limits"
    assert [int(n) for n in found.groups()] == [C.EDGE_RUNS, C.STAY_RUNS, C.FIRST_RUNS]


def test_pulse_working_at_its_floor_is_the_floor(tmp_path):
    result, _ = _search(tmp_path, ["1 + 0 * x"], 0.1, x_min_ns=0.0183, x_max_ns=2.0, floor=True)
    assert _values(result)[0] == pytest.approx(0.0183, abs=1e-9)


def test_floor_does_not_excuse_other_constraints(tmp_path):
    with pytest.raises(SpiceError, match="unresolved"):
        _search(tmp_path, ["1 + 0 * x"], 0.1, x_min_ns=0.0183, x_max_ns=2.0, floor=False)


# ---------------------------------------------------------------------------
# pass rules written into the deck
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def dfrtp(request):
    return load(CELLS / "dfrtp_2.toml")


def _blocks(spec, name, table, thresholds):
    c = next(c for c in spec.constraints if c.name == name)
    s = C.scenario(spec, c, table, 0.1224745, 0.0531329, thresholds)
    return s, C.point_blocks(s, thresholds, 1.8, "q", "p0", 1e-3)


def test_pushout_limit_is_ten_percent(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "D_setup_rising", "rise_constraint", kit_liberty.thresholds)
    assert "let tchk = tref + 1.1 * p0_relaxed" in block["stimulus"]
    # the margin is 1.10 d0 less the delay from the clock's 50% point to the output's
    assert "let m = 1.1 * p0_relaxed - {$tp}.dly" in block["margin"]
    assert "trig v(clk) val=0.9 rise=1" in block["simulate"] and "targ v(q) val=0.9 rise=1" in block["simulate"]


def test_delay_without_crossing_is_the_window_end(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "D_setup_rising", "rise_constraint", kit_liberty.thresholds)
    simulate = block["simulate"].splitlines()
    # tstop is the run's end: its last input edge plus the settle window, from the run's start
    assert "    let dly = tstop - tref" in simulate and "    let nocross = 1" in simulate
    assert f"  let tstop = tlast + {s.window * 1e-9:.9e} - t0" in block["stimulus"].splitlines()
    # the delay is measured only where the output got past its 50% point after the reference edge
    assert simulate.index("      if vpeak > 0.9") < simulate.index("        let dly = dq")
    # an output already high when the window opens must come back below 0.9 V first
    assert simulate.index("    if vstart > 0.9") < simulate.index("      if vback < 0.9")
    assert simulate.index("        meas tran tback when v(q)=0.9 fall=1 td=$&tseek") < simulate.index("    if open = 1")
    assert "td=$&tfrom3" in [line for line in simulate if "meas tran dq" in line][0]
    assert "let sat = {$tp}.nocross" in block["margin"]


def test_gate_clock_pulse_point_resolves(tmp_path, kit, kit_liberty, corner, real_ngspice):
    # GCLK is still high from the first CLK pulse when the search window opens; a pulse too short
    # for GCLK to fall once made the delay measurement fail with "trig(TARG): out of interval"
    spec = load(CELLS / "dlclkp_1.toml")
    c = next(c for c in spec.constraints if c.name == "CLK_min_pulse_width")
    setup = C.setup_for(spec, c, "fall_constraint", corner, kit, kit_liberty.thresholds)
    item = C.search(setup, [C.Point(0.01, None), C.Point(0.5, None)], Runner(tmp_path, 1), "gate_pulse")
    found = C.table_values(setup, item)
    assert 0.1 < found[(0.01, None)]["fall_constraint"] < 0.5
    # at 0.5 ns the pulse works at its ramp floor
    assert found[(0.5, None)]["fall_constraint"] == pytest.approx(kit_liberty.thresholds.ramp_time(0.5) + 0.002)


def test_stimulus_times_keep_full_precision(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "D_setup_rising", "rise_constraint", kit_liberty.thresholds)
    lines = block["stimulus"].splitlines()
    # the clock pulse that stores the level is gone: the run starts from the stored state at its level
    assert [line.split() for line in lines if line.strip().startswith("compose w_clk")][0][3:5] == ["0", "0"]
    # every corner after it is set on the vector at full precision, less the run's start
    set_clk = [line.split("=", 1)[1].strip() for line in lines if line.strip().startswith("let w_clk[")]
    measured = [(a, b) for a, b, _ in s.waves["CLK"] if b != 0 or a > s.stored_by]
    assert set_clk == [f"{a * 1e-9:.17g} - t0" for a, _ in measured]
    assert float(set_clk[0].split()[0]) == measured[0][0] * 1e-9
    # corners that move with x are set on the vector, never substituted as text
    assert "$&" not in block["stimulus"] and "let w_d[2] = " in block["stimulus"]


def test_glitch_limit_is_ten_percent_of_the_swing(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "RESET_B_removal_rising", "rise_constraint", kit_liberty.thresholds)
    assert s.cross is None and s.stay[0] == 0
    assert "meas tran vstay max v(q)" in block["simulate"]
    assert "let m = 0.1 - {$tp}.vstay / 1.8" in block["margin"]
    # 0.181 V is just over 10% of 1.8 V: m < 0; 0.179 V just under: m > 0
    assert 0.1 - 0.181 / 1.8 < 0 < 0.1 - 0.179 / 1.8


def test_hold_guards_the_captured_level(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "D_hold_rising", "rise_constraint", kit_liberty.thresholds)
    # a late rising D must leave the stored low alone: no output edge, the low held with no glitch
    assert s.cross is None and s.stay[0] == 0
    assert s.waves["D"][0] == (0, 0, 0) and s.waves["D"][-1][2] == 1
    assert "vstay max v(q)" in block["simulate"]
    fall = _blocks(dfrtp, "D_hold_rising", "fall_constraint", kit_liberty.thresholds)[0]
    assert fall.stay[0] == 1 and fall.waves["D"][0] == (0, 0, 1)


def test_setup_data_moves_before_the_clock(dfrtp, kit_liberty):
    s, _ = _blocks(dfrtp, "D_setup_rising", "rise_constraint", kit_liberty.thresholds)
    ramp = kit_liberty.thresholds.ramp_time(0.0531329)
    (a0, b0, l0), (a1, b1, l1) = s.waves["D"][-2:]
    tc50 = s.cross[3]
    x = 0.05
    # the data ramp's 50% point lies x before the clock's, and the ramp lasts slew / 0.6
    assert ((a0 + b0 * x) + (a1 + b1 * x)) / 2 == pytest.approx(tc50 - x)
    assert (a1 - a0) == pytest.approx(ramp) and (l0, l1) == (0, 1)


def test_gate_setup_of_a_falling_enable_uses_the_glitch_rule(kit_liberty):
    spec = load(CELLS / "dlclkp_1.toml")
    c = next(c for c in spec.constraints if c.name == "GATE_setup_rising")
    s = C.scenario(spec, c, "fall_constraint", 0.01, 0.01, kit_liberty.thresholds)
    assert s.cross is None and s.stay[0] == 0
    s = C.scenario(spec, c, "rise_constraint", 0.01, 0.01, kit_liberty.thresholds)
    assert s.cross[0] == "rise" and s.hold_until is not None


@pytest.mark.parametrize("table, late_edge, held", [("rise_constraint", (0, 1), 0),
                                                    ("fall_constraint", (1, 0), 1)])
def test_hold_table_moves_the_data_the_named_way(dfrtp, kit_liberty, table, late_edge, held):
    c = next(c for c in dfrtp.constraints if c.name == "D_hold_rising")
    s = C.scenario(dfrtp, c, table, 0.01, 0.01, kit_liberty.thresholds)
    (_, _, before), (_, _, after) = s.waves["D"][-2:]
    assert (before, after) == late_edge and s.cross is None and s.stay[0] == held


def test_select_hold_keeps_the_stored_level(kit_liberty):
    spec = load(CELLS / "sdfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "SCE_hold_rising")
    for captured in (0, 1):
        s = C.scenario(spec, c, "rise_constraint", 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
        assert s.cross is None and s.stay[0] == captured
    setup = next(c for c in spec.constraints if c.name == "SCE_setup_rising")
    s = C.scenario(spec, setup, "rise_constraint", 0.01, 0.01, kit_liberty.thresholds, {"captured": 1})
    assert s.cross[0] == "rise"


def test_margin_that_cannot_be_computed_fails(tmp_path):
    # an undefined vector leaves m at its sentinel and ngspice prints an error, which stops the job
    with pytest.raises(SpiceError, match="ngspice reported"):
        _search(tmp_path, ["nosuchvector + 0 * x"], 0.0)


# ---------------------------------------------------------------------------
# real points on the extracted netlists
# ---------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases" / "constraint"


def _real_point(tmp_path, spec, name, table, point, corner, kit, thresholds):
    c = next(c for c in spec.constraints if c.name == name)
    setup = C.setup_for(spec, c, table, corner, kit, thresholds)
    item = C.search(setup, [point], Runner(tmp_path, 1), "real")
    return C.table_values(setup, item)[(point.related, point.constrained)][table], item


def test_real_setup_point_resolves(tmp_path, dfrtp, kit, kit_liberty, corner, real_ngspice):
    value, item = _real_point(tmp_path, dfrtp, "D_setup_rising", "rise_constraint", C.Point(0.5, 0.5), corner, kit,
                              kit_liberty.thresholds)
    # a session's first point, so it starts from the scenario's guess
    assert item.values["p0_width"] < C.TOLERANCE_PS * 1e-12 and item.values["p0_runs"] <= C.FIRST_RUNS
    assert 0.0 < value < 0.5


def test_point_that_stopped_a_build_resolves(tmp_path, kit, kit_liberty, corner, real_ngspice):
    case = tomllib.loads((CASES / "sdfxtp_1_d_setup_rise.toml").read_text())
    assert case["corner"] == corner.name
    spec = load(CELLS / f"{case['spec']}.toml")
    point = C.Point(case["related"], case["constrained"])
    value, item = _real_point(tmp_path, spec, case["constraint"], case["table"], point, corner, kit,
                              kit_liberty.thresholds)
    assert item.values["p0_width"] < C.TOLERANCE_PS * 1e-12
    assert "timestep too small" not in (item.folder / "ngspice.log").read_text().lower()
    # the clock corner reaches ngspice exactly as computed, less the run's start
    assert f"{case['clock_start']:.17g} - t0" in item.deck


# ---------------------------------------------------------------------------
# Liberty groups and the off-grid bench
# ---------------------------------------------------------------------------



def _result(dfrtp, name, table, index_2=True):
    c = next(c for c in dfrtp.constraints if c.name == name)
    values = [[0.011, 0.012, 0.013], [0.021, 0.022, 0.024]] if index_2 else [0.31, 0.42, 0.55]
    return C.ConstraintResult(dfrtp.cell, c, table, [0.01, 0.5], [0.01, 0.5, 1.5] if index_2 else None, values) \
        if index_2 else C.ConstraintResult(dfrtp.cell, c, table, [0.01, 0.5, 1.5], None, values)


def test_groups_parse_and_keep_their_axes(dfrtp):
    results = [_result(dfrtp, "D_setup_rising", "fall_constraint"), _result(dfrtp, "D_setup_rising", "rise_constraint"),
               _result(dfrtp, "CLK_min_pulse_width", "rise_constraint", index_2=False)]
    text = "\n".join(groups.pin_lines("D", results) + groups.pin_lines("CLK", results))
    header = "\n".join(groups.template_lines(text))
    library = parse_liberty(f"library (x) {{\n{header}\ncell (c) {{\npin (D) {{\n{text}\n}}\n}}\n}}\n")
    timing = library.get_group("cell", "c").get_group("pin", "D").get_groups("timing")
    assert [str(t["timing_type"]).strip('"') for t in timing] == ["setup_rising", "min_pulse_width"]
    rise = timing[0].get_group("rise_constraint")
    assert rise.get_array("values").tolist() == [[0.011, 0.012, 0.013], [0.021, 0.022, 0.024]]
    assert rise.get_array("index_1").ravel().tolist() == [0.01, 0.5]
    # rise before fall inside one group, and the pulse table has one axis
    assert [g.group_name for g in timing[0].groups] == ["rise_constraint", "fall_constraint"]
    assert timing[1].get_group("rise_constraint").get_array("values").ravel().tolist() == [0.31, 0.42, 0.55]
    assert 'related_output_pin : "Q"' in text
    assert "constraint_template_2x3" in header and "pulse_template_3" in header


def test_off_grid_point_lies_inside_the_widest_interval():
    assert bench.off_grid([0.01, 0.5, 1.5]) == pytest.approx(0.5 + 0.37)
    assert bench.off_grid([0.01, 1.0, 1.5]) == pytest.approx(0.01 + 0.37 * 0.99)
    # never a refinement midpoint
    assert bench.off_grid([0.0, 1.0]) != 0.5


def test_bench_reads_every_constraint_table(tmp_path, dfrtp):
    results = [_result(dfrtp, "D_setup_rising", "rise_constraint"),
               _result(dfrtp, "CLK_min_pulse_width", "rise_constraint", index_2=False)]
    text = "\n".join(groups.pin_lines("D", results[:1]) + groups.pin_lines("CLK", results[1:]))
    path = tmp_path / "small.lib"
    path.write_text(f"library (x) {{\n{chr(10).join(groups.template_lines(text))}\n"
                    f'cell ("{dfrtp.cell}") {{\npin (D) {{\n{text}\n}}\n}}\n}}\n')
    tables = bench.read_tables(path, [dfrtp.cell])
    index_1, index_2, values = tables[(dfrtp.cell, "D", "CLK", "setup_rising", "rise_constraint")]
    assert index_2 == [0.01, 0.5, 1.5] and values.tolist()[1] == [0.021, 0.022, 0.024]
    index_1, index_2, values = tables[(dfrtp.cell, "D", "CLK", "min_pulse_width", "rise_constraint")]
    assert index_2 is None and values.tolist() == [0.31, 0.42, 0.55]


def test_bench_refuses_a_garbled_library(tmp_path, dfrtp):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (")
    with pytest.raises(bench.BenchError, match="does not parse"):
        bench.read_tables(path, [dfrtp.cell])


SMALL_LIBRARY = """library (x) {
  cell ("sky130_fd_sc_hd__dfrtp_2") {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("ROW_ONE", "0.021, 0.022, 0.024");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("row, reason", [("0.011, , 0.013", "an empty entry"), (", 0.012, 0.013", "an empty entry"),
                                         ("0.011, 0.012, x", "an entry that is not a number")])
def test_bench_refuses_a_table_with_a_bad_entry(tmp_path, dfrtp, row, reason):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY.replace("ROW_ONE", row))
    with pytest.raises(bench.BenchError, match=f"sky130_fd_sc_hd__dfrtp_2 pin D setup_rising rise_constraint: "
                                               f"values has {reason}"):
        bench.read_tables(path, [dfrtp.cell])


def test_bench_reads_the_small_library_whole(tmp_path, dfrtp):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY.replace("ROW_ONE", "0.011, 0.012, 0.013"))
    _, _, values = bench.read_tables(path, [dfrtp.cell])[(dfrtp.cell, "D", "CLK", "setup_rising", "rise_constraint")]
    assert values.tolist() == [[0.011, 0.012, 0.013], [0.021, 0.022, 0.024]]


def test_bench_refuses_a_missing_library(tmp_path, dfrtp):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_tables(tmp_path / "none.lib", [dfrtp.cell])


POINTS = Path(__file__).resolve().parent / "cases" / "constraint" / "bench_points.toml"

POINT = """[[point]]
cell        = "sky130_fd_sc_hd__dfrtp_2"
constraint  = "D_setup_rising"
table       = "rise_constraint"
corner      = "tt_025C_1v80"
related     = 0.3
constrained = 0.2
about       = "a point"
"""


def test_bench_reads_the_committed_fixed_points():
    assert bench.fixed_points(POINTS, "tt_125C_1v80") == [
        ("sky130_fd_sc_hd__edfxtp_1", "DE_setup_rising", "rise_constraint", 1.25, 1.0)]
    assert bench.fixed_points(POINTS, "tt_025C_1v80") == [
        ("sky130_fd_sc_hd__dfrtp_2", "RESET_B_recovery_rising", "rise_constraint", 0.625, 1.25),
        ("sky130_fd_sc_hd__dfrtp_2", "D_hold_rising", "fall_constraint", 0.07125, 0.07125)]


@pytest.mark.parametrize("text, reason", [
    ("[[point]\ncell = 1", r"points\.toml: Expected"),
    ("", "holds no \\[\\[point\\]\\] entries"),
    ("extra = 1\n" + POINT, "holds no \\[\\[point\\]\\] entries, or keys beside them"),
    (POINT.replace('table       = "rise_constraint"\n', ""), "point 1: missing table"),
    (POINT.replace("about", "reason"), "point 1: unknown reason; missing about"),
    (POINT.replace("tt_025C_1v80", "nokit_025C"), "point 1: unknown corner 'nokit_025C'"),
    (POINT.replace("0.3\n", "0\n"), "slews must be positive numbers in ns"),
    (POINT.replace("0.2\n", "true\n"), "slews must be positive numbers in ns"),
    (POINT.replace("0.2\n", '"0.2"\n'), "slews must be positive numbers in ns")],
    ids=["garbled", "empty", "key beside", "missing key", "unknown key", "wrong corner", "zero slew", "boolean slew",
         "quoted slew"])
def test_bench_refuses_bad_fixed_points(tmp_path, text, reason):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=reason):
        bench.fixed_points(path, "tt_025C_1v80")


def test_bench_refuses_missing_fixed_points(tmp_path):
    with pytest.raises(bench.BenchError, match=r"none\.toml: No such file"):
        bench.fixed_points(tmp_path / "none.toml", "tt_025C_1v80")


@pytest.mark.parametrize("point, reason", [
    (("sky130_fd_sc_hd__dfrtp_2", "D_setup_rising", "rise_constraint", 0.51, 0.2), "lies off the written grid"),
    (("sky130_fd_sc_hd__dfrtp_2", "D_setup_rising", "rise_constraint", 0.3, 1.51), "lies off the written grid"),
    (("sky130_fd_sc_hd__dfrtp_2", "D_setup_rising", "rise_constraint", 0.3, None), "names an axis the table lacks"),
    (("sky130_fd_sc_hd__dfrtp_2", "D_setup_falling", "rise_constraint", 0.3, 0.2), "no cell specification given"),
    (("sky130_fd_sc_hd__edfxtp_1", "D_setup_rising", "rise_constraint", 0.3, 0.2), "no cell specification given")],
    ids=["related past the last index", "constrained past the last index", "no constrained slew",
         "unknown constraint", "cell not given"])
def test_bench_refuses_a_fixed_point_it_cannot_judge(tmp_path, dfrtp, point, reason):
    # fixed points are judged first, so the small library's missing tables are never reached
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY.replace("ROW_ONE", "0.011, 0.012, 0.013"))
    with pytest.raises(bench.BenchError, match=reason):
        bench.run_bench(path, [CELLS / "dfrtp_2.toml"], "tt_025C_1v80", tmp_path / "run", "models.sp",
                        "netlist.sp", 1, [point])


def test_bench_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["cells/dfrtp_2.toml"]) == 2
    assert "signoff runs this bench" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# select pins and the latch
# ---------------------------------------------------------------------------

def _levels_at(wave, t):
    """Level of a wave's corners at time t (ns), for x = 0."""
    level = wave[0][2]
    for a, b, value in wave:
        if a <= t:
            level = value
    return level


@pytest.mark.parametrize("table, captured, stays", [("rise_constraint", 1, False), ("rise_constraint", 0, False),
                                                    ("fall_constraint", 1, True), ("fall_constraint", 0, True)])
def test_data_enable_setup_states(kit_liberty, table, captured, stays):
    spec = load(CELLS / "edfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "DE_setup_rising")
    s = C.scenario(spec, c, table, 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
    clock_edge = s.waves["CLK"][-1][0]
    # at the measured edge D holds the captured level only where DE then picks it
    d_at_edge = _levels_at(s.waves["D"], clock_edge)
    if stays:
        assert s.stay[0] == captured and d_at_edge == 1 - captured
    else:
        assert s.cross[0] == ("rise" if captured else "fall") and d_at_edge == captured


def test_data_enable_flows_search_both_captured_levels():
    spec = load(CELLS / "edfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "DE_hold_rising")
    assert [state["captured"] for state in c.states] == [0, 1]


@pytest.mark.parametrize("table, captured", [("rise_constraint", 1), ("fall_constraint", 0)])
def test_scan_enable_setup_picks_scan_data_when_rising(kit_liberty, table, captured):
    spec = load(CELLS / "sdfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "SCE_setup_rising")
    s = C.scenario(spec, c, table, 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
    edge = s.waves["CLK"][-1][0]
    picked = "SCD" if table == "rise_constraint" else "D"
    other = "D" if picked == "SCD" else "SCD"
    assert _levels_at(s.waves[picked], edge) == captured and _levels_at(s.waves[other], edge) == 1 - captured


@pytest.mark.parametrize("kind, table, rule", [("setup", "rise_constraint", "cross"), ("hold", "fall_constraint", "stay")])
def test_latch_data_against_the_closing_enable(kit_liberty, kind, table, rule):
    spec = load(CELLS / "dlxtn_1.toml")
    c = next(c for c in spec.constraints if c.name == f"D_{kind}_rising")
    s = C.scenario(spec, c, table, 0.01, 0.01, kit_liberty.thresholds)
    # GATE_N rises to close the latch
    assert [level for _, _, level in s.waves["GATE_N"]][-2:] == [0, 1]
    if rule == "cross":
        assert s.cross[1] == "D" and s.cross[4] == -1
    else:
        assert s.stay[0] == 1


def test_bracket_widens_downwards_when_both_ends_pass(tmp_path):
    # the guess lies 400 ps above the boundary, so both first ends pass and the bracket must widen down
    result, item = _search(tmp_path, ["tanh((x + 250e-12) / 20e-12)"], 0.15)
    assert _values(result)[0] == pytest.approx(-0.25, abs=C.TOLERANCE_PS * 1e-3)


def test_bracket_widens_upwards_when_both_ends_fail(tmp_path):
    result, item = _search(tmp_path, ["tanh((x - 450e-12) / 20e-12)"], 0.0)
    assert _values(result)[0] == pytest.approx(0.45, abs=C.TOLERANCE_PS * 1e-3)


# ---------------------------------------------------------------------------
# the design review's R1 case against the committed library
# ---------------------------------------------------------------------------

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "tt_025C_1v80" / "uvula_ladder__tt_025C_1v80.lib"


def test_r1_setup_between_grid_points(tmp_path, dfrtp, kit, kit_liberty, corner):
    """dfrtp_2 D setup at CLK slew 0.255 ns and D slew 0.01 ns: the written table against a direct search."""
    index_1, index_2, values = bench.read_tables(LIBRARY, [dfrtp.cell])[
        (dfrtp.cell, "D", "CLK", "setup_rising", "rise_constraint")]
    stated = lookup(index_1, index_2, values, 0.255, 0.01)
    c = next(c for c in dfrtp.constraints if c.name == "D_setup_rising")
    point = C.Point(0.255, 0.01)
    setup = C.setup_for(dfrtp, c, "rise_constraint", corner, kit, kit_liberty.thresholds)
    item = C.search(setup, [point], Runner(tmp_path, 1), "r1")
    direct = C.table_values(setup, item)[(0.255, 0.01)]["rise_constraint"]
    # the 3 by 3 kit grid alone misses here by about 12 ps (design review R1)
    assert abs(stated - direct) <= max(0.05 * abs(direct), 0.002), (stated, direct)


def test_points_snake_through_the_grid():
    points = {(0.5, 0.01), (0.01, 0.5), (0.01, 0.01), (0.5, 0.5), (1.5, 0.01), (1.5, 0.5)}
    assert C.snake(points) == [(0.01, 0.01), (0.01, 0.5), (0.5, 0.5), (0.5, 0.01), (1.5, 0.01), (1.5, 0.5)]
    assert C.snake({(0.5, None), (0.01, None)}) == [(0.01, None), (0.5, None)]


def test_pulse_floor_reached_after_widening(tmp_path):
    # the guess lies above the floor, so the bracket widens below it and the floor itself must be simulated
    result, item = _search(tmp_path, ["1 + 0 * x"], 0.35, x_min_ns=0.2227, x_max_ns=3.0, floor=True)
    assert _values(result)[0] == pytest.approx(0.2227, abs=1e-9)
    # one run above the floor, then the floor itself
    assert item.values["p0_runs"] == 2


def test_listed_misses_read_the_pending_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# key reason\nmiss:dfrtp_2:D_setup_rising:rise_constraint  misses its bound\n\n"
                       "cells:x  not built\n")
    assert bench.listed_misses(pending) == {"miss:dfrtp_2:D_setup_rising:rise_constraint", "cells:x"}
    assert bench.listed_misses(tmp_path / "none") == set()


# ---------------------------------------------------------------------------
# start predicted from searched points on either side
# ---------------------------------------------------------------------------

def test_prediction_between_points_of_one_line():
    known = {(0.01, 0.01): 0.10, (0.01, 0.5): 0.20, (0.5, 0.01): 0.40, (0.5, 0.5): 0.70}
    # a midpoint of the related axis lies between two rows on its column
    assert C.between(known, (0.255, 0.01)) == pytest.approx(0.25)
    # a midpoint of the constrained axis, on its row
    assert C.between(known, (0.5, 0.255)) == pytest.approx(0.55)
    # off the grid in both axes no line holds a pair, so nothing is predicted
    assert C.between(known, (0.3, 0.3)) is None
    # outside the searched range on every line
    assert C.between(known, (1.5, 0.01)) is None


@pytest.mark.parametrize("order", [1, -1])
def test_prediction_takes_the_closer_pair(order):
    # the column pair spans 0.49 ns, the row pair 0.2 ns: the row wins in either insertion order
    items = [((0.01, 0.3), 0.10), ((0.5, 0.3), 0.90), ((0.2, 0.1), 0.30), ((0.2, 0.5), 0.50)][::order]
    known = dict(items)
    assert C.between(known, (0.2, 0.3)) == pytest.approx(0.40)


def test_prediction_on_a_pulse_axis():
    known = {(0.01, None): 0.17, (0.5, None): 0.5, (1.5, None): 1.5}
    assert C.between(known, (1.0, None)) == pytest.approx(1.0)
    assert C.between(known, (0.255, None)) == pytest.approx(0.17 + 0.33 * 0.245 / 0.49)


def test_prediction_starts_the_search(dfrtp, kit_liberty):
    c = next(c for c in dfrtp.constraints if c.name == "D_hold_rising")
    s = C.scenario(dfrtp, c, "rise_constraint", 0.01, 0.01, kit_liberty.thresholds)
    block = C.point_blocks(s, kit_liberty.thresholds, 1.8, "q", "p0", 5e-3, predict=-0.04)
    assert block["predict"].splitlines()[0] == "let x0 = -4.000000000e-11"
    assert "no prediction" in C.point_blocks(s, kit_liberty.thresholds, 1.8, "q", "p0", 5e-3)["predict"]


@pytest.mark.parametrize("offset_ps", [-1.5, 1.5])
def test_no_edge_search_from_an_interpolated_start(tmp_path, offset_ps):
    # a prediction within the 2 ps half bracket closes in two ends and four halvings
    result, item = _search(tmp_path, [_plateaus(160.0)], 0.0, edge=False, predictions=[0.16 + offset_ps * 1e-3])
    assert 0.16 <= _values(result)[0] < 0.16 + C.TOLERANCE_PS * 1e-3
    assert item.values["p0_runs"] <= 7


def test_enable_hold_into_the_kept_state_intends_an_edge(kit_liberty):
    # DE falling after the clock hands over to the stored level, so the flop must first store the
    # other level; held equal, the check could never fail (edfxtp_1 searched to the end of its range)
    spec = load(CELLS / "edfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "DE_hold_rising")
    for captured in (0, 1):
        fall = C.scenario(spec, c, "fall_constraint", 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
        assert fall.cross is not None and fall.stay is None
        assert fall.waves["D"][-1][2] == captured
        rise = C.scenario(spec, c, "rise_constraint", 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
        assert rise.cross is None and rise.stay[0] == captured


# ---------------------------------------------------------------------------
# states searched for each table
# ---------------------------------------------------------------------------

def test_hold_is_searched_from_either_stored_level(dfrtp, kit_liberty):
    c = next(c for c in dfrtp.constraints if c.name == "D_hold_rising")
    states = C.search_states(c)
    assert states == [{"stored": "captured"}, {"stored": "other"}]
    same, other = (C.scenario(dfrtp, c, "fall_constraint", 0.01, 0.01, kit_liberty.thresholds, s) for s in states)
    # the late D fall must leave a stored one alone, or let a one captured over a stored zero stand
    assert same.cross is None and same.stay[0] == 1 and same.waves["D"][0] == (0, 0, 1)
    assert other.cross[0] == "rise" and other.waves["D"][0] == (0, 0, 0) and other.waves["D"][-1][2] == 0


def test_pulse_is_searched_for_either_captured_level(dfrtp, kit_liberty):
    c = next(c for c in dfrtp.constraints if c.name == "CLK_min_pulse_width")
    states = C.search_states(c)
    assert states == [{"captured": 1}, {"captured": 0}]
    one, zero = (C.scenario(dfrtp, c, "rise_constraint", 0.05, None, kit_liberty.thresholds, s) for s in states)
    assert one.cross[0] == "rise" and one.waves["D"][-1][2] == 1
    assert zero.cross[0] == "fall" and zero.waves["D"][0] == (0, 0, 1) and zero.waves["D"][-1][2] == 0


def test_clear_pulse_is_searched_under_either_clock_level(dfrtp, kit_liberty):
    c = next(c for c in dfrtp.constraints if c.name == "RESET_B_min_pulse_width")
    low, high = (C.scenario(dfrtp, c, "fall_constraint", 0.05, None, kit_liberty.thresholds, s)
                 for s in C.search_states(c))
    assert low.waves["CLK"][-1][2] == 0 and high.waves["CLK"][-1][2] == 1


def test_select_that_keeps_the_state_gets_no_second_level(kit_liberty):
    enable = next(c for c in load(CELLS / "edfxtp_1.toml").constraints if c.name == "DE_hold_rising")
    assert C.search_states(enable) == [{"captured": 0}, {"captured": 1}]
    scan = next(c for c in load(CELLS / "sdfxtp_1.toml").constraints if c.name == "SCE_hold_rising")
    assert len(C.search_states(scan)) == 4
    setup = next(c for c in load(CELLS / "sdfxtp_1.toml").constraints if c.name == "SCE_setup_rising")
    assert C.search_states(setup) == [{"captured": 0}, {"captured": 1}]
