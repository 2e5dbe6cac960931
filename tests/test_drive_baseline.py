# ---------------------------------------------------------------------------
# test_drive_baseline.py: OpenSTA's RC baseline of a clock path
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from uvula.drive import baseline
from uvula.drive.baseline import BaselineError
from uvula.liberty.table import lookup
from uvula.wires import spef, trees
from uvula.wires.trees import TreeError

CASES   = Path("tests/cases/path")
LIBRARY = Path("lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib")
GATE    = "sky130_fd_sc_hd__sdlclkp_4"
FLOP    = "sky130_fd_sc_hd__dfrtp_2"
SLEW    = 0.1      # ns at the gate's CLK
LOAD    = 0.01     # pF on each Q
PHYSICAL = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff")


@pytest.fixture(scope="module")
def library():
    return parse_liberty(LIBRARY.read_text())


def _pin(library, cell, pin):
    group = next(g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell)
    return next(p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == pin)


def _table(library, cell, pin, related, name, when=None, kind="combinational"):
    """(index_1, index_2, values) of one table, read straight from the written Liberty."""
    for timing in _pin(library, cell, pin).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != related:
            continue
        if str(timing["timing_type"]).strip('"') != kind:
            continue
        if when is not None and str(timing["when"]).strip('"') != when:
            continue
        table = timing.get_groups(name)[0]
        return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
                table.get_array("values"))
    raise AssertionError(f"{cell} {related} to {pin}: no {name}")


@pytest.fixture(scope="module")
def tree():
    return trees.build(CASES / "gate_two_flops.toml")


@pytest.fixture(scope="module")
def timed(tree, tmp_path_factory):
    folder = tmp_path_factory.mktemp("baseline")
    return baseline.baseline(tree, LIBRARY, SLEW, LOAD, folder)


# ---------------------------------------------------------------------------
# the build's calculators
# ---------------------------------------------------------------------------

def test_calculators_come_from_the_build(timed):
    offered = baseline.offered_calculators()
    # the names the architecture expects, each found in the list this build prints
    for name in PHYSICAL:
        assert name in offered
    _, result = timed
    assert result.offered == offered
    assert set(result.timings) == set(offered)


def test_calculator_the_build_lacks_fails(tree, tmp_path):
    _, result = baseline.baseline(tree, LIBRARY, SLEW, LOAD, tmp_path, calculators=["nosuch"])
    print("\n".join(result.problems))
    assert not result.passed
    assert any("delay calculator nosuch not found" in p for p in result.problems)
    assert any(p.startswith("delay calculator nosuch is not among") for p in result.problems)


# ---------------------------------------------------------------------------
# one arrival by hand
# ---------------------------------------------------------------------------

def test_lumped_arrival_is_the_sum_of_table_values(timed, library):
    setup, result = timed
    assert result.passed, result.problems
    assert setup.pins == ["driver/GCLK", "ff1/CLK", "ff2/CLK", "ff1/Q", "ff2/Q"]
    wire = spef.read(setup.spef)[0].total
    pin = _pin(library, FLOP, "CLK")
    load = {"rise": wire + 2 * float(pin["rise_capacitance"]), "fall": wire + 2 * float(pin["fall_capacitance"])}

    # gate at the whole load, then the flop at the gate's rise slew and the Q load
    gate = {name: lookup(*_table(library, GATE, "GCLK", "CLK", name, "GATE&!SCE"), SLEW, load["rise"])
            for name in ("cell_rise", "rise_transition")}
    flop = {name: lookup(*_table(library, FLOP, "Q", "CLK", name, kind="rising_edge"), gate["rise_transition"], LOAD)
            for name in ("cell_rise", "cell_fall")}
    hand = {"rise": gate["cell_rise"] + flop["cell_rise"], "fall": gate["cell_rise"] + flop["cell_fall"]}
    # a swapped edge must move the sum by far more than the bound
    assert abs(hand["rise"] - hand["fall"]) > 0.02

    lumped = result.timings["lumped_cap"]
    assert lumped["ff1/CLK"].rise == pytest.approx(gate["cell_rise"], abs=0.5e-3)
    assert lumped["ff1/CLK"].rise_slew == pytest.approx(gate["rise_transition"], abs=0.5e-3)
    for edge in ("rise", "fall"):
        assert getattr(lumped["ff2/Q"], edge) == pytest.approx(hand[edge], abs=0.5e-3)

    # the short spine shields little, so every calculator lands within 1% of the lumped sum
    for name in PHYSICAL:
        for edge in ("rise", "fall"):
            assert getattr(result.timings[name]["ff2/Q"], edge) == pytest.approx(hand[edge], rel=0.01), name


