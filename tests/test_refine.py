# ---------------------------------------------------------------------------
# test_refine.py: grid refinement of arcs and tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from uvula.char.build import arc_flow, miss_of
from uvula.char.delay import FRACTIONS, ArcResult
from uvula.char.refine import CAP, ROUNDS, Refined, RefineError, bound, refine
from uvula.char.spec import load
from uvula.liberty.table import lookup

CELLS   = Path(__file__).resolve().parent.parent / "cells"
NS      = 1e-9
VDD     = 1.8
AXIS_1  = [0.01, 0.1, 0.5, 1.5]
AXIS_2  = [0.001, 0.01, 0.05, 0.2]
TABLES  = ("cell_rise", "rise_transition")
AXIS_11 = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.5]
AXIS_12 = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5]


# ---------------------------------------------------------------------------
# refinement
# ---------------------------------------------------------------------------

def plane(x, y):
    # bilinear, so midpoints interpolate exactly
    return 0.2 + 0.3 * x + 2.0 * y + 1.5 * x * y


def bent(axis, low, high, k, base=plane):
    """base with a kink of slope k at the midpoint of one interval of one axis."""
    middle = 0.5 * (low + high)

    def f(x, y):
        return base(x, y) + k * max(0.0, (x if axis == 1 else y) - middle)
    return f


class Model:
    """A simulate() over analytic tables that records every point asked for."""

    def __init__(self, cell_rise, rise_transition=None):
        self.functions = {"cell_rise": cell_rise,
                          "rise_transition": rise_transition or (lambda x, y: 0.05 + 0.4 * x + 4.0 * y)}
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return {p: {t: f(*p) for t, f in self.functions.items()} for p in points}

    @property
    def asked(self):
        return [p for call in self.calls for p in call]


def test_bound():
    assert bound(0.04) == pytest.approx(0.002, rel=1e-12)
    assert bound(0.041) == pytest.approx(0.00205, rel=1e-12)
    assert bound(0.039) == 0.002 and bound(0.0) == 0.002
    assert bound(-0.1) == pytest.approx(0.005, rel=1e-12)


def test_smooth_gains_nothing():
    model = Model(plane)
    result = refine(AXIS_1, AXIS_2, model, TABLES)
    assert (result.index_1, result.index_2) == (AXIS_1, AXIS_2)
    assert result.added_1 == [] and result.added_2 == []
    assert result.passed
    # the grid, then every interval midpoint at every grid value of the other axis and every cell centre, once
    assert [len(call) for call in model.calls] == [16, 3 * 4 + 4 * 3 + 3 * 3]
    assert result.simulated == 49 and len(set(model.asked)) == 49
    assert all(miss.ratio < 1e-9 for miss in result.worst.values())


def test_tables_slew_by_load():
    result = refine(AXIS_1, AXIS_2, Model(plane), TABLES)
    table = result.table("cell_rise")
    assert table.shape == (4, 4)
    assert table[3, 0] == pytest.approx(plane(1.5, 0.001)) and table[0, 3] == pytest.approx(plane(0.01, 0.2))


BENDS = [(1, 0.1, 0.5, 1.0, 0.3), (2, 0.01, 0.05, 10.0, 0.03)]


@pytest.mark.parametrize("axis, low, high, k, middle", BENDS, ids=["slew", "load"])
def test_bend_gains_its_midpoint_only(axis, low, high, k, middle):
    model = Model(bent(axis, low, high, k))
    result = refine(AXIS_1, AXIS_2, model, TABLES)
    added = result.added_1 if axis == 1 else result.added_2
    other = result.added_2 if axis == 1 else result.added_1
    assert added == [pytest.approx(middle)] and other == []
    assert result.passed
    assert all(miss.ratio < 1e-9 for miss in result.worst.values())
    # grid, midpoints and centres (the new grid line is among them), then the two new halves' midpoints at
    # the four values of the other axis and the centres of their six cells; the other axis's midpoints
    # along the new line are the old centres
    assert [len(call) for call in model.calls] == [16, 33, 8 + 3 + 3]
    axis_values = result.index_1 if axis == 1 else result.index_2
    assert len(axis_values) == 5 and axis_values[2] == pytest.approx(middle)


