# ---------------------------------------------------------------------------
# test_breakpoint.py: pulse-width floor breakpoint
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from uvula.char import breakpoint as bp
from uvula.char import constraint as C
from uvula.char.breakpoint import BreakpointError, FloorTest, bracket, estimate, judge, place, ramp_floor
from uvula.char.refine import refine
from uvula.char.spec import load

CELLS = Path(__file__).resolve().parents[1] / "cells"
TABLE = "rise_constraint"
AXIS  = [0.01, 0.5, 1.5]
RAMP  = 0.0005          # ns of ramp time: a breakpoint must lie this close to the kink
SIDE  = 0.6 * 0.00025   # ns of slew between the estimate and each floor test


def floor(s):
    return s / 0.6 + 0.002


class Pulse:
    """A simulate() of searched widths max(intrinsic, floor) that records every slew asked for."""

    def __init__(self, intrinsic):
        self.intrinsic, self.calls = intrinsic, []

    def __call__(self, points):
        self.calls.append([p[0] for p in points])
        return {p: {TABLE: max(self.intrinsic(p[0]), floor(p[0]))} for p in points}

    @property
    def asked(self):
        return [s for call in self.calls for s in call]


def flat(width):
    return lambda s: width


def line(width, slope):
    return lambda s: width + slope * s


def kink_of(width, slope):
    """Slew where width + slope s meets the floor, in ns."""
    return (width - 0.002) / (1 / 0.6 - slope)


def _test(slew, at_floor):
    return FloorTest(slew, floor(slew) + (0.0 if at_floor else 0.01), floor(slew), at_floor)


# ---------------------------------------------------------------------------
# estimate
# ---------------------------------------------------------------------------

def test_floor_and_estimate_by_hand():
    # a 0.03 ns slew is a 0.05 ns ramp; 90 ps meets the floor at 0.6 (90 - 2) ps
    assert ramp_floor(0.03) == pytest.approx(0.052, rel=1e-12)
    assert estimate(0.090) == pytest.approx(0.0528, rel=1e-12)
    for s in (0.01, 0.0531, 1.5):
        assert estimate(ramp_floor(s)) == pytest.approx(s, rel=1e-12)


# ---------------------------------------------------------------------------
# placement on max(intrinsic, floor)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slope, confirmed", [(0.0, True), (0.05, False), (0.3, False)],
                         ids=["flat", "rising", "rising fast"])
def test_breakpoint_lands_at_the_kink(slope, confirmed):
    model = Pulse(line(0.090, slope))
    found = place(AXIS, model, TABLE)
    kink = kink_of(0.090, slope)
    assert found.slew is not None and found.confirmed is confirmed and found.moved is not confirmed
    # compared in ramp time, ns: a slew s is a ramp of s / 0.6
    assert abs(found.slew - kink) / 0.6 <= RAMP
    # the axis, then one pair of floor tests; a moved estimate is not tested again
    assert [len(call) for call in model.calls] == [3, 2]
    below, above = found.tests[-2:]
    assert above.slew - below.slew == pytest.approx(2 * SIDE, rel=1e-9)


def test_flat_width_by_hand():
    found = place(AXIS, Pulse(flat(0.090)), TABLE)
    assert found.slew == 0.0528 and found.estimates == [0.0528] and found.why == "confirmed"
    below, above = found.tests[3:]
    assert (below.slew, above.slew) == (pytest.approx(0.0528 - SIDE), pytest.approx(0.0528 + SIDE))
    assert (below.at_floor, above.at_floor) == (False, True)


@pytest.mark.parametrize("offset, confirmed", [(SIDE - 0.00005, True), (SIDE + 0.00005, False),
                                               (-SIDE + 0.00005, True), (-SIDE - 0.00005, False)])
def test_kink_just_past_each_test(offset, confirmed):
    # 90 ps at 0.01 ns puts the estimate at 0.0528 ns; past 0.02 ns the width sits where the floor meets the
    # kink, 0.05 ps of slew inside or outside a test
    kink = 0.0528 + offset
    found = place(AXIS, Pulse(lambda s: 0.090 if s < 0.02 else floor(kink)), TABLE)
    assert found.confirmed is confirmed
    assert found.moved is not confirmed


