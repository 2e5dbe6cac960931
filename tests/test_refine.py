# ---------------------------------------------------------------------------
# test_refine.py: side-state choice and grid refinement
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from uvula.char.build import arc_flow, miss_of
from uvula.char.delay import ArcResult
from uvula.char.refine import RefineError, bound, refine
from uvula.char.spec import load
from uvula.char.states import StateError, probe_points, slowest
from uvula.liberty.table import lookup

CELLS   = Path(__file__).resolve().parent.parent / "cells"
NS      = 1e-9
VDD     = 1.8
AXIS_1  = [0.01, 0.1, 0.5, 1.5]
AXIS_2  = [0.001, 0.01, 0.05, 0.2]
TABLES  = ("cell_rise", "rise_transition")
KIT_1   = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
KIT_2   = [0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903]


# ---------------------------------------------------------------------------
# probe points
# ---------------------------------------------------------------------------

def test_probe_points_kit_grid():
    assert probe_points(KIT_1, KIT_2) == [(0.01, 0.0005), (0.01, 0.152903), (1.5, 0.0005), (1.5, 0.152903),
                                          (0.122474, 0.00874366)]


def test_probe_points_small_grids():
    # on two points the centre is a corner and is not repeated
    assert probe_points([0.1, 0.5], [0.01, 0.05]) == [(0.1, 0.01), (0.1, 0.05), (0.5, 0.01), (0.5, 0.05)]
    assert probe_points([0.1, 0.5, 1.5], [0.01, 0.02, 0.05, 0.2])[-1] == (0.5, 0.05)


# ---------------------------------------------------------------------------
# slowest state
# ---------------------------------------------------------------------------

PROBES = [(0.1, 0.01), (0.1, 0.05), (0.5, 0.01)]


def _delays(rise, fall):
    return {p: {"cell_rise": r, "cell_fall": f} for p, r, f in zip(PROBES, rise, fall)}


# rise is slower in the first state on the whole, fall in the second, though neither is slower at every point
FIRST  = _delays(rise=(0.30, 0.50, 0.20), fall=(0.20, 0.30, 0.25))
SECOND = _delays(rise=(0.31, 0.40, 0.21), fall=(0.21, 0.35, 0.24))


def test_slowest_per_edge():
    choice, scores = slowest([FIRST, SECOND], ["rise", "fall"], PROBES)
    assert choice == {"rise": 0, "fall": 1}
    assert scores["rise"] == pytest.approx([1.0 / 3, 0.92 / 3], rel=1e-12)
    assert scores["fall"] == pytest.approx([0.75 / 3, 0.80 / 3], rel=1e-12)


def test_slowest_other_order():
    choice, scores = slowest([SECOND, FIRST], ["rise", "fall"], PROBES)
    assert choice == {"rise": 1, "fall": 0}
    assert scores["rise"] == pytest.approx([0.92 / 3, 1.0 / 3], rel=1e-12)


def test_slowest_of_three():
    third = _delays(rise=(0.10, 0.10, 0.10), fall=(0.40, 0.40, 0.40))
    for results, expected in (([FIRST, SECOND, third], {"rise": 0, "fall": 2}),
                              ([third, SECOND, FIRST], {"rise": 2, "fall": 0})):
        assert slowest(results, ["rise", "fall"], PROBES)[0] == expected


def test_slowest_fall_only():
    choice, scores = slowest([FIRST, SECOND], ["fall"], PROBES)
    assert choice == {"fall": 1} and list(scores) == ["fall"]


def test_slowest_equal_takes_first():
    assert slowest([FIRST, dict(FIRST)], ["rise", "fall"], PROBES)[0] == {"rise": 0, "fall": 0}


def test_slowest_missing_point_fails():
    short = {p: v for p, v in SECOND.items() if p != PROBES[2]}
    with pytest.raises(StateError, match=r"^state 2 has no cell_rise at every probe point$"):
        slowest([FIRST, short], ["rise", "fall"], PROBES)


