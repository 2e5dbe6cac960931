# ---------------------------------------------------------------------------
# test_playback.py: ECSM playback points, misses and listing
# ---------------------------------------------------------------------------

import pytest

from uvula.char import ecsm_bench as B

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def _row(cell="c", arc="a", ratio=0.5, edge="rise"):
    return B.Row(cell, arc, "", edge, 0.1, 0.01, 0.5, 0.1 + ratio * 2e-3, 0.1, 0.02, ratio)


# ---------------------------------------------------------------------------
# points
# ---------------------------------------------------------------------------

def test_points_lie_off_grid_in_both_axes():
    slews = [0.01, 0.05, 0.2, 0.6, 1.5]
    loads = [0.0005, 0.002, 0.01, 0.05, 0.1, 0.2]
    points = B.playback_points(slews, loads)
    assert len(points) == 2
    for slew, load in points:
        assert slew not in slews and load not in loads
        assert slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]


def test_points_hit_the_middle_and_the_last_interval():
    slews = [0.01, 0.05, 0.2, 0.6, 1.5]
    loads = [0.0005, 0.002, 0.01, 0.05]
    (s1, c1), (s2, c2) = B.playback_points(slews, loads)
    assert s1 == pytest.approx(0.05 + 0.37 * 0.15) and c1 == pytest.approx(0.002 + 0.63 * 0.008)
    assert s2 == pytest.approx(0.6 + 0.63 * 0.9) and c2 == pytest.approx(0.01 + 0.37 * 0.04)


def test_two_point_axis_uses_its_one_interval():
    (s1, c1), (s2, c2) = B.playback_points([0.0, 1.0], [0.0, 2.0])
    assert (s1, c1) == pytest.approx((0.37, 1.26)) and (s2, c2) == pytest.approx((0.63, 0.74))


def test_points_lie_at_unequal_shares_of_their_two_intervals():
    # equal shares would let an interpolation that swaps the axes pass unnoticed
    for slew, load in B.playback_points([0.0, 1.0, 2.0], [0.0, 10.0, 20.0]):
        assert slew % 1.0 != pytest.approx((load % 10.0) / 10.0)


def test_one_point_axis_fails():
    with pytest.raises(B.PlaybackError):
        B.playback_points([0.1], [0.01, 0.02])


# ---------------------------------------------------------------------------
# worst and misses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_ratio_in_either_order(order):
    rows = [_row(ratio=0.3), _row(ratio=0.9), _row(ratio=0.6)][::order]
    assert B.worst(rows).ratio == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(B.PlaybackError):
        B.worst([])


def test_ratio_just_past_one_misses_and_one_passes():
    rows = [_row(arc="passes", ratio=1.0), _row(arc="misses", ratio=1.0001)]
    assert set(B.arc_misses(rows)) == {("c", "misses")}


@pytest.mark.parametrize("order", [1, -1])
def test_arc_miss_names_its_worst_row_in_either_order(order):
    rows = [_row(ratio=1.5, edge="rise"), _row(ratio=2.5, edge="fall")][::order]
    miss = B.arc_misses(rows)[("c", "a")]
    assert (miss.ratio, miss.edge) == (2.5, "fall")


def test_error_in_ps():
    row = B.Row("c", "a", "", "fall", 0.1, 0.01, 0.98, 0.1234, 0.1200, 0.05, 1.0)
    assert row.error_ps == pytest.approx(3.4)


# ---------------------------------------------------------------------------
# listing
# ---------------------------------------------------------------------------

def test_key_names_cell_arc_and_corner():
    assert B.ecsm_key("sky130_fd_sc_hd__dlclkp_1", "CLK_GCLK_combinational", "tt_125C_1v80") == \
        "miss:dlclkp_1:CLK_GCLK_combinational:ecsm:tt_125C_1v80"


def test_missing_sidecar_unlisted_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(B.PlaybackError, match="signoff/pending has no row miss:dlclkp_1:.*:ecsm:tt_025C_1v80"):
        B.bench_sidecars(["cells/dlclkp_1.toml"], "tt_025C_1v80", build=tmp_path)