@pytest.mark.parametrize("ratio, gained", [(0.51, True), (0.49, False)])
def test_bend_just_past_half_bound(ratio, gained):
    # the error at (0.3, y) is 0.1 k for every y; the bound is least at the least value, 5% of plane(0.3, 0.001)
    k = ratio * 0.05 * plane(0.3, 0.001) / 0.1
    result = refine(AXIS_1, AXIS_2, Model(bent(1, 0.1, 0.5, k)), TABLES)
    assert (result.added_1 == [pytest.approx(0.3)]) is gained
    assert result.passed


def _small(x, y):
    return 0.01 + 0.001 * x + 0.01 * y


@pytest.mark.parametrize("error, gained", [(0.0011, True), (0.0009, False)])
def test_floor_of_two_picoseconds(error, gained):
    # values near 0.01 ns, so 5% would be 0.5 ps and the 2 ps floor decides
    result = refine(AXIS_1, AXIS_2, Model(bent(1, 0.1, 0.5, error / 0.1, base=_small)), TABLES)
    assert (result.added_1 == [pytest.approx(0.3)]) is gained
    assert result.passed


def test_bend_over_cap_misses():
    k = 1.0
    result = refine(AXIS_1, AXIS_2, Model(bent(1, 0.1, 0.5, k)), TABLES, rounds=2, cap=4)
    assert not result.passed
    assert result.index_1 == AXIS_1 and result.added_1 == [] and result.added_2 == []
    miss = result.worst["cell_rise"]
    # hand value: the kink at 0.3 lifts the straight line from 0 to 0.2 k by 0.1 k at its middle
    assert miss.error_ns == pytest.approx(0.1 * k, rel=1e-9)
    assert miss.point == (pytest.approx(0.3), 0.001)
    assert miss.ratio == pytest.approx(0.1 * k / (0.05 * plane(0.3, 0.001)), rel=1e-9)
    assert result.worst["rise_transition"].ratio < 1e-9


@pytest.mark.parametrize("ratio, passed", [(1.01, False), (0.99, True)])
def test_pass_just_past_bound(ratio, passed):
    k = ratio * 0.05 * plane(0.3, 0.001) / 0.1
    result = refine(AXIS_1, AXIS_2, Model(bent(1, 0.1, 0.5, k)), TABLES, rounds=2, cap=4)
    assert result.passed is passed
    assert result.worst["cell_rise"].ratio == pytest.approx(ratio, rel=1e-9)


def test_bend_off_midpoints_misses_after_rounds():
    # a kink at 0.16 never lands on a midpoint: 0.3 is added, and [0.1, 0.3] still misses by
    # 0.07 - 0.04 = 0.03 ns at 0.2
    def f(x, y):
        return plane(x, y) + max(0.0, x - 0.16)
    result = refine(AXIS_1, AXIS_2, Model(f), TABLES, rounds=1)
    assert result.added_1 == [pytest.approx(0.3)] and result.added_2 == []
    assert not result.passed
    assert result.worst["cell_rise"].error_ns == pytest.approx(0.03, rel=1e-9)
    assert result.worst["cell_rise"].point[0] == pytest.approx(0.2)


def test_points_never_simulated_twice():
    # kinks on both axes, so rows, columns and their crossings are added over two rounds
    def f(x, y):
        return plane(x, y) + max(0.0, x - 0.16) + 10.0 * max(0.0, y - 0.017)
    model = Model(f)
    result = refine(AXIS_1, AXIS_2, model, TABLES)
    assert result.added_1 and result.added_2
    assert len(model.asked) == len(set(model.asked)) == result.simulated
    assert len(result.index_1) <= 12 and len(result.index_2) <= 12
    for x in result.index_1:
        for y in result.index_2:
            assert (x, y) in result.values


def test_cap_holds_each_axis():
    def f(x, y):
        return plane(x, y) + max(0.0, x - 0.16) + max(0.0, x - 0.77) + 10.0 * max(0.0, y - 0.017)
    result = refine(AXIS_1, AXIS_2, Model(f), TABLES, rounds=3, cap=6)
    assert len(result.index_1) == 6 and len(result.index_2) <= 6


def test_unsorted_axes_sorted():
    result = refine(list(reversed(AXIS_1)), AXIS_2, Model(plane), TABLES)
    assert result.index_1 == AXIS_1


def test_starting_axis_over_cap_fails():
    with pytest.raises(RefineError, match="a starting axis holds more than 3 points"):
        refine(AXIS_1, AXIS_2[:3], Model(plane), TABLES, cap=3)