def test_estimate_moves_up_by_secant():
    # rising width 0.09 + 0.05 s: the first estimate, 0.6 (90.5 - 2) ps, lies 1.33 ps of slew under the kink,
    # and the secant on the excess over the floor through 0.01 ns and the upper test is exact on a line
    found = place(AXIS, Pulse(line(0.090, 0.05)), TABLE)
    first, moved = found.estimates
    assert first == pytest.approx(0.0531, abs=1e-6)
    assert moved == pytest.approx(kink_of(0.090, 0.05), abs=1e-6) and moved > first + SIDE
    assert found.slew == moved and found.why == "moved up once from 0.0531 ns, not confirmed"


def test_estimate_moves_down_to_the_middle_of_its_bracket():
    # both tests at the floor: the kink lies between 0.01 ns and the lower test, and the middle of that is
    # all the move can know, so it may land far from the kink (here 0.030425 against 0.044746 ns)
    found = place(AXIS, Pulse(line(0.090, -0.3)), TABLE)
    first, moved = found.estimates
    assert first == 0.051 and moved == pytest.approx(0.5 * (0.01 + first - SIDE), abs=1e-6)
    assert found.slew == moved and found.why == "moved down once from 0.051 ns, not confirmed"
    assert 0.01 < moved < kink_of(0.090, -0.3)


def test_secant_outside_its_bracket_takes_the_middle():
    # the width climbs faster than its floor up to the upper test, so the secant has no root ahead
    def width(s):
        return 0.090 + 2.0 * (min(s, 0.06) - 0.01)
    found = place(AXIS, Pulse(width), TABLE)
    first, moved = found.estimates
    assert moved == pytest.approx(0.5 * (first + SIDE + 0.5), abs=1e-6)
    assert found.slew == moved and not found.confirmed


@pytest.mark.parametrize("slope", [0.05, -0.3], ids=["kink above", "kink below"])
def test_move_follows_the_side_indicated(slope):
    found = place(AXIS, Pulse(line(0.090, slope)), TABLE)
    below, above = found.tests[3:5]
    assert judge(below, above) == ("higher" if slope > 0 else "lower")
    first, moved = found.estimates
    assert (moved > first) is (slope > 0)


def test_steep_width_lands_inside_the_grid_bracket():
    # width 0.09 + 1.6 s meets its floor only at 1.32 ns, far above the first estimate; the grid already
    # shows 0.5 ns above the floor, and the secant lands on the kink
    found = place(AXIS, Pulse(line(0.090, 1.6)), TABLE)
    assert found.slew == pytest.approx(kink_of(0.090, 1.6), abs=1e-6) and found.moved


# ---------------------------------------------------------------------------
# tables that get no breakpoint
# ---------------------------------------------------------------------------

def test_never_at_floor_inside_the_axis():
    # 3 ns at every slew stays above the floor of 2.502 ns at 1.5 ns
    model = Pulse(flat(3.0))
    found = place(AXIS, model, TABLE)
    assert found.slew is None and found.why.startswith("above its floor up to the largest slew, 1.5 ns")
    assert model.calls == [AXIS] and found.estimates == []


def test_estimate_beyond_the_last_slew():
    # 2.59 ns at 0.01 ns puts the estimate at 0.6 (2590 - 2) ps = 1.5528 ns, though the falling width is at
    # its floor at 1.5 ns
    model = Pulse(line(2.6, -1.0))
    found = place(AXIS, model, TABLE)
    assert found.slew is None and found.estimates == [pytest.approx(1.5528)]
    assert found.why == "the estimate 1.5528 ns lies beyond the largest slew, 1.5 ns"
    assert model.calls == [AXIS]


def test_at_floor_from_the_smallest_slew():
    model = Pulse(flat(0.001))
    found = place(AXIS, model, TABLE)
    assert found.slew is None and found.why == "at its floor from the smallest slew, 0.01 ns"
    assert model.calls == [AXIS]


def test_disagreeing_floor_tests():
    # at the floor just under 0.0528 ns and above it just over
    def width(s):
        return floor(s) if s < 0.0528 else floor(s) + 0.01 if s < 0.1 else floor(s)
    found = place(AXIS, Pulse(lambda s: max(0.090 if s < 0.02 else 0.0, width(s))), TABLE)
    assert found.slew is None and found.why.startswith("the floor tests disagree")


