# ---------------------------------------------------------------------------
# test_stored_state.py: constraint runs from a stored state
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from uvula.char import constraint as C
from uvula.char.spec import load
from uvula.spice.pool import Runner
from uvula.spice.session import SpiceError

CELLS = Path(__file__).resolve().parents[1] / "cells"


@pytest.fixture(scope="module")
def dfrtp():
    return load(CELLS / "dfrtp_2.toml")


def _constraint(spec, name):
    return next(c for c in spec.constraints if c.name == name)


def _setup(spec, name, table, corner, kit, kit_liberty, state):
    return C.setup_for(spec, _constraint(spec, name), table, corner, kit, kit_liberty.thresholds, state)


# ---------------------------------------------------------------------------
# frame of a run
# ---------------------------------------------------------------------------

def test_run_starts_before_its_first_edge_and_ends_after_its_last(dfrtp, kit_liberty):
    c = _constraint(dfrtp, "D_hold_rising")
    s = C.scenario(dfrtp, c, "rise_constraint", 0.5, 0.5, kit_liberty.thresholds, {"stored": "other"})
    lines = C._bound_lines(s)
    assert f"  let t0 = t0 - {C.LEAD_NS * 1e-9:.6e}" in lines
    # a hold's data moves after the clock at large x, so the end follows the data: last edge plus window
    first, last = C._extremes(s, 0.3)
    clock = [a for a, b, _ in s.waves["CLK"] if b == 0 and a > s.stored_by]
    assert first == pytest.approx(min(clock)) and last > max(clock)
    assert C._extremes(s, s.x_max)[1] - C._extremes(s, 0.0)[1] == pytest.approx(s.x_max)


def test_first_edge_just_too_close_to_the_stored_state_fails(dfrtp, kit_liberty):
    c = _constraint(dfrtp, "CLK_min_pulse_width")
    s = C.scenario(dfrtp, c, "rise_constraint", 0.01, None, kit_liberty.thresholds, {"captured": 1})
    first = C._extremes(s, s.x_min)[0]
    C.frame_check(replace(s, stored_by=first - C.LEAD_NS))
    with pytest.raises(C.ConstraintError, match="less than 0.2 ns after the stored state"):
        C.frame_check(replace(s, stored_by=first - C.LEAD_NS + 0.002))


def test_stored_levels_come_from_the_prefix(dfrtp, kit_liberty):
    c = _constraint(dfrtp, "D_setup_rising")
    s = C.scenario(dfrtp, c, "rise_constraint", 0.5, 0.5, kit_liberty.thresholds)
    # the clock pulse stored a zero, and the data waits low
    assert C.stored_levels(s) == {"CLK": 0, "D": 0} and s.stored_output == 0
    prefix = C.stored_prefix(s)
    assert max(t for t, _ in prefix["CLK"]) < s.stored_by and prefix["D"] == [(0, 0)]


# ---------------------------------------------------------------------------
# stored state
# ---------------------------------------------------------------------------

def _state(voltages, output=0):
    return C.StoredState(("key",), voltages, output, "test state")


@pytest.mark.parametrize("output, reads, fails", [(0, 0.179, False), (0, 0.181, True),
                                                  (1, 1.621, False), (1, 1.619, True)])
def test_stored_level_check_is_ten_percent_of_the_swing(dfrtp, corner, output, reads, fails):
    setup = SimpleNamespace(spec=dfrtp, c=_constraint(dfrtp, "D_setup_rising"), corner=corner)
    session = SimpleNamespace(stored=_state({}, output), scenarios=[SimpleNamespace(stored_output=output)],
                              values={"stored_level": reads}, folder=Path("/run"))
    if fails:
        with pytest.raises(SpiceError, match=f"does not hold the stored level {output}"):
            C.check_stored(setup, session)
    else:
        C.check_stored(setup, session)


def test_stored_state_lacking_a_node_fails(dfrtp, kit, kit_liberty, corner):
    setup = _setup(dfrtp, "D_setup_rising", "rise_constraint", corner, kit, kit_liberty, {})
    nodes = [f"xdut.{n.lower()}" for n in C.decks.subckt_nodes(setup.netlist, dfrtp.cell)]
    full = {**{n: 0.9 for n in nodes}, "q": 0.0}
    C.check_state(setup, _state(full))
    with pytest.raises(C.ConstraintError, match=f"stored state has no voltage for {nodes[3]}"):
        C.check_state(setup, _state({k: v for k, v in full.items() if k != nodes[3]}))
    with pytest.raises(C.ConstraintError, match="stored state has no voltage for q"):
        C.check_state(setup, _state({k: v for k, v in full.items() if k != "q"}))


@pytest.mark.parametrize("volts", [math.nan, math.inf, -0.6, 2.41])
def test_garbled_stored_state_fails(dfrtp, kit, kit_liberty, corner, volts):
    setup = _setup(dfrtp, "D_setup_rising", "rise_constraint", corner, kit, kit_liberty, {})
    nodes = [f"xdut.{n.lower()}" for n in C.decks.subckt_nodes(setup.netlist, dfrtp.cell)]
    state = _state({**{n: 0.9 for n in nodes}, "q": 0.0, nodes[0]: volts})
    with pytest.raises(C.ConstraintError, match=f"{nodes[0]} at {volts}"):
        C.check_state(setup, state)


# ---------------------------------------------------------------------------
# real runs
# ---------------------------------------------------------------------------