def test_missing_point_fails():
    model = Model(plane)

    def simulate(points):
        got = model(points)
        got.pop((0.3, 0.05), None)
        return got
    with pytest.raises(RefineError, match=r"^simulation returned no value at slew 0\.3 ns, load 0\.05 pF$"):
        refine(AXIS_1, AXIS_2, simulate, TABLES)


def test_missing_table_fails():
    def simulate(points):
        return {p: {"cell_rise": plane(*p)} for p in points}
    with pytest.raises(RefineError, match=r"^simulation returned no value at slew 0\.01 ns, load 0\.001 pF$"):
        refine(AXIS_1, AXIS_2, simulate, TABLES)


def _bump(y):
    # zero at every load of AXIS_2, one at 0.03
    return max(0.0, 1.0 - abs(y - 0.03) / 0.02)


def test_final_grid_holds_bound_where_passed():
    # a load kink at 0.03 adds that column; along it alone a slew kink at 0.3 shows
    def f(x, y):
        return plane(x, y) + 10.0 * max(0.0, y - 0.03) + max(0.0, x - 0.3) * _bump(y)
    result = refine(AXIS_1, AXIS_2, Model(f), TABLES)
    assert result.added_2 == [pytest.approx(0.03)] and result.passed
    table = result.table("cell_rise")
    for low, high in zip(result.index_1, result.index_1[1:]):
        for y in result.index_2:
            middle = 0.5 * (low + high)
            error = abs(lookup(result.index_1, result.index_2, table, middle, y) - f(middle, y))
            assert error <= bound(f(middle, y)), (middle, y, error)


# ---------------------------------------------------------------------------
# cell centres
# ---------------------------------------------------------------------------

def tent(t, low, high):
    # zero outside [low, high] and on both ends, one at the middle
    middle = 0.5 * (low + high)
    return max(0.0, 1.0 - abs(t - middle) / (middle - low))


CENTRE = (0.3, 0.03)     # centre of the cell 0.1 to 0.5 by 0.01 to 0.05


def hidden(k, c=0.0, along=None):
    """plane with a bump of k at CENTRE that vanishes on every grid line and midpoint of the cell's edges,
    and a ridge of c through CENTRE along one axis that stays under half the bound on the grid lines."""
    def f(x, y):
        bump = k * tent(x, 0.1, 0.5) * tent(y, 0.01, 0.05)
        ridge = 0.0 if along is None else c * (tent(y, 0.01, 0.05) if along == "load" else tent(x, 0.1, 0.5))
        return plane(x, y) + bump + ridge
    return f


def test_centre_miss_seen_nowhere_on_the_grid_lines():
    # hand values: the bump lifts the centre by k and nothing else that the midpoint checks see
    k = 0.03
    model = Model(hidden(k))
    result = refine(AXIS_1, AXIS_2, model, TABLES, rounds=0)
    assert result.added_1 == [] and result.added_2 == [] and not result.passed
    miss = result.worst["cell_rise"]
    assert miss.point == pytest.approx(CENTRE) and miss.error_ns == pytest.approx(k, rel=1e-9)
    assert miss.ratio == pytest.approx(k / (0.05 * (plane(*CENTRE) + k)), rel=1e-9)
    # every other point asked for, grid and midpoints alike, lies on the plane
    others = [p for p in model.asked if p != pytest.approx(CENTRE)]
    assert len(others) == len(model.asked) - 1
    assert all(hidden(k)(*p) == pytest.approx(plane(*p), abs=1e-15) for p in others)


def test_centre_miss_gains_both_lines_and_passes():
    # equal bends along both axes: the slew line first, then the load line along which the centre still misses
    model = Model(hidden(0.03))
    result = refine(AXIS_1, AXIS_2, model, TABLES)
    assert result.added_1 == [pytest.approx(0.3)] and result.added_2 == [pytest.approx(0.03)]
    assert result.passed and result.worst["cell_rise"].ratio <= 0.5


@pytest.mark.parametrize("along, slews, loads", [("load", [], [0.03]), ("slew", [0.3], [])],
                         ids=["bends more along the load axis", "bends more along the slew axis"])