def test_slowest_missing_table_fails():
    short = {p: {"cell_rise": v["cell_rise"]} for p, v in FIRST.items()}
    with pytest.raises(StateError, match=r"^state 1 has no cell_fall at every probe point$"):
        slowest([short, SECOND], ["rise", "fall"], PROBES)


def test_slowest_without_states_fails():
    with pytest.raises(StateError, match="no side state was simulated"):
        slowest([], ["rise"], PROBES)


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
    # the grid, then every interval midpoint at every grid value of the other axis, once
    assert [len(call) for call in model.calls] == [16, 3 * 4 + 4 * 3]
    assert result.simulated == 40 and len(set(model.asked)) == 40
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
    # grid, midpoints (the new grid line is among them), then the two new halves' midpoints at the four
    # values of the other axis and the other axis's three midpoints along the new line
    assert [len(call) for call in model.calls] == [16, 24, 8 + 3]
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
# arcs in the build
# ---------------------------------------------------------------------------

def _refinement(ratios, passed):
    worst = {t: {"ratio": r, "error_ps": 10.0 * r, "slew": 0.35, "load": 0.001} for t, r in ratios.items()}
    return {"passed": passed, "worst": worst}


def _result(refinement):
    spec = load(CELLS / "dlclkp_1.toml")
    result = ArcResult(spec.cell, spec.arcs[0], np.array(AXIS_1), np.array(AXIS_2), {})
    result.refinement = refinement
    return result


def test_passed_arc_is_no_miss():
    assert miss_of(_result(_refinement({"cell_rise": 0.4, "cell_fall": 0.9}, True)), "tt_025C_1v80") is None


@pytest.mark.parametrize("ratios, table", [({"cell_rise": 1.2, "cell_fall": 3.5}, "cell_fall"),
                                           ({"cell_rise": 3.5, "cell_fall": 1.2}, "cell_rise")])
def test_miss_names_worst_table(ratios, table):
    line = miss_of(_result(_refinement(ratios, False)), "tt_025C_1v80")
    assert line == (f"miss:dlclkp_1:CLK_GCLK_combinational  sky130_fd_sc_hd__dlclkp_1 CLK_GCLK_combinational at tt_025C_1v80: {table} misses its "
                    "bound by 3.50 times (35.00 ps at slew 0.35 ns, load 0.001 pF) after refinement; "
                    "left out of the library")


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
            session.values, session.folder = values, self.folder
        return sessions


ENERGY_PJ = (0.010, 0.020, 0.030)      # internal energy of each state's rising output; falling is twice that


def _state_model(rise, fall, k, kink=0.0):
    def model(x, y):
        return {"cell_rise": rise + 0.5 * x + 3.0 * y + 2.0 * x * y + kink * max(0.0, x - 0.35),
                "rise_transition": 0.04 + 0.01 * k + 0.3 * x + 5.0 * y,
                "cell_fall": fall + 0.4 * x + 2.5 * y + x * y,
                "fall_transition": 0.06 + 0.01 * k + 0.2 * x + 4.0 * y,
                "energy_rise": ENERGY_PJ[k] + 0.001 * x + 0.1 * y,
                "energy_fall": 2 * ENERGY_PJ[k] + 0.002 * x + 0.05 * y}
    return model


