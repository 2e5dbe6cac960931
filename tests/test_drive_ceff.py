# ---------------------------------------------------------------------------
# test_drive_ceff.py: Ceff iteration, time step and halving check
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from uvula.drive import ceff
from uvula.drive.ceff import CeffError, Shares
from uvula.drive.model import DriveError, DriverArc, predict
from uvula.kit.liberty import Thresholds
from uvula.liberty.ecsm import Sidecar, TimingGroup, WaveformSet
from uvula.wires.trees import Coupling, Driver, Segment, Sink, WireTree

FRACTIONS  = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98]
THRESHOLDS = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0)
VDD        = 1.8


# ---------------------------------------------------------------------------
# synthetic drivers and loads
# ---------------------------------------------------------------------------

def ramp_set(edge, loads, span, rd=0.001, delay=0.1):
    """Straight-ramp crossings: delay + 0.1 slew + rd ln 2 C + (f - 0.5) span(C) in ns; the 50% crossing
    grows with load by rd ln 2 alone, so Rd is rd (kohm) whatever the span does."""
    slews = [0.05, 0.1, 0.2]
    times = np.zeros((len(slews), len(loads), len(FRACTIONS)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            times[i, j] = delay + 0.1 * slew + rd * math.log(2) * load + (np.array(FRACTIONS) - 0.5) * span(load)
    return WaveformSet(edge, list(FRACTIONS), slews, list(loads), times)


def sidecar(sets, cell="nokit_driver"):
    group = TimingGroup("Y", "A", "combinational", "positive_unate", None, None, {s.edge: s for s in sets})
    header = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": ["1", "pf"]}
    return Sidecar("nokit", cell, header, [group])


ARC = DriverArc("nokit_driver", "A", "Y", None, 0.15)


def pi_tree(c1, r, c2):
    """C1 at the driving point (behind 0.01 ohm) and C2 behind R, neither segment with capacitance."""
    segments = [Segment("near", "driver", "met4", 1.0, 100.0, r=0.01 / 100e-6),
                Segment("far", "driver", "met4", 1.0, 100.0, r=r / 100e-6)]
    return WireTree("pi", "synthetic pi", Driver(1.0, 1e-10), segments, [Sink("near", "near", c1),
                                                                          Sink("far", "far", c2)])


# ---------------------------------------------------------------------------
# one Ceff against a hand calculation
# ---------------------------------------------------------------------------

C1, R, C2, SPAN = 30e-15, 1000.0, 40e-15, 0.3e-9


def ramp_response(x, tau):
    """Far capacitor of an RC pi driven by a unit ramp of length SPAN at the driving point, x after its
    start, in swings."""
    return (x - tau * (1 - math.exp(-x / tau))) / SPAN


def test_pi_load_ceff_against_the_closed_form():
    waves = ramp_set("rise", [0.01, 0.05, 0.1], lambda load: SPAN * 1e9)
    found = predict(pi_tree(C1, R, C2), ARC, "rise", sidecar([waves, ramp_set("fall", [0.01, 0.05, 0.1],
                                                                                    lambda load: 0.3)]), VDD,
                    THRESHOLDS)

    # with Rd at 1 ohm the driving point follows the ramp; at its 50% point the far capacitor holds
    # 1/2 - (tau / T)(1 - exp(-T / 2 tau)) of the swing, so Ceff = C1 + C2 (1 - (2 tau / T)(1 - exp(-T / 2 tau)))
    tau = R * C2
    hand = C1 + C2 * (1 - 2 * tau / SPAN * (1 - math.exp(-SPAN / (2 * tau))))
    assert hand == pytest.approx(59.583e-15, rel=1e-4)
    assert found.ceff == pytest.approx(hand / 1e-12, rel=0.002)
    assert found.total == pytest.approx(0.07, rel=1e-12)
    assert found.rd == pytest.approx(0.001, rel=1e-9)
    assert found.steps == 2

    # the far sink's crossings by the same ramp, counted from the input's 50% point as the table is
    start = (0.1 + 0.1 * 0.15 + 0.001 * math.log(2) * found.ceff - 0.5 * SPAN * 1e9) * 1e-9
    far = {share: start + brentq(lambda x: ramp_response(x, tau) - share, 1e-15, SPAN, xtol=1e-20)
           for share in (0.2, 0.5, 0.8)}
    delay, slew = found.sinks["far"]
    assert delay * 1e-9 == pytest.approx(far[0.5], abs=0.2e-12)
    assert slew * 1e-9 == pytest.approx(far[0.8] - far[0.2], abs=0.2e-12)
    assert found.sinks["near"][0] * 1e-9 == pytest.approx(start + 0.5 * SPAN, abs=0.2e-12)


def test_pi_load_elmore_with_rd_as_the_source():
    waves = [ramp_set(edge, [0.01, 0.05, 0.1], lambda load: 0.2, rd=2.0) for edge in ("rise", "fall")]
    found = predict(pi_tree(C1, R, C2), ARC, "fall", sidecar(waves), VDD, THRESHOLDS)
    assert found.rd == pytest.approx(2.0, rel=1e-9)
    # 0.695 (Rd (C1 + C2) + R C2) at the far sink, 0.695 (Rd (C1 + C2) + 0.01 C1) at the near one
    assert found.elmore["far"] == pytest.approx(0.695 * (2000 * (C1 + C2) + R * C2) * 1e9, rel=1e-9)
    assert found.elmore["near"] == pytest.approx(0.695 * (2000 * (C1 + C2) + 0.01 * C1) * 1e9, rel=1e-9)
    # the table's 50% crossing is 0.1 + 0.1 slew + Rd ln 2 C, so the cell's own share is 0.115 ns
    assert found.intrinsic == pytest.approx(0.115, rel=1e-9)


def test_falling_edge_mirrors_the_rising_one():
    waves = ramp_set("rise", [0.01, 0.05, 0.1], lambda load: 0.1 + 3 * load, rd=2.0)
    fall = WaveformSet("fall", waves.fractions, waves.slews, waves.loads, waves.times.copy())
    pair = sidecar([waves, fall])
    rise_found = predict(pi_tree(C1, R, C2), ARC, "rise", pair, VDD, THRESHOLDS)
    fall_found = predict(pi_tree(C1, R, C2), ARC, "fall", pair, VDD, THRESHOLDS)
    assert fall_found.ceff == pytest.approx(rise_found.ceff, rel=1e-12)
    for sink in ("near", "far"):
        assert fall_found.sinks[sink] == pytest.approx(rise_found.sinks[sink], rel=1e-12)
    low, high = rise_found.vth_range
    assert fall_found.vth_range == pytest.approx((VDD - high, VDD - low), rel=1e-12)


def test_shares_follow_each_edges_thresholds():
    uneven = Thresholds(50.0, 50.0, 45.0, 55.0, 10.0, 30.0, 90.0, 70.0, 1.0)
    assert Shares.of(uneven, "rise") == Shares(0.45, 0.10, 0.90)
    # a falling edge passes its upper threshold first: 70% of VDD is 0.3 of the way down
    assert tuple(vars(Shares.of(uneven, "fall")).values()) == pytest.approx((0.45, 0.30, 0.70), abs=1e-15)


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

def slow_sidecar(slope):
    """A driver whose edge slows so steeply with load that Ceff creeps towards its fixed point behind a
    10 kohm, 40 fF far end."""
    loads = [0.01, 0.03, 0.05, 0.1]
    waves = [ramp_set(edge, loads, lambda load: 0.3 + slope * (load - 0.01), delay=10.0) for edge in ("rise", "fall")]
    return sidecar(waves)


def test_iteration_just_inside_twenty_steps_settles():
    found = predict(pi_tree(2e-15, 10000.0, 40e-15), ARC, "rise", slow_sidecar(78.0), VDD, THRESHOLDS)
    assert found.steps == 20
    assert abs(found.history[-1] - found.history[-2]) < 0.001 * found.history[-2]
    assert abs(found.history[-2] - found.history[-3]) >= 0.001 * found.history[-3]


def test_iteration_needing_twenty_one_steps_fails_naming_the_point():
    tree = pi_tree(2e-15, 10000.0, 40e-15)
    with pytest.raises(DriveError, match=r"nokit_driver A to Y at an input slew of 0.15 ns, rise output, tree pi "
                                         r"\(synthetic pi\): Ceff has not settled to 0.1% within 20 steps"):
        predict(tree, ARC, "rise", slow_sidecar(77.5), VDD, THRESHOLDS)
    waves = slow_sidecar(77.5).groups[0].sets["rise"]
    assert ceff.settle(tree, waves, "rise", 0.15, THRESHOLDS, steps=21).steps == 21


def test_ceff_settling_below_the_grid_fails():
    with pytest.raises(DriveError, match=r"rise output, tree pi .*Ceff settles at 0.00866\d* pF, off the rise "
                                         r"waveform grid \(0.01 to 0.1 pF\)"):
        predict(pi_tree(2e-15, 10000.0, 40e-15), ARC, "rise", slow_sidecar(60.0), VDD, THRESHOLDS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_off_the_grid_fails_naming_the_point(edge):
    waves = [ramp_set(e, [0.01, 0.05, 0.1], lambda load: 0.2) for e in ("rise", "fall")]
    past = DriverArc("nokit_driver", "A", "Y", None, 0.2 * (1 + 1e-9))
    with pytest.raises(DriveError, match=rf"nokit_driver A to Y at an input slew of 0.2 ns, {edge} output, tree pi"
                                         rf".*slew 0.2 ns lies off the {edge} waveform grid"):
        predict(pi_tree(C1, R, C2), past, edge, sidecar(waves), VDD, THRESHOLDS)
    edge_of_grid = DriverArc("nokit_driver", "A", "Y", None, 0.2)
    assert predict(pi_tree(C1, R, C2), edge_of_grid, edge, sidecar(waves), VDD, THRESHOLDS).steps == 2


def test_vth_past_twice_vdd_fails():
    # a steep 50% slope (Rd of 10 kohm) on a 20 ps edge gives vth a peak far past 2 VDD
    waves = [ramp_set(e, [0.01, 0.05, 0.1], lambda load: 0.02, rd=10.0) for e in ("rise", "fall")]
    with pytest.raises(DriveError, match=r"vth at Ceff 0.07 pF spans .* outside -1 to 2"):
        predict(pi_tree(C1, R, C2), ARC, "rise", sidecar(waves), VDD, THRESHOLDS)


def test_wrong_cell_edge_and_vdd_are_refused():
    waves = [ramp_set(e, [0.01, 0.05, 0.1], lambda load: 0.2) for e in ("rise", "fall")]
    other = DriverArc("nokit_other", "A", "Y", None, 0.15)
    with pytest.raises(DriveError, match="nokit_other A to Y .*the sidecar is nokit_driver's"):
        predict(pi_tree(C1, R, C2), other, "rise", sidecar(waves), VDD, THRESHOLDS)
    with pytest.raises(DriveError, match="output edge 'up' is neither rise nor fall"):
        predict(pi_tree(C1, R, C2), ARC, "up", sidecar(waves), VDD, THRESHOLDS)
    with pytest.raises(DriveError, match="vdd = 0 V must be above 0"):
        predict(pi_tree(C1, R, C2), ARC, "rise", sidecar(waves), 0, THRESHOLDS)


# ---------------------------------------------------------------------------
# time step and halving
# ---------------------------------------------------------------------------

def branching_tree(first, second, l=0.8e-6):
    """Two met5 branches from the driver, `first` and `second` um long, with a sink at each end."""
    segments = [Segment("a", "driver", "met5", 4.0, first, r=25000.0, l=l, c=1e-10),
                Segment("b", "driver", "met5", 4.0, second, r=25000.0, l=l, c=1e-10)]
    return WireTree("branches", "synthetic branches", Driver(1.0, 1e-10), segments,
                    [Sink("a", "a", 2e-15), Sink("b", "b", 2e-15)])


class FakeSource:
    def crossing(self, share):
        return {0.2: 0.1, 0.8: 0.4}[share]


def test_step_follows_the_shortest_sink_flight_in_either_order():
    speed = math.sqrt(0.8e-6 * 1e-10)
    for first, second in ((300.0, 900.0), (900.0, 300.0)):
        step = ceff.time_step(branching_tree(first, second), FakeSource())
        assert step == pytest.approx(300e-6 * speed / 20, rel=1e-12)
    # without inductance the driver's 20 to 80% time rules: 0.3 ns / 100
    assert ceff.time_step(branching_tree(300.0, 900.0, l=0.0), FakeSource()) == pytest.approx(3e-12, rel=1e-12)
    # and a long flight leaves it to the driver too
    assert ceff.time_step(branching_tree(3e5, 4e5), FakeSource()) == pytest.approx(3e-12, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_move_is_the_largest_in_either_order(order):
    coarse = {"a": (100e-12, 50e-12), "b": (200e-12, 80e-12)}
    fine = {"a": (100.1e-12, 50e-12), "b": (200e-12, 80.3e-12)}
    if order:
        coarse, fine = ({k: coarse[k] for k in ("b", "a")}, {k: fine[k] for k in ("b", "a")})
    ratio, name, what, move = ceff.worst_move(coarse, fine)
    assert (name, what) == ("b", "slew")
    assert ratio == pytest.approx(0.3e-12 / (0.002 * 80.3e-12), rel=1e-9)


@pytest.mark.parametrize("delay, move, passes", [(10e-12, 0.0499e-12, True), (10e-12, 0.0501e-12, False),
                                                 (100e-12, 0.199e-12, True), (100e-12, 0.201e-12, False)])
def test_halving_bound_just_past_the_limit(delay, move, passes):
    # at 10 ps the 0.05 ps floor is the bound, at 100 ps the 0.2% share (0.2 ps)
    ratio = ceff.worst_move({"a": (delay + move, 5e-12)}, {"a": (delay, 5e-12)})[0]
    assert (ratio < 1) == passes


def test_halving_check_catches_a_coarse_step():
    waves = ramp_set("rise", [0.01, 0.05, 0.1], lambda load: 0.2)
    tree = pi_tree(C1, R, C2)
    source = ceff.thevenin.fit(waves, "rise", 0.15, 0.06)
    model = ceff.reduced_tree(tree, source.rd * 1e3, source)
    shares = Shares.of(THRESHOLDS, "rise")
    good = model.search(source, shares, ceff.time_step(tree, source))
    assert ceff.check_halving(model, source, shares, good)[0] < 1
    coarse = model.search(source, shares, 40e-12)
    with pytest.raises(CeffError, match="halving the step of 4e-11 s moves the .* of sink .* by"):
        ceff.check_halving(model, source, shares, coarse)


# ---------------------------------------------------------------------------
# total capacitance
# ---------------------------------------------------------------------------

def test_total_counts_wires_pins_and_coupling_to_quiet_lines():
    tree = branching_tree(300.0, 900.0)
    assert ceff.total_capacitance(tree) == pytest.approx(1e-10 * 1200e-6 + 4e-15, rel=1e-12)

    # three coupled lines: the outer ones are quiet, so only the middle line and its coupling count
    segments = [Segment(name, "driver", "met5", 1.6, 1000.0, r=1e4, l=1e-6, c=c)
                for name, c in (("left", 5e-11), ("middle", 2e-11), ("right", 5e-11))]
    coupled = WireTree("three", "synthetic three", Driver(1.0, 1e-10), segments,
                       [Sink("end", "middle", 3e-15), Sink("quiet", "left", 7e-15)],
                       [Coupling("left", "middle", 7e-11, 0.0), Coupling("middle", "right", 7e-11, 0.0),
                        Coupling("left", "right", 1e-11, 0.0)],
                       coupled=[{"segments": ["left", "middle", "right"]}])
    hand = 2e-11 * 1e-3 + 2 * 7e-11 * 1e-3 + 3e-15
    assert ceff.total_capacitance(coupled) == pytest.approx(hand, rel=1e-12)
    assert ceff.timed_sinks(coupled) == ["end"]