def test_state_of_the_other_stored_level_fails(tmp_path, dfrtp, kit, kit_liberty, corner, real_ngspice):
    runner = Runner(tmp_path, 2)
    point = C.Point(0.5, 0.5)
    captured = _setup(dfrtp, "D_hold_rising", "fall_constraint", corner, kit, kit_liberty, {"stored": "captured"})
    other = _setup(dfrtp, "D_hold_rising", "fall_constraint", corner, kit, kit_liberty, {"stored": "other"})
    _, wrong = C.prepare(captured, [point], runner, "captured")
    scenarios, right = C.prepare(other, [point], runner, "other")
    assert right.output == 0 and wrong.output == 1
    session = C.table_session(other, [point], "mixed", (scenarios, wrong))
    # the check reads the log before any search result, so a wrong state is named as such
    with pytest.raises(SpiceError, match=r"stored state \(stored=captured, output 1\) does not hold the stored "
                                         r"level 0 at the first measured edge: q reads 1\.8"):
        runner.run_many([session])


def test_settling_run_that_misses_its_level_fails(tmp_path, dfrtp, kit, kit_liberty, corner, real_ngspice):
    setup = _setup(dfrtp, "D_setup_rising", "rise_constraint", corner, kit, kit_liberty, {})
    s = C.scenario(dfrtp, setup.c, "rise_constraint", 0.5, 0.5, kit_liberty.thresholds)
    # the clock pulse stores a zero, so a settling run told to expect a one must stop
    with pytest.raises(SpiceError, match="the settling run for the stored level 1 leaves q at"):
        C.settle(setup, C.stored_prefix(s), C.settle_until([s]), 1, Runner(tmp_path, 1), "wrong_level")


def test_run_ended_one_step_short_is_unresolved(tmp_path, dfrtp, kit, kit_liberty, corner, real_ngspice):
    runner = Runner(tmp_path, 1)
    setup = _setup(dfrtp, "D_setup_rising", "rise_constraint", corner, kit, kit_liberty, {})
    point = C.Point(0.5, 0.5)
    session = C.table_session(setup, [point], "short", C.prepare(setup, [point], runner, "short"))
    line = next(l for l in session.deck.splitlines() if l.startswith("  tran ") and "$&tstop" in l)
    step = float(line.split()[1])
    session.deck = session.deck.replace(line, f"  let tshort = tstop - {step:.4e}\n"
                                              + line.replace("$&tstop", "$&tshort"))
    runner.run_many([session])
    with pytest.raises(SpiceError, match="search unresolved, a run ended before its settle window did"):
        C.table_values(setup, session)


def test_larger_requirement_is_kept_in_either_order():
    found = {}
    C.keep_larger(found, (0.5, 0.5), {"rise_constraint": 0.10})
    C.keep_larger(found, (0.5, 0.5), {"rise_constraint": 0.12})
    assert found[(0.5, 0.5)]["rise_constraint"] == 0.12
    found = {}
    C.keep_larger(found, (0.5, 0.5), {"rise_constraint": 0.12})
    C.keep_larger(found, (0.5, 0.5), {"rise_constraint": 0.10})
    assert found[(0.5, 0.5)]["rise_constraint"] == 0.12


# ---------------------------------------------------------------------------
# sessions by state time
# ---------------------------------------------------------------------------

def test_points_within_the_band_share_a_session():
    points = ["a", "b", "c"]
    assert C.bands(points, [2.0, 2.0 + C.BAND_NS, 2.5], 40) == [points]
    # just past the band in either direction
    assert C.bands(points, [2.0, 2.0 + C.BAND_NS + 1e-9, 2.5], 40) == [["a"], ["b", "c"]]
    assert C.bands(points, [3.0 + C.BAND_NS + 1e-9, 3.0, 3.5], 40) == [["a"], ["b", "c"]]


def test_session_size_is_a_limit_of_its_own():
    assert C.bands(list("abcde"), [2.0] * 5, 2) == [["a", "b"], ["c", "d"], ["e"]]


def test_state_time_is_the_earliest_of_its_points(dfrtp, kit_liberty):
    c = _constraint(dfrtp, "D_hold_rising")
    fast = C.scenario(dfrtp, c, "fall_constraint", 0.01, 0.01, kit_liberty.thresholds, {"stored": "other"})
    slow = C.scenario(dfrtp, c, "fall_constraint", 1.5, 1.5, kit_liberty.thresholds, {"stored": "other"})
    assert C.point_time(slow) - C.point_time(fast) > 5.0
    assert C.settle_until([fast, slow]) == C.settle_until([slow, fast]) == C.point_time(fast)
    # a prediction moves the time with the run's first edge, and one past the range is held to it
    assert C.point_time(fast, -0.2) == pytest.approx(C.point_time(fast, fast.x_min) - fast.x_min - 0.2)
    assert C.point_time(fast, fast.x_min - 5) == C.point_time(fast, fast.x_min)


def test_runs_idle_from_the_state_time_to_their_first_edge(dfrtp, kit_liberty):
    c = _constraint(dfrtp, "D_setup_rising")
    s = C.scenario(dfrtp, c, "rise_constraint", 0.5, 0.5, kit_liberty.thresholds)
    lines = C._bound_lines(s, start=3.25)
    at = lines.index(f"  let t0 = t0 - {C.LEAD_NS * 1e-9:.6e}")
    start = f"{3.25 * 1e-9:.17g}"
    assert lines[at + 1:at + 4] == [f"  if t0 > {start}", f"    let t0 = {start}", "  end"]
    assert "  if t0 >" not in "\n".join(C._bound_lines(s))