def test_far_flop_is_not_earlier(timed):
    _, result = timed
    for name in PHYSICAL:
        pins = result.timings[name]
        assert pins["ff2/CLK"].rise >= pins["ff1/CLK"].rise >= pins["driver/GCLK"].rise


# ---------------------------------------------------------------------------
# reading OpenSTA's lines
# ---------------------------------------------------------------------------

BLOCK = ["time_path.tcl: calculators a b",
         "time_path.tcl: calculator a",
         "time_path.tcl: pin ff1/CLK",
         "(clock ^) r 0.5000000:0.5100000 f ---:---",
         "(clock v) r ---:--- f 50.4000000:50.4200000",
         "ff1/CLK ^ 0.2000000:0.2000000 v 0.1000000:0.1000000",
         "time_path.tcl: done"]


def test_parse_takes_the_late_value_and_the_falling_edge_at_half():
    timings, offered, problems = baseline.parse(BLOCK)
    assert problems == [] and offered == ["a", "b"]
    found = timings["a"]["ff1/CLK"]
    assert found.rise == pytest.approx(0.51, abs=1e-12)
    assert found.fall == pytest.approx(0.42, abs=1e-9)
    assert (found.rise_slew, found.fall_slew) == (0.2, 0.1)


def test_unparsed_line_is_a_problem():
    lines = BLOCK[:5] + ["ff1/CLK ^ 0.2 v"] + BLOCK[5:]
    _, _, problems = baseline.parse(lines)
    assert problems == ["unparsed line under a ff1/CLK: 'ff1/CLK ^ 0.2 v'"]


def test_line_outside_a_block_is_a_problem():
    lines = BLOCK[:2] + ["Note: something"] + BLOCK[2:]
    _, _, problems = baseline.parse(lines)
    assert problems == ["unparsed line outside a pin's block: 'Note: something'"]


def test_arrival_from_both_clock_edges_is_a_problem():
    lines = BLOCK[:4] + ["(clock v) r 50.6:50.6 f 50.4:50.4"] + BLOCK[5:]
    _, _, problems = baseline.parse(lines)
    assert problems == ["a: ff1/CLK rise: arrivals from both clock edges"]


def test_missing_liberty_fails(tree, tmp_path):
    setup = baseline.setup(tree, LIBRARY, LOAD, tmp_path)
    result = baseline.run(tmp_path / "none.lib", setup.verilog, setup.top, setup.spef, setup.clock, SLEW,
                          setup.pins, setup.loads, setup.ties, ["dmp_ceff_elmore"])
    assert not result.passed
    assert f"liberty {tmp_path}/none.lib missing" in result.problems
    assert any(p.startswith("OpenSTA: Error: cannot read file") for p in result.problems)


def test_pin_not_reported_fails(tree, tmp_path):
    setup = baseline.setup(tree, LIBRARY, LOAD, tmp_path)
    result = baseline.run(LIBRARY, setup.verilog, setup.top, setup.spef, setup.clock, SLEW,
                          setup.pins + ["ff3/Q"], setup.loads, setup.ties, ["dmp_ceff_elmore"])
    print("\n".join(result.problems))
    assert not result.passed


def test_without_opensta_fails(tree, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(BaselineError, match="sta \\(OpenSTA\\) not found on PATH"):
        baseline.baseline(tree, LIBRARY, SLEW, LOAD, tmp_path, calculators=["dmp_ceff_elmore"])


def test_ideal_source_is_refused(tmp_path):
    tree = trees.build("tests/cases/unseen/fault_met5_4um_2mm.toml")
    with pytest.raises(TreeError, match="an ideal source has no cell"):
        baseline.setup(tree, LIBRARY, LOAD, tmp_path)


@pytest.mark.parametrize("slew, load", [(0.0, LOAD), (SLEW, -1e-6), (float("nan"), LOAD)])
def test_garbled_stimulus_is_refused(tree, tmp_path, slew, load):
    with pytest.raises(BaselineError):
        baseline.baseline(tree, LIBRARY, slew, load, tmp_path, calculators=["dmp_ceff_elmore"])