def test_centre_miss_adds_the_line_it_calls_for(along, slews, loads):
    # the centre leaves its edges' straight line by k + c along the ridge's axis and by k across it; only
    # the line through the centre across the ridge leaves k, within the bound, where k + c is past it
    k, c = 0.0135, 0.006
    centre = plane(*CENTRE) + k + c
    assert (k + c) / (0.05 * centre) > 1.0 > k / (0.05 * centre)
    result = refine(AXIS_1, AXIS_2, Model(hidden(k, c, along)), TABLES, rounds=1)
    assert result.added_1 == [pytest.approx(x) for x in slews] and result.added_2 == [pytest.approx(y) for y in loads]
    assert result.passed
    assert result.worst["cell_rise"].ratio == pytest.approx(k / (0.05 * centre), rel=1e-9)
    assert result.worst["cell_rise"].point == pytest.approx(CENTRE)


@pytest.mark.parametrize("ratio, gained", [(0.51, True), (0.49, False)])
def test_centre_just_past_half_bound(ratio, gained):
    # the bump's ratio at the centre is k / (0.05 (plane + k)), so k = 0.05 r plane / (1 - 0.05 r)
    k = 0.05 * ratio * plane(*CENTRE) / (1.0 - 0.05 * ratio)
    result = refine(AXIS_1, AXIS_2, Model(hidden(k)), TABLES, rounds=1)
    assert bool(result.added_1 or result.added_2) is gained
    assert result.passed


@pytest.mark.parametrize("ratio, passed", [(1.01, False), (0.99, True)])
def test_centre_just_past_bound_with_full_axes(ratio, passed):
    k = 0.05 * ratio * plane(*CENTRE) / (1.0 - 0.05 * ratio)
    result = refine(AXIS_1, AXIS_2, Model(hidden(k)), TABLES, cap=4)
    assert result.added_1 == result.added_2 == []
    assert result.passed is passed
    assert result.worst["cell_rise"].ratio == pytest.approx(ratio, rel=1e-9)


def test_final_grid_holds_bound_at_every_centre_where_passed():
    def f(x, y):
        return hidden(0.03)(x, y) + max(0.0, x - 0.16) + 10.0 * max(0.0, y - 0.017)
    result = refine(AXIS_1, AXIS_2, Model(f), TABLES)
    assert result.passed
    table = result.table("cell_rise")
    for a in zip(result.index_1, result.index_1[1:]):
        for b in zip(result.index_2, result.index_2[1:]):
            x, y = 0.5 * sum(a), 0.5 * sum(b)
            assert abs(lookup(result.index_1, result.index_2, table, x, y) - f(x, y)) <= bound(f(x, y)), (x, y)


def test_one_axis_stand_in_gains_no_second_axis_line():
    # a pulse width's stand-in axis maps both of its ends onto one value, as the constraint flow does
    def simulate(points):
        return {p: {t: plane(p[0], 0.0) + max(0.0, p[0] - 0.16) for t in TABLES} for p in points}
    result = refine(AXIS_1, [0.0, 1.0], simulate, TABLES)
    assert result.added_1 and result.added_2 == [] and result.index_2 == [0.0, 1.0]


# ---------------------------------------------------------------------------
# rounds and the point cap
# ---------------------------------------------------------------------------

def kinked(*kinks):
    """plane with a kink of slope k at slew t for each (t, k)."""
    def f(x, y):
        return plane(x, y) + sum(k * max(0.0, x - t) for t, k in kinks)
    return f


def test_limits():
    assert (ROUNDS, CAP) == (4, 12)


def test_three_rounds_end_within_bound():
    # a kink at 0.15 misses by k (0.15 - 0.1) / 2 = 0.25 ns at each of the midpoints 0.3, 0.2 and 0.15 in turn
    model = Model(kinked((0.15, 10.0)))
    result = refine(AXIS_1, AXIS_2, model, TABLES)
    assert result.added_1 == [pytest.approx(0.3), pytest.approx(0.2), pytest.approx(0.15)] and result.added_2 == []
    assert result.passed and all(miss.ratio < 1e-9 for miss in result.worst.values())
    # grid, midpoints and centres, then per round the new halves' midpoints at four loads and the centres of
    # their six cells
    assert [len(call) for call in model.calls] == [16, 33, 14, 14, 14]


@pytest.mark.parametrize("rounds, passed", [(4, True), (3, False)])
def test_kink_needing_four_rounds(rounds, passed):
    # 0.125 is the fourth midpoint taken: 0.3, 0.2, 0.15, 0.125
    result = refine(AXIS_1, AXIS_2, Model(kinked((0.125, 10.0))), TABLES, rounds=rounds)
    assert len(result.added_1) == rounds and result.passed is passed


