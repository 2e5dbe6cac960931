# ---------------------------------------------------------------------------
# test_drive_model.py: cells of the written library driving trees
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvula.drive import thevenin
from uvula.drive.model import DriveError, DriverArc, Prediction, load_sidecar, predict
from uvula.wires import trees
from uvula.wires.trees import Driver, Segment, Sink, WireTree

ROOT     = Path(__file__).resolve().parent.parent
SIDECARS = ROOT / "lib" / "tt_025C_1v80" / "ecsm"
SPINE    = ROOT / "tests" / "cases" / "drive_model" / "spine_met5_3mm_taps.toml"
VDD      = 1.8
GATE     = DriverArc("sky130_fd_sc_hd__sdlclkp_4", "CLK", "GCLK", "GATE&!SCE", 0.1)
FLOP     = DriverArc("sky130_fd_sc_hd__dfrtp_2", "CLK", "Q", None, 0.1)


@pytest.fixture(scope="module")
def sidecars():
    return {arc.cell: load_sidecar(SIDECARS / f"{arc.cell}.ecsm", arc.cell) for arc in (GATE, FLOP)}


@pytest.fixture(scope="module")
def spine(kit):
    return trees.build(SPINE, kit)


def lumped(capacitance):
    """One load behind 0.01 ohm of wire without capacitance."""
    stub = Segment("stub", "driver", "met5", 4.0, 1.0, r=0.01 / 1e-6)
    return WireTree("lumped", "synthetic lumped", Driver(1.0, 1e-10), [stub], [Sink("load", "stub", capacitance)])


# ---------------------------------------------------------------------------
# lumped load: the model gives back the table
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_lumped_load_gives_back_the_interpolated_waveform(sidecars, thresholds, edge):
    arc = DriverArc(GATE.cell, "CLK", "GCLK", "GATE&!SCE", 0.17)
    found = predict(lumped(0.1e-12), arc, edge, sidecars[GATE.cell], VDD, thresholds())
    assert found.steps == 1
    assert found.ceff == pytest.approx(0.1, rel=1e-9)
    waves = thevenin.waveform_set(thevenin.select_group(sidecars[GATE.cell], "CLK", "GCLK", "GATE&!SCE"), edge)
    times = thevenin.crossings(waves, 0.17, 0.1)
    delay, slew = found.sinks["load"]
    assert delay == pytest.approx(times[6], abs=0.05e-3)
    assert slew == pytest.approx(times[9] - times[3], abs=0.05e-3)


@pytest.mark.parametrize("capacitance, passes", [(0.32220e-12, True), (0.32235e-12, False)])
def test_ceff_just_past_the_last_load_fails(sidecars, thresholds, capacitance, passes):
    # dfrtp_2's last load is 0.322276 pF
    tree = lumped(capacitance)
    if passes:
        found = predict(tree, FLOP, "fall", sidecars[FLOP.cell], VDD, thresholds())
        assert found.ceff == pytest.approx(0.3222, rel=1e-5)
    else:
        with pytest.raises(DriveError, match=r"sky130_fd_sc_hd__dfrtp_2 CLK to Q at an input slew of 0.1 ns, fall "
                                             r"output, tree lumped \(synthetic lumped\): Ceff settles at 0.3223\d* "
                                             r"pF, off the fall waveform grid"):
            predict(tree, FLOP, "fall", sidecars[FLOP.cell], VDD, thresholds())


def test_slew_just_past_the_grid_names_the_group(sidecars, thresholds):
    arc = DriverArc(GATE.cell, "CLK", "GCLK", "GATE&!SCE", 1.5 * (1 + 1e-9))
    with pytest.raises(DriveError, match=r"sky130_fd_sc_hd__sdlclkp_4 CLK to GCLK when GATE&!SCE at an input slew "
                                         r"of 1.5 ns, rise output, tree lumped .*slew 1.5 ns lies off"):
        predict(lumped(0.05e-12), arc, "rise", sidecars[GATE.cell], VDD, thresholds())
    arc = DriverArc(GATE.cell, "CLK", "GCLK", "GATE&!SCE", 1.5)
    assert predict(lumped(0.05e-12), arc, "rise", sidecars[GATE.cell], VDD, thresholds()).steps == 1


def test_group_without_when_on_a_gate_with_three_is_refused(sidecars, thresholds):
    arc = DriverArc(GATE.cell, "CLK", "GCLK", None, 0.1)
    with pytest.raises(DriveError, match="has 3 timing groups"):
        predict(lumped(0.05e-12), arc, "rise", sidecars[GATE.cell], VDD, thresholds())


# ---------------------------------------------------------------------------
# the design review's spine
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_gate_into_3_mm_of_met5_with_eight_taps(sidecars, spine, thresholds, edge):
    found = predict(spine, GATE, edge, sidecars[GATE.cell], VDD, thresholds())
    assert isinstance(found, Prediction) and found.edge == edge
    assert found.total == pytest.approx(8 * 0.0020708 + sum(s.c * s.length * 1e-6 for s in spine.segments) * 1e12)

    # a short spine: Ceff settles in two runs a little under the total
    assert found.steps == 2
    assert 0.95 * found.total < found.ceff < found.total
    assert abs(found.history[-1] - found.history[-2]) < 0.001 * found.history[-2]

    # far taps later than near ones, the Elmore estimate ordered alike
    delays = [found.sinks[f"ff{k}"][0] for k in range(1, 9)]
    assert delays == sorted(delays) and delays[0] > found.driving[0]
    elmore = [found.elmore[f"ff{k}"] for k in range(1, 9)]
    assert elmore == sorted(elmore)

    # vth inside its bounds, and Rd barely matters behind kilohms
    low, high = found.vth_range
    assert -VDD <= low and high <= 2 * VDD
    for name in ("half", "double"):
        for sink, (delay, slew) in found.sensitivity[name].items():
            assert abs(delay - found.sinks[sink][0]) < 1e-3
            assert abs(slew - found.sinks[sink][1]) < 5e-3
    assert found.halving < 1


def test_flop_into_the_spine_starts_at_its_last_load(sidecars, spine, thresholds):
    # the total (0.3255 pF) lies past dfrtp_2's grid; the fall edge settles inside it, the slower rise
    # edge sees less shielding and settles past it
    found = predict(spine, FLOP, "fall", sidecars[FLOP.cell], VDD, thresholds())
    assert found.history[0] == pytest.approx(0.322276)
    assert found.ceff < 0.322276 < found.total
    with pytest.raises(DriveError, match="rise output, tree spine_met5_3mm_taps .*Ceff settles at .* off the rise"):
        predict(spine, FLOP, "rise", sidecars[FLOP.cell], VDD, thresholds())