def test_arc_flow_takes_slowest_state_per_edge(tmp_path, corner, kit, kit_liberty):
    spec = load(CELLS / "sdlclkp_4.toml")
    arc = spec.arcs[0]
    # rise is slowest in the first state, fall in the second; the third has the largest rise transition
    models = {"GATE=1 SCE=0": _state_model(0.30, 0.20, 0), "GATE=0 SCE=1": _state_model(0.20, 0.35, 1),
              "GATE=1 SCE=1": _state_model(0.25, 0.25, 2)}
    runner = FakeRunner(tmp_path, models)
    result = arc_flow(spec, arc, corner, kit, kit_liberty.thresholds, GRID_1, GRID_2, runner)

    assert result.refinement["chosen"] == {"rise": "GATE=1 SCE=0", "fall": "GATE=0 SCE=1"}
    assert result.states == {"rise": arc.states[0], "fall": arc.states[1]}
    probes = [(0.01, 0.001), (0.01, 0.05), (0.5, 0.001), (0.5, 0.05), (0.1, 0.01)]
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        expected = [sum(model(*p)[table] for p in probes) / 5 for model in models.values()]
        assert result.refinement["state_scores_ns"][edge] == pytest.approx(expected, rel=1e-9)
    for table, state in (("cell_rise", "GATE=1 SCE=0"), ("rise_transition", "GATE=1 SCE=0"),
                         ("cell_fall", "GATE=0 SCE=1"), ("fall_transition", "GATE=0 SCE=1")):
        expected = np.array([[models[state](x, y)[table] for y in GRID_2] for x in GRID_1])
        assert np.allclose(result.tables[table], expected, rtol=1e-9, atol=0), table
    # the five probe points are grid points here, so they are not simulated again
    assert result.refinement["passed"] and result.refinement["simulated"] == 9 + 12 - 5
    assert result.refinement["runs"] == 5 * 3 + (9 + 12 - 5) * 2
    assert result.refinement["points"] == [3, 3] and result.refinement["kit_points"] == [3, 3]
    assert miss_of(result, corner.name) is None
    # energy comes from the state written for its own edge
    for edge, state in (("rise", "GATE=1 SCE=0"), ("fall", "GATE=0 SCE=1")):
        expected = np.array([[models[state](x, y)[f"energy_{edge}"] for y in GRID_2] for x in GRID_1])
        assert np.allclose(result.energy[edge], expected, rtol=1e-9, atol=0), edge
        assert result.windows[edge].shape == (3, 3)
    # one run folder per session
    assert len(set(runner.labels)) == len(runner.labels)
    assert sum(label.endswith(("__state0", "__state1", "__state2")) for label in runner.labels) == 3


def test_arc_flow_bend_left_out(tmp_path, corner, kit, kit_liberty):
    spec = load(CELLS / "dlclkp_1.toml")
    arc = spec.arcs[0]
    runner = FakeRunner(tmp_path, {"GATE=1": _state_model(0.30, 0.20, 0, kink=10.0)})
    result = arc_flow(spec, arc, corner, kit, kit_liberty.thresholds, GRID_1, GRID_2, runner)

    # one state: no probe sessions
    assert not any("__state" in label for label in runner.labels)
    # 0.3 and 0.4 are added; [0.3, 0.4] still misses by 0.025 k at 0.35, where the table is 0.4787 ns
    assert result.refinement["added_slews"] == [pytest.approx(0.3), pytest.approx(0.4)]
    assert not result.refinement["passed"]
    # energy follows the refined grid
    model = _state_model(0.30, 0.20, 0, kink=10.0)
    for edge in ("rise", "fall"):
        expected = np.array([[model(x, y)[f"energy_{edge}"] for y in result.index_2] for x in result.index_1])
        assert result.energy[edge].shape == (5, 3)
        assert np.allclose(result.energy[edge], expected, rtol=1e-9, atol=0), edge
    worst = result.refinement["worst"]["cell_rise"]
    assert worst["error_ps"] == pytest.approx(250.0, rel=1e-6)
    ratio = 0.25 / (0.05 * 0.4787)
    assert worst["ratio"] == pytest.approx(ratio, rel=1e-6)
    line = miss_of(result, corner.name)
    assert line.startswith(f"miss:dlclkp_1:CLK_GCLK_combinational  sky130_fd_sc_hd__dlclkp_1 CLK_GCLK_combinational at tt_025C_1v80: cell_rise misses "
                           f"its bound by {ratio:.2f} times (250.00 ps at slew 0.35 ns, load 0.001 pF)")
    assert line.endswith("left out of the library")