def test_kink_needing_five_rounds_misses():
    # 0.1125 would be the fifth midpoint; [0.1, 0.125] still misses there by 10 (0.1125 - 0.1) / 2 = 62.5 ps
    result = refine(AXIS_1, AXIS_2, Model(kinked((0.1125, 10.0))), TABLES)
    assert result.added_1 == [pytest.approx(x) for x in (0.3, 0.2, 0.15, 0.125)]
    assert not result.passed
    miss = result.worst["cell_rise"]
    assert miss.error_ns == pytest.approx(0.0625, rel=1e-9)
    assert miss.point == (pytest.approx(0.1125), 0.001)
    assert miss.ratio == pytest.approx(0.0625 / (0.05 * plane(0.1125, 0.001)), rel=1e-9)


def test_full_axis_gains_no_thirteenth():
    # the slew kink at 0.27 misses by 10 (0.3 - 0.27) / 2 = 0.15 ns at 0.25; the load axis still gains 0.03
    def f(x, y):
        return plane(x, y) + 10.0 * max(0.0, x - 0.27) + 10.0 * max(0.0, y - 0.03)
    model = Model(f)
    result = refine(AXIS_12, AXIS_2, model, TABLES)
    assert result.index_1 == AXIS_12 and result.added_1 == []
    assert result.added_2 == [pytest.approx(0.03)]
    assert not result.passed
    assert result.worst["cell_rise"].error_ns == pytest.approx(0.15, rel=1e-9)
    assert result.worst["cell_rise"].point == (pytest.approx(0.25), 0.001)
    # no slew beyond the axis and its midpoints is simulated
    midpoints = {0.5 * (a + b) for a, b in zip(AXIS_12, AXIS_12[1:])}
    assert {x for x, _ in model.asked} <= set(AXIS_12) | midpoints


@pytest.mark.parametrize("kinks, added", [(((0.25, 2.0), (0.7, 1.0)), 0.25), (((0.25, 1.0), (0.7, 2.0)), 0.7)],
                         ids=["first worse", "second worse"])
def test_last_point_goes_to_the_worst_interval(kinks, added):
    # at 11 points both kinks miss by over half the bound, and only the worse one's midpoint fits
    result = refine(AXIS_11, AXIS_2, Model(kinked(*kinks)), TABLES)
    assert result.added_1 == [pytest.approx(added)] and len(result.index_1) == 12


# ---------------------------------------------------------------------------
# fixed grid
# ---------------------------------------------------------------------------

def test_fixed_grid_simulates_the_grid_only():
    f = kinked((0.16, 10.0))
    model = Model(f)
    result = refine(AXIS_1, AXIS_2, model, TABLES, fixed=True)
    assert sorted(model.asked) == sorted((x, y) for x in AXIS_1 for y in AXIS_2)
    assert len(model.calls) == 1 and result.simulated == 16
    assert (result.index_1, result.index_2) == (AXIS_1, AXIS_2) and result.added_1 == result.added_2 == []
    # nothing was checked: no worst midpoint, and passed stands for the committed grid
    assert result.fixed and result.worst == {} and result.passed
    expected = np.array([[f(x, y) for y in AXIS_2] for x in AXIS_1])
    assert np.allclose(result.table("cell_rise"), expected, rtol=1e-12, atol=0)


def test_fixed_grid_reuses_known_points():
    model = Model(plane)
    known = {(0.01, 0.001): {"cell_rise": 1.0, "rise_transition": 2.0}}
    result = refine(AXIS_1, AXIS_2, model, TABLES, known=known, fixed=True)
    assert (0.01, 0.001) not in model.asked and result.simulated == 15
    assert result.table("cell_rise")[0, 0] == 1.0


def test_fixed_grid_missing_point_fails():
    def simulate(points):
        return {p: {"cell_rise": 0.1, "rise_transition": 0.1} for p in points if p != (1.5, 0.2)}
    with pytest.raises(RefineError, match=r"^simulation returned no value at slew 1\.5 ns, load 0\.2 pF$"):
        refine(AXIS_1, AXIS_2, simulate, TABLES, fixed=True)


