# ---------------------------------------------------------------------------
# test_ladder.py: reference ladders, their convergence and LTRA
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from uvula.kit.liberty import KitLiberty
from uvula.kit.paths import Kit
from uvula.wires import figures, ladder, trees

CASES = Path("tests/cases/trees")
VDD = 1.8


@pytest.fixture(scope="module")
def thresholds():
    return KitLiberty(Kit().liberty("tt_025C_1v80"), []).thresholds


def test_sections_follow_the_rise_time(tmp_path):
    tree = trees.build("trees/line_met5_4um_3mm.toml")
    segment = tree.segments[0]
    speed = 1 / math.sqrt(segment.l * segment.c)
    assert ladder.sections(tree, segment) == max(50, math.ceil(3000e-6 / (speed * tree.driver.rise / 20)))
    tree.driver.rise = 2e-12
    assert ladder.sections(tree, segment) == math.ceil(3000e-6 / (speed * 2e-12 / 20)) > 50
    assert ladder.sections(tree, segment, scale=2) == 2 * ladder.sections(tree, segment)


def test_low_damping_line_through_20_ohm_converges(thresholds, tmp_path):
    tree = trees.build("trees/line_met5_4um_3mm.toml")
    lumped = trees.lumped(tree)
    assert figures.node_damping(lumped)[lumped.sinks["end"]] < 0.5
    move, _ = ladder.convergence(tree, thresholds, VDD, tmp_path)
    assert move.ratio < 1


def test_cell_driven_overdamped_line_converges(thresholds, tmp_path):
    tree = trees.build(CASES / "cell_driven_line.toml")
    lumped = trees.lumped(tree)
    assert figures.node_damping(lumped)[lumped.sinks["flops"]] > 5
    move, _ = ladder.convergence(tree, thresholds, VDD, tmp_path)
    assert move.ratio < 1


# ---------------------------------------------------------------------------
# convergence rule
# ---------------------------------------------------------------------------

PS = 1e-12