@pytest.mark.parametrize("slew, placed", [(0.0529, False), (0.05296, True)])
def test_estimate_next_to_an_axis_slew(slew, placed):
    # 0.0528 ns lies 0.1 ps of slew from 0.0529, within one floor test of 0.15 ps, and 0.16 ps from 0.05296
    found = place([0.01, slew, 1.5], Pulse(flat(0.090)), TABLE)
    assert (found.slew == 0.0528) is placed
    if not placed:
        assert found.why == "the estimate 0.0528 ns lies within one floor test of the slew 0.0529 ns on the axis"


def test_full_axis_gets_no_breakpoint():
    model = Pulse(flat(0.090))
    found = place([0.01 * k for k in range(1, 13)], model, TABLE)
    assert found.slew is None and found.why == "the slew axis already holds 12 points" and model.calls == []
    assert place([0.01 * k for k in range(1, 12)], model, TABLE).slew is not None


# ---------------------------------------------------------------------------
# sides and brackets
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("below, above, side", [(False, True, "here"), (True, False, "neither"),
                                                (False, False, "higher"), (True, True, "lower")])
def test_judge(below, above, side):
    assert judge(_test(0.05, below), _test(0.06, above)) == side


def test_judge_refuses_tests_out_of_order():
    with pytest.raises(BreakpointError, match="out of order"):
        judge(_test(0.06, False), _test(0.05, True))


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]], ids=["ascending", "descending"])
def test_bracket_takes_greatest_above_and_least_at(order):
    tests = [_test(0.01, False), _test(0.04, False), _test(0.07, True), _test(0.5, True)]
    assert bracket([tests[k] for k in order]) == (0.04, 0.07)


def test_bracket_of_contradicting_tests():
    assert bracket([_test(0.01, False), _test(0.04, True), _test(0.07, False)]) is None


def test_estimate_reads_the_smallest_slew():
    # unsorted axes, and the smallest slew's width alone sets the estimate
    for axis in ([1.5, 0.01, 0.5], [0.5, 1.5, 0.01]):
        assert place(axis, Pulse(flat(0.090)), TABLE).estimates == [0.0528]


# ---------------------------------------------------------------------------
# garbled input
# ---------------------------------------------------------------------------

def test_missing_width_fails():
    def simulate(points):
        return {p: {TABLE: 0.09} for p in points[1:]}
    with pytest.raises(BreakpointError, match=r"^rise_constraint: no searched width at slew 0\.01 ns$"):
        place(AXIS, simulate, TABLE)


def test_missing_table_fails():
    def simulate(points):
        return {p: {"fall_constraint": 0.09} for p in points}
    with pytest.raises(BreakpointError, match="no searched width"):
        place(AXIS, simulate, TABLE)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.09"])
def test_width_not_a_number_fails(value):
    def simulate(points):
        return {p: {TABLE: value} for p in points}
    with pytest.raises(BreakpointError, match="is not a number"):
        place(AXIS, simulate, TABLE)


def test_width_below_its_floor_fails():
    # 1 fs under the floor is still the floor; 2 fs is not
    assert place(AXIS, lambda points: {p: {TABLE: floor(p[0]) - 0.9e-6} for p in points}, TABLE).slew is None
    with pytest.raises(BreakpointError, match="lies below its ramp floor"):
        place(AXIS, lambda points: {p: {TABLE: floor(p[0]) - 2e-6} for p in points}, TABLE)


@pytest.mark.parametrize("axis", [[0.01], [0.01, 0.01, 0.5]])
def test_bad_axis_fails(axis):
    with pytest.raises(BreakpointError, match="needs two or more distinct slews"):
        place(axis, Pulse(flat(0.090)), TABLE)


# ---------------------------------------------------------------------------
# in the constraint flow
# ---------------------------------------------------------------------------