def test_fixed_grid_over_cap_fails():
    with pytest.raises(RefineError, match="a starting axis holds more than 12 points"):
        refine(AXIS_12 + [2.0], AXIS_2, Model(plane), TABLES, fixed=True)


def test_unchecked_grid_does_not_pass():
    assert not Refined(AXIS_1, AXIS_2, {}).passed
    assert Refined(AXIS_1, AXIS_2, {}, fixed=True).passed


def test_no_table_fails():
    with pytest.raises(RefineError, match="no table to refine"):
        refine(AXIS_1, AXIS_2, Model(plane), [])


# ---------------------------------------------------------------------------
# arcs in the build
# ---------------------------------------------------------------------------

def _group(state, when, ratios, passed):
    worst = {t: {"ratio": r, "error_ps": 10.0 * r, "slew": 0.35, "load": 0.001} for t, r in ratios.items()}
    return {"state": state, "when": when, "sdf_cond": when and "x", "passed": passed, "worst": worst}


def _result(name, groups):
    spec = load(CELLS / name)
    result = ArcResult(spec.cell, spec.arcs[0], np.array(AXIS_1), np.array(AXIS_2), [])
    result.refinement = {"passed": all(group["passed"] for group in groups), "groups": groups}
    return result


def test_passed_arc_is_no_miss():
    result = _result("dlclkp_1.toml", [_group("GATE=1", None, {"cell_rise": 0.4, "cell_fall": 0.9}, True)])
    assert miss_of(result, "tt_025C_1v80") is None


@pytest.mark.parametrize("ratios, table", [({"cell_rise": 1.2, "cell_fall": 3.5}, "cell_fall"),
                                           ({"cell_rise": 3.5, "cell_fall": 1.2}, "cell_rise")])
def test_miss_names_worst_table(ratios, table):
    line = miss_of(_result("dlclkp_1.toml", [_group("GATE=1", None, ratios, False)]), "tt_025C_1v80")
    assert line == (f"miss:dlclkp_1:CLK_GCLK_combinational  sky130_fd_sc_hd__dlclkp_1 CLK_GCLK_combinational at tt_025C_1v80: {table} misses its "
                    "bound by 3.50 times (35.00 ps at slew 0.35 ns, load 0.001 pF) after refinement; "
                    "left out of the library")


@pytest.mark.parametrize("ratio, listed", [(1.01, True), (0.99, False)])
def test_one_group_just_past_bound_leaves_arc_out(ratio, listed):
    groups = [_group("GATE=1 SCE=0", "GATE&!SCE", {"cell_rise": 0.5}, True),
              _group("GATE=0 SCE=1", "!GATE&SCE", {"cell_rise": ratio}, ratio <= 1.0),
              _group("GATE=1 SCE=1", "GATE&SCE", {"cell_rise": 0.2}, True)]
    line = miss_of(_result("sdlclkp_4.toml", groups), "tt_025C_1v80")
    assert (line is not None) is listed
    if listed:
        assert line.startswith("miss:sdlclkp_4:CLK_GCLK_combinational  sky130_fd_sc_hd__sdlclkp_4 "
                               "CLK_GCLK_combinational at tt_025C_1v80: cell_rise of the group when !GATE&SCE "
                               "misses its bound by 1.01 times")
        assert line.endswith("left out of the library with all 3 groups of the arc")


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_miss_names_worst_group_in_either_order(first, second):
    groups = [_group("GATE=1 SCE=0", "GATE&!SCE", {"cell_rise": first, "fall_transition": 0.3}, False),
              _group("GATE=0 SCE=1", "!GATE&SCE", {"cell_rise": 0.3, "fall_transition": second}, False),
              _group("GATE=1 SCE=1", "GATE&SCE", {"cell_rise": 0.2}, True)]
    line = miss_of(_result("sdlclkp_4.toml", groups), "tt_025C_1v80")
    worst = "cell_rise of the group when GATE&!SCE" if first > second else \
        "fall_transition of the group when !GATE&SCE"
    assert f"tt_025C_1v80: {worst} misses its bound by 2.50 times (25.00 ps" in line


def test_group_without_checked_midpoint_is_a_miss():
    line = miss_of(_result("dlclkp_1.toml", [_group("GATE=1", None, {}, False)]), "tt_025C_1v80")
    assert line.endswith("no midpoint was checked; left out of the library")


GRID_1 = [0.01, 0.1, 0.5]
GRID_2 = [0.001, 0.01, 0.05]


