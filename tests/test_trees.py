# ---------------------------------------------------------------------------
# test_trees.py: tree descriptions, the builder and the lumped tree
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from uvula.liberty.table import lookup
from uvula.wires import inductance, layers, trees
from uvula.wires.trees import TreeError

CASES = Path("tests/cases/trees")
LIBRARY = Path("lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib")


@pytest.mark.parametrize("case, message", [
    ("zero_rise", r"\[driver\]: field rise = 0 must be above zero"),
    ("negative_length", r"segment 1: field length = -500 must be above zero"),
    ("missing_length", r"segment 1: field length missing"),
    ("unknown_layer", r"segment 1: field layer: unknown layer 'met9x'"),
    ("missing_parent", r"segment a: field parent names 'trunk', which is no segment"),
    ("parent_loop", r"segments a, b form a loop of parents"),
    ("two_coupled_lines", r"coupled 1: field segments holds 2 lines"),
])
def test_garbled_description_stops_with_file_and_field(case, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(TreeError, match=message) as caught:
        trees.build(path)
    assert str(path) in str(caught.value)


def test_missing_description_fails(tmp_path):
    with pytest.raises(TreeError, match="No such file"):
        trees.read(tmp_path / "none.toml")


def test_line_takes_the_layer_and_bracket_values():
    tree = trees.build(CASES / "good_line.toml")
    segment = tree.segments[0]
    found = inductance.bracket("met5", 4.0)
    assert segment.l == pytest.approx(found.high / 1e-6, rel=1e-12, abs=0)
    assert segment.r == pytest.approx(found.loop_resistance[1] / 1e-6, rel=1e-12, abs=0)
    assert segment.c == pytest.approx(layers.ground_capacitance("met5", 4.0) / 1e-6, rel=1e-12, abs=0)
    # the loop adds the 1.6 um strap to the 4 um wire: 0.0285 / 4 + 0.0285 / 1.6 ohm/um at 25 C
    assert segment.r * 1e-6 == pytest.approx(0.0285 / 4 + 0.0285 / 1.6, rel=1e-3, abs=0)


def test_lumped_tree_keeps_totals():
    tree = trees.build(CASES / "good_line.toml")
    lumped = trees.lumped(tree, sections=10)
    segment = tree.segments[0]
    assert lumped.size == 12
    assert lumped.r.sum() == pytest.approx(20.0 + segment.r * 500e-6, rel=1e-12, abs=0)
    assert lumped.l.sum() == pytest.approx(segment.l * 500e-6, rel=1e-12, abs=0)
    assert lumped.c.sum() == pytest.approx(segment.c * 500e-6 + 5e-15, rel=1e-12, abs=0)
    assert lumped.sinks == {"end": 11}


def test_cell_driver_takes_the_slope_of_delay_against_load():
    tree = trees.build(CASES / "cell_driven_line.toml")
    from liberty.parser import parse_liberty
    from uvula.kit.liberty import subgroup
    cell = subgroup(parse_liberty(LIBRARY.read_text()), "cell", "sky130_fd_sc_hd__sdlclkp_4")
    gclk = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "GCLK"][0]
    timing = [t for t in gclk.get_groups("timing") if str(t["related_pin"]).strip('"') == "CLK"][0]
    lut = timing.get_groups("cell_rise")[0]
    index_1, index_2 = lut.get_array("index_1")[0], lut.get_array("index_2")[0]
    values = lut.get_array("values")
    a, b = index_2[-2], index_2[-1]
    hand = (lookup(index_1, index_2, values, 0.1, b) - lookup(index_1, index_2, values, 0.1, a)) / (b - a) * 1e3
    assert tree.driver.resistance == pytest.approx(hand, rel=1e-12, abs=0)
    assert 1000 < tree.driver.resistance < 3000


def test_cell_sink_takes_the_library_pin_capacitance():
    tree = trees.build("trees/fishbone_sdlclkp_4_met5.toml")
    ff = [s for s in tree.sinks if s.name == "ff1"][0]
    assert ff.capacitance == pytest.approx(2.0708e-15, rel=1e-6, abs=0)


def test_three_coupled_lines_couple_neighbours(tmp_path):
    text = (CASES / "two_coupled_lines.toml").read_text().replace('segments = ["a", "b"]', 'segments = ["a", "b", "c"]')
    text += '\n[[segment]]\nname   = "c"\nparent = "driver"\nlayer  = "met5"\nwidth  = 4.0\nlength = 500.0\n'
    path = tmp_path / "three.toml"
    path.write_text(text)
    tree = trees.build(path)
    pairs = {(k.first, k.second): k for k in tree.couplings}
    assert set(pairs) == {("a", "b"), ("b", "c"), ("a", "c")}
    assert pairs[("a", "b")].c == pairs[("b", "c")].c > 0 and pairs[("a", "c")].c == 0
    assert pairs[("a", "b")].m > pairs[("a", "c")].m > 0
    # a loop mutual never exceeds the loop self inductance
    assert pairs[("a", "b")].m < tree.segment("a").l


def test_coupled_lines_take_a_shielded_fringe_per_neighbour():
    tree = trees.build("tests/cases/coupled/magic_met5_1mm.toml")
    # area 6.32063e-06 * 1.6, open edge 3.8851e-05, shielded fringe 1.53269e-05 less the area, in pF/um
    area, edge = 6.32063e-06 * 1.6, 3.8851e-05
    fringe = 1.53269e-05 - area
    expected = {"first": area + edge + fringe, "middle": area + 2 * fringe, "third": area + edge + fringe}
    for name, value in expected.items():
        assert tree.segment(name).c * 1e-6 == pytest.approx(value * 1e-12, rel=1e-9, abs=0)
    # the middle line's ground is the area and two shielded fringes: 20.54 aF/um against 87.8 alone
    assert tree.segment("middle").c < 0.25 * layers.ground_capacitance("met5", 1.6) / 1e-6
    # a line outside every coupled group keeps the isolated value
    assert trees.build(CASES / "good_line.toml").segments[0].c == pytest.approx(
        layers.ground_capacitance("met5", 4.0) / 1e-6, rel=1e-12, abs=0)


def test_line_in_two_coupled_groups_fails():
    with pytest.raises(TreeError, match=r"shared_line.toml: coupled 2: segment c is already a line of coupled 1"):
        trees.build("tests/cases/coupled/shared_line.toml")


@pytest.mark.parametrize("path", sorted(Path("trees").glob("*.toml")), ids=lambda p: p.stem)
def test_every_study_tree_builds_with_finite_figures(path):
    from uvula.wires import figures
    tree = trees.build(path)
    lumped = trees.lumped(tree)
    for values in (figures.node_damping(lumped), figures.equivalent_elmore(lumped)):
        assert all(np.isfinite(values[k]) for k in lumped.sinks.values())