class PulseRunner:
    """Fills each constraint session as the deck would, from an analytic intrinsic width in ns."""

    def __init__(self, folder, intrinsic):
        self.folder, self.intrinsic, self.slews = folder, intrinsic, []

    def run_many(self, sessions):
        for session in sessions:
            values = {}
            if not hasattr(session, "points"):
                # a settling run: every node mid-rail, the output at its stored level
                values = {name: 0.9 for name in session.expected}
                values.update({f"b{j}_out": volts for j, volts in enumerate(session.outputs)})
                session.values, session.folder = values, self.folder
                continue
            for k, (point, s) in enumerate(zip(session.points, session.scenarios)):
                self.slews.append(point.related)
                width = self.intrinsic(point.related)
                if width <= s.x_min:
                    found = {"value": s.x_min * 1e-9, "width": 0.0, "phase": 3}
                else:
                    found = {"value": width * 1e-9, "width": 0.2e-12, "phase": 2}
                values.update({f"p{k}_{name}": v for name, v in {**found, "runs": 6, "relaxed": 1.0}.items()})
            session.values, session.folder = values, self.folder
        return sessions


def _pulse():
    spec = load(CELLS / "dfrtp_2.toml")
    c = next(c for c in spec.constraints if c.kind == "pulse" and c.pin == "CLK")
    return spec, c


def test_flow_places_the_breakpoint(tmp_path, corner, kit, kit_liberty):
    spec, c = _pulse()
    runner = PulseRunner(tmp_path, flat(0.090))
    result = C.constraint_flow(spec, c, TABLE, corner, kit, kit_liberty.thresholds, AXIS, None, runner)
    record = result.refinement["breakpoint"]
    assert record["slew"] == 0.0528 and record["confirmed"] and not record["moved"]
    assert result.index_1 == [0.01, 0.0528, 0.5, 1.5] and result.index_2 is None
    assert result.refinement["points"] == [4, 0] and result.refinement["kit_points"] == [3, 0]
    assert result.refinement["added_related"] == [] and result.refinement["passed"]
    assert result.values == pytest.approx([0.090, floor(0.0528), floor(0.5), floor(1.5)], rel=1e-9)
    # the axis, the two floor tests, the breakpoint, then the three midpoints, each searched once
    # each slew is searched once in each of the two states (capturing a one and a zero)
    assert len(set(runner.slews)) == 3 + 2 + 1 + 3 and len(runner.slews) == 2 * (3 + 2 + 1 + 3)


def test_same_table_without_breakpoint_misses():
    # the kink at 0.0528 ns is still off every midpoint after four rounds
    def simulate(points):
        return {p: {TABLE: max(0.090, floor(p[0]))} for p in points}
    refined = refine(AXIS, C.ONE_AXIS, simulate, [TABLE])
    assert not refined.passed and len(refined.added_1) == 4


def test_flow_records_no_breakpoint_and_why(tmp_path, corner, kit, kit_liberty):
    spec, c = _pulse()
    runner = PulseRunner(tmp_path, flat(3.0))
    result = C.constraint_flow(spec, c, TABLE, corner, kit, kit_liberty.thresholds, AXIS, None, runner)
    record = result.refinement["breakpoint"]
    assert record["slew"] is None and record["why"].startswith("above its floor up to the largest slew")
    assert result.index_1 == AXIS


def test_flow_on_a_fixed_grid(tmp_path, corner, kit, kit_liberty):
    spec, c = _pulse()
    runner = PulseRunner(tmp_path, flat(0.090))
    grid = [0.01, 0.0528, 0.5, 1.5]
    result = C.constraint_flow(spec, c, TABLE, corner, kit, kit_liberty.thresholds, grid, None, runner, fixed=True)
    assert sorted(set(runner.slews)) == grid and len(runner.slews) == 2 * len(grid)
    assert result.index_1 == grid and result.refinement["fixed"] and result.refinement["worst"] == {}
    assert result.refinement["passed"] and result.refinement["breakpoint"]["slew"] is None


def test_flow_refuses_a_scenario_without_its_floor(tmp_path, corner, kit, kit_liberty, monkeypatch):
    spec, c = _pulse()
    built = C.scenario

    def unfloored(*args, **kwargs):
        s = built(*args, **kwargs)
        s.floor = False
        return s
    monkeypatch.setattr(C, "scenario", unfloored)
    runner = PulseRunner(tmp_path, flat(0.090))
    with pytest.raises(C.ConstraintError, match="shortest pulse is not its ramp floor"):
        C.constraint_flow(spec, c, TABLE, corner, kit, kit_liberty.thresholds, AXIS, None, runner)
    assert runner.slews == []


def test_module_constants():
    # the floor tests lie one search tolerance of ramp time either side
    assert bp.SIDE_NS * 1e3 == C.TOLERANCE_PS