class FakeRunner:
    """Fills each session's measurements from an analytic model per side state."""

    def __init__(self, folder, models):
        self.folder, self.models, self.labels = folder, models, []

    def run_many(self, sessions):
        for session in sessions:
            self.labels.append(session.label)
            context = next(iter(session.expected.values()))
            model = [m for described, m in self.models.items() if f"({described})" in context]
            assert len(model) == 1, context
            values = {}
            for k, (slew, load) in enumerate(session.points):
                p = f"p{k}"
                for table, value in model[0](slew, load).items():
                    if table.startswith("energy_"):
                        # VPWR charge; the rising output also takes its load's charge
                        edge = table.split("_")[1]
                        share = load * 1e-12 * VDD if edge == "rise" else 0.0
                        values[f"{p}_charge_{edge}"] = -(share + value * 1e-12 / VDD)
                    else:
                        values[f"{p}_{table}"] = value * NS
                values.update({f"{p}_before_rise": 0.0, f"{p}_after_rise": VDD, f"{p}_back_rise": VDD,
                               f"{p}_at_rise": NS, f"{p}_before_fall": VDD, f"{p}_after_fall": 0.0,
                               f"{p}_back_fall": 0.0, f"{p}_at_fall": 3 * NS})
                # ECSM crossings of a straight output ramp through the delay
                tables = model[0](slew, load)
                for edge in ("rise", "fall"):
                    for n, fraction in enumerate(FRACTIONS):
                        time = tables[f"cell_{edge}"] + (fraction - 0.5) / 0.6 * tables[f"{edge}_transition"]
                        values[f"{p}_ecsm_{edge}_{n:02d}"] = time * NS
            session.values, session.folder = values, self.folder
        return sessions


ENERGY_PJ = (0.010, 0.020, 0.030)      # internal energy of each state's rising output; falling is twice that


def _state_model(rise, fall, k, kink=0.0, at=0.1125):
    # a kink at 0.1125 ns is never a midpoint the rounds reach, so it stays a miss
    def model(x, y):
        return {"cell_rise": rise + 0.5 * x + 3.0 * y + 2.0 * x * y + kink * max(0.0, x - at),
                "rise_transition": 0.04 + 0.01 * k + 0.3 * x + 5.0 * y,
                "cell_fall": fall + 0.4 * x + 2.5 * y + x * y,
                "fall_transition": 0.06 + 0.01 * k + 0.2 * x + 4.0 * y,
                "energy_rise": ENERGY_PJ[k] + 0.001 * x + 0.1 * y,
                "energy_fall": 2 * ENERGY_PJ[k] + 0.002 * x + 0.05 * y}
    return model


def _expected(model, name, result):
    return np.array([[model(x, y)[name] for y in result.index_2] for x in result.index_1])


def test_arc_flow_writes_every_state(tmp_path, corner, kit, kit_liberty):
    spec = load(CELLS / "sdlclkp_4.toml")
    arc = spec.arcs[0]
    # rise is slowest in the first state, fall in the second; the third has the largest transitions
    models = {"GATE=1 SCE=0": _state_model(0.30, 0.20, 0), "GATE=0 SCE=1": _state_model(0.20, 0.35, 1),
              "GATE=1 SCE=1": _state_model(0.25, 0.25, 2)}
    runner = FakeRunner(tmp_path, models)
    result = arc_flow(spec, arc, corner, kit, kit_liberty.thresholds, GRID_1, GRID_2, runner)

    # every table and energy of a group comes from its own state, on the one grid of the arc
    assert [group.state for group in result.groups] == arc.states
    for group, model in zip(result.groups, models.values()):
        for table in arc.tables:
            assert np.allclose(group.tables[table], _expected(model, table, result), rtol=1e-9, atol=0), table
        for edge in ("rise", "fall"):
            assert np.allclose(group.energy[edge], _expected(model, f"energy_{edge}", result), rtol=1e-9, atol=0)
            assert group.windows[edge].shape == (3, 3)
            # each state's waveforms, on the arc's grid, through that state's own delays
            assert group.ecsm[edge].shape == (3, 3, len(FRACTIONS))
            assert np.allclose(group.ecsm[edge][:, :, FRACTIONS.index(0.5)], _expected(model, f"cell_{edge}", result),
                               rtol=1e-9, atol=0)
    refinement = result.refinement
    assert refinement["passed"] and refinement["points"] == [3, 3] and refinement["kit_points"] == [3, 3]
    assert [(g["state"], g["when"], g["sdf_cond"], g["passed"]) for g in refinement["groups"]] == [
        ("GATE=1 SCE=0", "GATE&!SCE", "GATE == 1'b1 && SCE == 1'b0", True),
        ("GATE=0 SCE=1", "!GATE&SCE", "GATE == 1'b0 && SCE == 1'b1", True),
        ("GATE=1 SCE=1", "GATE&SCE", "GATE == 1'b1 && SCE == 1'b1", True)]
    assert all(sorted(g["worst"]) == sorted(arc.tables) for g in refinement["groups"])
    # the grid, its midpoints and its centres, each in every state
    assert refinement["simulated"] == 9 + 12 + 4 and refinement["runs"] == (9 + 12 + 4) * 3
    assert miss_of(result, corner.name) is None
    # one run folder per session, and every session in one state
    assert len(set(runner.labels)) == len(runner.labels)
    assert sorted(label.split("__")[-2] for label in runner.labels) == ["s0", "s0", "s1", "s1", "s2", "s2"]