def test_bound_is_the_larger_of_share_and_floor():
    assert ladder.bound(100 * PS) == pytest.approx(0.2 * PS, rel=1e-12, abs=0)
    assert ladder.bound(5 * PS) == pytest.approx(0.05 * PS, rel=1e-12, abs=0)
    # the two meet at 25 ps
    assert ladder.bound(25 * PS) == pytest.approx(0.05 * PS, rel=1e-12, abs=0)
    assert ladder.bound(-100 * PS) == pytest.approx(0.2 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("fine, move, passes", [
    (100.0, 0.1999, True), (100.0, 0.2001, False), (100.0, -0.1999, True), (100.0, -0.2001, False),
    (5.0, 0.0499, True), (5.0, 0.0501, False), (5.0, -0.0499, True), (5.0, -0.0501, False),
], ids=["share_inside", "share_past", "share_inside_below", "share_past_below",
        "floor_inside", "floor_past", "floor_inside_below", "floor_past_below"])
def test_move_just_past_each_limit(fine, move, passes):
    # the bound is taken on the finer ladder's value
    finer = {"end": ladder.SinkResult(fine * PS, fine * PS)}
    coarse = {"end": ladder.SinkResult((fine - move) * PS, fine * PS)}
    top = ladder.worst(ladder.moves(coarse, finer, 1))
    assert top.what == "delay" and (top.ratio < 1) == passes
    # the slew is held to the same rule
    coarse = {"end": ladder.SinkResult(fine * PS, (fine - move) * PS)}
    top = ladder.worst(ladder.moves(coarse, finer, 1))
    assert top.what == "slew" and (top.ratio < 1) == passes


def test_worst_move_in_both_orders():
    coarse = {"a": ladder.SinkResult(10 * PS, 5 * PS), "b": ladder.SinkResult(10 * PS, 5 * PS)}
    fine = {"a": ladder.SinkResult(10.03 * PS, 5 * PS), "b": ladder.SinkResult(10 * PS, 5.04 * PS)}
    assert (ladder.worst(ladder.moves(coarse, fine, 1)).sink, ladder.worst(ladder.moves(coarse, fine, 1)).what) == \
        ("b", "slew")
    fine = {"a": ladder.SinkResult(10.04 * PS, 5 * PS), "b": ladder.SinkResult(10 * PS, 5.03 * PS)}
    assert (ladder.worst(ladder.moves(coarse, fine, 1)).sink, ladder.worst(ladder.moves(coarse, fine, 1)).what) == \
        ("a", "delay")
    # a tie goes to the first
    fine = {"a": ladder.SinkResult(10.04 * PS, 5 * PS), "b": ladder.SinkResult(10.04 * PS, 5 * PS)}
    assert ladder.worst(ladder.moves(coarse, fine, 1)).sink == "a"


def test_unmatched_or_empty_ladders_fail():
    one = {"a": ladder.SinkResult(10 * PS, 5 * PS)}
    with pytest.raises(trees.TreeError, match=r"the ladders time sinks \['a'\] and \['b'\]"):
        ladder.moves(one, {"b": one["a"]}, 1)
    with pytest.raises(trees.TreeError, match=r"the ladders time sinks \[\] and \[\]"):
        ladder.moves({}, {}, 1)
    with pytest.raises(trees.TreeError, match="no move to pick the worst of"):
        ladder.worst([])


def planted(monkeypatch, slews):
    """ladder.simulate replaced by one whose sink slew at scale 2^k is slews[k] ps, the delay fixed."""
    asked = []

    def simulate(tree, thresholds, vdd, folder, scales=(1,), workers=None, factors=None):
        asked.append(tuple(scales))
        return {scale: {"end": ladder.SinkResult(20 * PS, slews[scale.bit_length() - 1] * PS)} for scale in scales}

    monkeypatch.setattr(ladder, "simulate", simulate)
    return asked


def test_reference_halves_until_the_move_is_inside(monkeypatch):
    tree = trees.build("trees/line_met5_4um_3mm.toml")
    asked = planted(monkeypatch, [4.0, 4.2, 4.26, 4.27])
    found, scale = ladder.reference(tree, None, VDD, "unused")
    assert scale == 8 and found["end"].slew == pytest.approx(4.27 * PS, rel=1e-12, abs=0)
    assert asked == [(1, 2), (4,), (8,)]
    # one halving fewer, and the last move (0.06 ps) is refused
    with pytest.raises(ladder.Unconverged, match=r"still moves after 2 halvings: sink end slew 4.2000 ps at x2, "
                                                 r"4.2600 ps at x4 \(1.20 of the bound\)"):
        ladder.reference(tree, None, VDD, "unused", halvings=2)
    with pytest.raises(trees.TreeError, match="0 halvings leave no ladder"):
        ladder.reference(tree, None, VDD, "unused", halvings=0)


def test_reference_takes_the_first_halving_inside(monkeypatch):
    tree = trees.build("trees/line_met5_4um_3mm.toml")
    asked = planted(monkeypatch, [4.0, 4.04, 5.0])
    found, scale = ladder.reference(tree, None, VDD, "unused")
    assert scale == 2 and found["end"].slew == pytest.approx(4.04 * PS, rel=1e-12, abs=0) and asked == [(1, 2)]


def test_underdamped_slew_needs_a_second_halving(thresholds, tmp_path, capsys):
    # the first halving moves the slew by more than 2%, about twice the 0.05 ps floor, while the delay stays inside
    tree = trees.build("tests/cases/unseen/r5_underdamped.toml")
    move, found = ladder.convergence(tree, thresholds, VDD, tmp_path / "halving")
    assert move.what == "slew" and move.ratio > 1.5
    delay = [m for m in ladder.moves(found[1], found[2], 1) if m.what == "delay"][0]
    assert delay.ratio < 1
    with pytest.raises(ladder.Unconverged, match="still moves after 1 halvings: sink end slew"):
        ladder.reference(tree, thresholds, VDD, tmp_path / "once", halvings=1)
    fine, scale = ladder.reference(tree, thresholds, VDD, tmp_path / "reference")
    assert scale == 4
    with capsys.disabled():
        print(f"\nr5_underdamped: {move.describe()}; reference at x{scale}: delay {fine['end'].delay / PS:.4f} ps, "
              f"slew {fine['end'].slew / PS:.4f} ps")


def test_fault_case_ladder_converges(thresholds, tmp_path, capsys):
    tree = trees.build("tests/cases/unseen/fault_met5_4um_2mm.toml")
    move, _ = ladder.convergence(tree, thresholds, VDD, tmp_path / "halving")
    fine, scale = ladder.reference(tree, thresholds, VDD, tmp_path / "reference")
    assert scale <= 2 ** ladder.HALVINGS
    with capsys.disabled():
        print(f"\nfault_met5_4um_2mm: first halving {move.describe()}; reference at x{scale}: "
              f"delay {fine['end'].delay / PS:.4f} ps, slew {fine['end'].slew / PS:.4f} ps")


def test_coupled_lines_share_sections_and_split_their_coupling(thresholds):
    tree = trees.build("trees/coupled_met5_3lines.toml")
    # a fast ramp gives the outer lines, with more ground capacitance, more sections of their own
    tree.driver.rise = 2e-12
    counts = {s.name: ladder.sections(tree, s) for s in tree.segments}
    assert len(set(counts.values())) == 1 and counts["middle"] > ladder.MIN_SECTIONS
    text, _ = ladder.deck(tree, thresholds, VDD)
    n = counts["middle"]
    pair = [line.split() for line in text.splitlines() if line.startswith("ccleft_middle_")]
    total = sum(float(fields[3]) for fields in pair)
    coupling = [k for k in tree.couplings if (k.first, k.second) == ("left", "middle")][0]
    assert total == pytest.approx(coupling.c * 2000e-6, rel=1e-5, abs=0)
    by_node = {}
    for name, a, b, value in pair:
        by_node[(a, b)] = by_node.get((a, b), 0.0) + float(value)
    # half a section's coupling at each end of the lines, a whole section's between
    section = coupling.c * 2000e-6 / n
    assert by_node[("quiet_left", "driver")] == pytest.approx(section / 2, rel=1e-5, abs=0)
    assert by_node[(f"left_{n}", f"middle_{n}")] == pytest.approx(section / 2, rel=1e-5, abs=0)
    assert by_node[("left_7", "middle_7")] == pytest.approx(section, rel=1e-5, abs=0)
    assert not any(line.startswith("ccleft_right_") for line in text.splitlines())


def test_ltra_agrees_with_the_ladder(thresholds, tmp_path):
    tree = trees.build("trees/line_met5_4um_3mm.toml")
    found = ladder.simulate(tree, thresholds, VDD, tmp_path, scales=(1,), ltra=True)
    assert found["ltra"]["end"].delay == pytest.approx(found[1]["end"].delay, rel=0.005, abs=0)
    assert found["ltra"]["end"].slew == pytest.approx(found[1]["end"].slew, rel=0.02, abs=0)


def test_ltra_refuses_a_tree(thresholds):
    tree = trees.build("trees/fishbone_sdlclkp_4_met5.toml")
    with pytest.raises(trees.TreeError, match="single line only"):
        ladder.deck(tree, thresholds, VDD, ltra=True)


def test_unsettled_sink_fails():
    tree = trees.build("trees/line_met5_4um_3mm.toml")
    session = ladder.Session("short", "", {})
    session.values = {"final_end": VDD * 0.97, "delay_end": 1e-11, "slew_end": 1e-11}
    with pytest.raises(trees.TreeError, match="when the run ends"):
        ladder.results(tree, session, VDD)
    session.values["final_end"] = VDD * 0.99
    assert ladder.results(tree, session, VDD)["end"].delay == 1e-11


@pytest.mark.parametrize("case", ["trees/line_met5_4um_3mm.toml", "tests/cases/trees/cell_driven_line.toml"],
                         ids=["lc_dominated", "rc_dominated"])
def test_equivalent_elmore_against_ngspice_is_reported(case, thresholds, tmp_path, capsys):
    tree = trees.build(case)
    lumped = trees.lumped(tree)
    sink = tree.sinks[0].name
    reference = ladder.simulate(tree, thresholds, VDD, tmp_path)[1][sink].delay
    formula = figures.equivalent_elmore(lumped)[lumped.sinks[sink]]
    error = (formula - reference) / reference * 100
    with capsys.disabled():
        print(f"\n{tree.name}: equation 13 gives {formula * 1e12:.2f} ps, ngspice {reference * 1e12:.2f} ps "
              f"({error:+.1f}%), node damping {figures.node_damping(lumped)[lumped.sinks[sink]]:.3f}")
    assert math.isfinite(error)


def test_figures_table_with_reference(tmp_path):
    from uvula.wires.table import figures_text
    text = figures_text("tests/cases/trees/good_line.toml", reference=True, folder=tmp_path)
    assert "tree case (tests/cases/trees/good_line.toml): source 20.0 ohm, ramp 16.70 ps" in text
    row = [line for line in text.splitlines() if line.startswith("end ")][0].split()
    assert len(row) == 7 and float(row[5]) > 0


def test_datasheet_gives_the_bracket_at_three_widths(tmp_path):
    from uvula.wires.datasheet import text
    sheet = text("python -m uvula.wires.datasheet", folder=tmp_path)
    # one row in the layer table and one per width in the bracket table
    assert sheet.count("   * - met4\n") == 1 + 3 and sheet.count("   * - met5\n") == 1 + 3