@pytest.mark.parametrize("bent", [0, 2])
def test_arc_flow_one_state_missing_leaves_arc_out(tmp_path, corner, kit, kit_liberty, bent):
    spec = load(CELLS / "sdlclkp_4.toml")
    arc = spec.arcs[0]
    models = {state.describe(): _state_model(0.30, 0.20, k, kink=10.0 if k == bent else 0.0)
              for k, state in enumerate(arc.states)}
    result = arc_flow(spec, arc, corner, kit, kit_liberty.thresholds, GRID_1, GRID_2, FakeRunner(tmp_path, models))

    # the grid is refined for the bent state, and every state is simulated on it
    refinement = result.refinement
    assert refinement["added_slews"] and refinement["points"][0] > 3
    assert not refinement["passed"]
    assert [g["passed"] for g in refinement["groups"]] == [k != bent for k in range(3)]
    for group, model in zip(result.groups, models.values()):
        assert np.allclose(group.tables["cell_rise"], _expected(model, "cell_rise", result), rtol=1e-9, atol=0)
    worst = refinement["groups"][bent]["worst"]["cell_rise"]
    line = miss_of(result, corner.name)
    assert line.startswith(f"miss:sdlclkp_4:CLK_GCLK_combinational  sky130_fd_sc_hd__sdlclkp_4 "
                           f"CLK_GCLK_combinational at tt_025C_1v80: cell_rise of the group when "
                           f"{arc.states[bent].when} misses its bound by {worst['ratio']:.2f} times")
    assert line.endswith("left out of the library with all 3 groups of the arc")


def test_arc_flow_single_state_bend_left_out(tmp_path, corner, kit, kit_liberty):
    spec = load(CELLS / "dlclkp_1.toml")
    arc = spec.arcs[0]
    model = _state_model(0.30, 0.20, 0, kink=10.0)
    runner = FakeRunner(tmp_path, {"GATE=1": model})
    result = arc_flow(spec, arc, corner, kit, kit_liberty.thresholds, GRID_1, GRID_2, runner)

    (group,) = result.refinement["groups"]
    assert (group["when"], group["sdf_cond"]) == (None, None)
    assert result.refinement["added_slews"] and not result.refinement["passed"] and not group["passed"]
    assert result.refinement["runs"] == result.refinement["simulated"]
    # energy follows the refined grid
    for edge in ("rise", "fall"):
        assert result.groups[0].energy[edge].shape == (len(result.index_1), 3)
        assert np.allclose(result.groups[0].energy[edge], _expected(model, f"energy_{edge}", result), rtol=1e-9,
                           atol=0), edge
    worst = group["worst"]["cell_rise"]
    assert worst["ratio"] > 1.0
    line = miss_of(result, corner.name)
    assert line.startswith(f"miss:dlclkp_1:CLK_GCLK_combinational  sky130_fd_sc_hd__dlclkp_1 CLK_GCLK_combinational "
                           f"at tt_025C_1v80: cell_rise misses its bound by {worst['ratio']:.2f} times "
                           f"({worst['error_ps']:.2f} ps at slew {worst['slew']:g} ns, load {worst['load']:g} pF)")
    assert line.endswith("left out of the library")
