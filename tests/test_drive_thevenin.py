# ---------------------------------------------------------------------------
# test_drive_thevenin.py: Thevenin source from the ECSM waveforms
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from uvula.drive import thevenin
from uvula.drive.model import DriveError, DriverArc, load_sidecar, predict
from uvula.drive.thevenin import FitError
from uvula.liberty.ecsm import TimingGroup, WaveformSet, read_sidecar
from uvula.spice.session import Session, run
from uvula.wires.trees import Driver, Segment, Sink, WireTree

ROOT      = Path(__file__).resolve().parent.parent
SIDECARS  = ROOT / "lib" / "tt_025C_1v80" / "ecsm"
GATE      = "sky130_fd_sc_hd__sdlclkp_4"
FRACTIONS = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98]
VDD       = 1.8


@pytest.fixture(scope="module")
def gate():
    return read_sidecar(SIDECARS / f"{GATE}.ecsm")


def gate_set(sidecar, edge):
    return thevenin.waveform_set(thevenin.select_group(sidecar, "CLK", "GCLK", "GATE&!SCE"), edge)


# ---------------------------------------------------------------------------
# synthetic table, every corner different
# ---------------------------------------------------------------------------

SLEWS = [0.02, 0.1, 0.4]
LOADS = [0.002, 0.01, 0.05]


def table(edge="rise"):
    """times[slew][load][fraction]: base + a i + b j + c i j per corner, stretched with the fraction."""
    times = np.zeros((3, 3, len(FRACTIONS)))
    for i in range(3):
        for j in range(3):
            delay = 0.1 + 0.03 * i + 0.05 * j + 0.011 * i * j + 0.002 * j * j
            span = 0.04 + 0.01 * i + 0.08 * j + 0.006 * i * j
            times[i, j] = delay + (np.array(FRACTIONS) - 0.5) * span
    return WaveformSet(edge, list(FRACTIONS), list(SLEWS), list(LOADS), times)


def hand_bilinear(values, slew, load):
    i = 0 if slew <= SLEWS[1] else 1
    j = 0 if load <= LOADS[1] else 1
    t = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    u = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - t) * (1 - u) * values[i, j] + t * (1 - u) * values[i + 1, j]
            + (1 - t) * u * values[i, j + 1] + t * u * values[i + 1, j + 1])


def test_synthetic_corners_all_differ():
    corners = table().times[:, :, 6]
    assert len({round(v, 9) for v in corners.ravel()}) == 9


@pytest.mark.parametrize("slew, load", [(0.3, 0.03), (0.05, 0.005), (0.3, 0.005), (0.05, 0.03)])
def test_crossings_off_the_grid_in_both_axes(slew, load):
    waves = table()
    found = thevenin.crossings(waves, slew, load)
    for k in range(len(FRACTIONS)):
        assert found[k] == pytest.approx(hand_bilinear(waves.times[:, :, k], slew, load), abs=1e-12)


def test_rd_is_the_local_slope_of_the_50_percent_crossing():
    waves = table()

    # last interval in both axes: t = 2/3 along slew, the load slope of rows 1 and 2
    slew, load = 0.3, 0.03
    t = (slew - 0.1) / 0.3
    lower = (waves.times[1, 2, 6] - waves.times[1, 1, 6]) / 0.04
    upper = (waves.times[2, 2, 6] - waves.times[2, 1, 6]) / 0.04
    hand = ((1 - t) * lower + t * upper) / math.log(2)
    assert thevenin.resistance(waves, slew, load) == pytest.approx(hand, rel=1e-12)
    # by hand from the corner formula: 0.05 + 0.011 i + 0.002 (2 j + 1) over the interval, at i = 1 + t
    assert hand == pytest.approx((0.05 + 0.011 * (1 + t) + 0.006) / 0.04 / math.log(2), rel=1e-12)

    # first interval differs, so a knot takes the mean of its two neighbours
    first = thevenin.resistance(waves, slew, 0.005)
    assert first == pytest.approx((0.05 + 0.011 * (1 + t) + 0.002) / 0.008 / math.log(2), rel=1e-12)
    knot = thevenin.resistance(waves, slew, 0.01)
    assert knot == pytest.approx((first + hand) / 2, rel=1e-12)


@pytest.mark.parametrize("slew, load, what", [(0.4 * (1 + 1e-9), 0.01, "slew"), (0.02 * (1 - 1e-9), 0.01, "slew"),
                                              (0.1, 0.05 * (1 + 1e-9), "Ceff"), (0.1, 0.002 * (1 - 1e-9), "Ceff")])
def test_off_the_grid_is_an_error(slew, load, what):
    with pytest.raises(FitError, match=f"{what} .* lies off the rise waveform grid"):
        thevenin.fit(table(), "rise", slew, load)


def test_the_grid_edges_themselves_are_inside():
    for slew, load in ((0.4, 0.05), (0.02, 0.002)):
        source = thevenin.fit(table(), "rise", slew, load)
        assert source.crossing(0.5) == pytest.approx(table().times[SLEWS.index(slew), LOADS.index(load), 6])


# ---------------------------------------------------------------------------
# waveform
# ---------------------------------------------------------------------------

def test_waveform_passes_every_crossing_and_is_monotone(gate):
    source = thevenin.fit(gate_set(gate, "rise"), "rise", 0.17, 0.1)
    assert source.wave(source.times) == pytest.approx(FRACTIONS, abs=1e-12)
    t = np.linspace(source.times[0] - 10 * source.rise_time, source.times[-1] + 10 * source.fall_time, 400001)
    v = source.wave(t)
    assert np.all(np.diff(v) > 0)
    assert v[0] < 1e-5 and v[-1] > 1 - 1e-5


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slope_is_analytic_and_continuous_at_the_ends(gate, edge):
    source = thevenin.fit(gate_set(gate, edge), edge, 0.17, 0.1)
    t = np.linspace(source.times[0] - 5 * source.rise_time, source.times[-1] + 5 * source.fall_time, 200001)
    numeric = np.gradient(source.wave(t), t)
    assert np.abs(numeric - source.slope(t)).max() < 1e-3 * source.slope(t).max()

    # value and slope agree on both sides of the first and last crossing
    for end in (source.times[0], source.times[-1]):
        side = np.array([end - 1e-9, end + 1e-9])
        assert abs(np.diff(source.wave(side))[0]) < 1e-8
        assert source.slope(side)[0] == pytest.approx(source.slope(side)[1], rel=1e-6)
        assert source.slope(side)[0] > 0


def test_exponential_end_slopes_against_hand_values():
    # crossings of 1 - exp(-t) hit every share exactly, so the exponential through the first two
    # crossings has slope 0.02 ln(0.05 / 0.02) / (t(0.05) - t(0.02))
    times = -np.log(1 - np.array(FRACTIONS))
    source = thevenin.waveform(FRACTIONS, times)
    first = 0.02 * math.log(2.5) / (times[1] - times[0])
    last = 0.02 * math.log(0.05 / 0.02) / (times[-1] - times[-2])
    assert source.slope(np.array([times[0]]))[0] == pytest.approx(first, rel=1e-12)
    assert source.slope(np.array([times[-1]]))[0] == pytest.approx(last, rel=1e-12)
    # the trailing time constant is exactly the exponential's, 1, as 1 - exp(-t) has one
    assert source.fall_time == pytest.approx(1.0, rel=1e-12)


def test_crossing_inverts_the_waveform(gate):
    source = thevenin.fit(gate_set(gate, "fall"), "fall", 0.17, 0.1)
    for share in (0.01, 0.02, 0.25, 0.5, 0.97, 0.99):
        assert source.wave(np.array([source.crossing(share)]))[0] == pytest.approx(share, abs=1e-12)


def test_crossings_that_do_not_rise_are_refused():
    times = np.linspace(0.1, 0.3, 13)
    times[5] = times[4]
    with pytest.raises(FitError, match="do not rise strictly"):
        thevenin.waveform(FRACTIONS, times)


# ---------------------------------------------------------------------------
# vth range
# ---------------------------------------------------------------------------

def test_source_range_against_dense_samples(gate):
    for edge in ("rise", "fall"):
        source = thevenin.fit(gate_set(gate, edge), edge, 0.17, 0.4)
        t = np.linspace(source.times[0] - 30 * source.rise_time, source.times[-1] + 30 * source.fall_time,
                        400001)
        vth = source.source(t)
        low, high = source.source_range()
        assert high == pytest.approx(vth.max(), abs=1e-6)
        assert low == pytest.approx(min(vth.min(), 0.0), abs=1e-6)
        # a quarter of the resistance lowers the peak
        assert source.source_range(source.rd / 4)[1] < high


@pytest.mark.parametrize("low, high, passes", [(-1.0, 2.0, True), (-1.0001, 1.0, False), (0.0, 2.0001, False),
                                               (-0.9999, 1.9999, True)])
def test_vth_bounds_just_past_each_limit(low, high, passes):
    if passes:
        thevenin.check_range(low, high)
    else:
        with pytest.raises(FitError, match="outside -1 to 2"):
            thevenin.check_range(low, high)


# ---------------------------------------------------------------------------
# groups and sets
# ---------------------------------------------------------------------------

def test_group_chosen_by_when(gate):
    group = thevenin.select_group(gate, "CLK", "GCLK", "GATE & !SCE")
    assert group.when == "GATE&!SCE"
    with pytest.raises(FitError, match="3 timing groups"):
        thevenin.select_group(gate, "CLK", "GCLK", None)
    with pytest.raises(FitError, match="0 timing groups have when GATE&SCE&X"):
        thevenin.select_group(gate, "CLK", "GCLK", "GATE&SCE&X")
    with pytest.raises(FitError, match="no ECSM timing group from GATE"):
        thevenin.select_group(gate, "GATE", "GCLK", None)


def test_swapped_rise_and_fall_sets_are_caught(gate):
    group = thevenin.select_group(gate, "CLK", "GCLK", "GATE&!SCE")
    swapped = TimingGroup(group.pin, group.related_pin, group.timing_type, group.timing_sense, group.when,
                          group.sdf_cond, {"rise": group.sets["fall"], "fall": group.sets["rise"]})
    for edge in ("rise", "fall"):
        with pytest.raises(FitError, match=f"the set held for the {edge} edge is the"):
            thevenin.waveform_set(swapped, edge)
        with pytest.raises(FitError, match=f"cannot drive a {edge} edge"):
            thevenin.fit(swapped.sets[edge], edge, 0.1, 0.01)


def test_missing_edge_set_is_named():
    group = TimingGroup("Q", "RESET_B", "clear", "positive_unate", sets={"fall": table("fall")})
    with pytest.raises(FitError, match="has no rise waveform set"):
        thevenin.waveform_set(group, "rise")


# ---------------------------------------------------------------------------
# garbled or missing sidecar
# ---------------------------------------------------------------------------

def garbled(tmp_path, old, new, count=1):
    text = (SIDECARS / f"{GATE}.ecsm").read_text()
    assert old in text
    path = tmp_path / f"{GATE}.ecsm"
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_sidecar_names_the_file(tmp_path):
    with pytest.raises(DriveError, match=f"{tmp_path}/nothing.ecsm: cannot read"):
        load_sidecar(tmp_path / "nothing.ecsm")


def test_garbled_sidecar_names_file_line_and_field(tmp_path):
    path = garbled(tmp_path, "total_output_net_capacitance", "total_output_net_capacitanse")
    with pytest.raises(DriveError, match=rf"{path}:\d+: ecsm_waveform has no total_output_net_capacitance"):
        load_sidecar(path)
    path = garbled(tmp_path, "values (", "valuez (")
    with pytest.raises(DriveError, match=rf"{path}:\d+: ecsm_waveform has no values"):
        load_sidecar(path)


def test_sidecar_units_and_cell_are_checked(tmp_path):
    path = garbled(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(DriveError, match=f"{path}: field time_unit is '1ps'"):
        load_sidecar(path)
    path = garbled(tmp_path, 'capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")')
    with pytest.raises(DriveError, match=f"{path}: field capacitive_load_unit"):
        load_sidecar(path)
    shutil.copy(SIDECARS / f"{GATE}.ecsm", tmp_path / "copy.ecsm")
    with pytest.raises(DriveError, match="field cell is sky130_fd_sc_hd__sdlclkp_4, nokit_gate was asked for"):
        load_sidecar(tmp_path / "copy.ecsm", "nokit_gate")
    assert load_sidecar(tmp_path / "copy.ecsm", GATE).cell == GATE


# ---------------------------------------------------------------------------
# against ngspice: vth through Rd into a lumped Ceff
# ---------------------------------------------------------------------------

def pwl(name, node, times, values):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {t:.9e} {v:.9e}" for t, v in zip(times, values)]
    return lines + ["+ )"]


def test_lumped_ceff_driven_by_vth_reproduces_every_crossing(gate, tmp_path):
    slew, ceff = 0.17, 0.1           # ns and pF, off the grid in both axes
    lines = ["* uvula-ladder drive test: Thevenin sources into lumped Ceff", ".options reltol=1e-7 abstol=1e-16"]
    expected, sources, ends = {}, {}, []
    for edge in ("rise", "fall"):
        source = thevenin.fit(gate_set(gate, edge), edge, slew, ceff)
        low, high = source.source_range()
        assert -1 <= low and high <= 2
        sources[edge] = source

        # sampled at a thousandth of the 20 to 80% time from where the leading exponential is 1e-9
        start = source.start(1e-9)
        spacing = (source.crossing(0.8) - source.crossing(0.2)) / 1000
        t = start + np.arange(math.ceil((source.times[-1] + 20 * source.fall_time - start) / spacing)) * spacing
        vth = source.source(t)
        volts = VDD * vth if edge == "rise" else VDD * (1 - vth)
        lines += pwl(f"vth_{edge}", f"th_{edge}", (t - start) * 1e-9, volts)
        lines += [f"rd_{edge} th_{edge} out_{edge} {source.rd * 1e3:.9e}",
                  f"c_{edge} out_{edge} 0 {ceff * 1e-12:.9e}"]
        ends.append((t[-1] - start) * 1e-9)
        for k, share in enumerate(FRACTIONS):
            expected[f"{edge}_{k}"] = f"{GATE} {edge} crossing {share}"
    lines += [".control", f"tran 0.05p {max(ends):.6e} 0 0.05p"]
    for edge in ("rise", "fall"):
        for k, share in enumerate(FRACTIONS):
            level = VDD * share if edge == "rise" else VDD * (1 - share)
            lines.append(f"meas tran {edge}_{k} when v(out_{edge})={level:.9e} {edge}=1")
    lines += [".endc", ".end"]
    session = run(Session("lumped", "\n".join(lines) + "\n", expected), tmp_path)

    for edge, source in sources.items():
        start = source.start(1e-9)
        for k, share in enumerate(FRACTIONS):
            found = session.values[f"{edge}_{k}"] * 1e9 + start
            assert found == pytest.approx(source.times[k], abs=1e-4), (edge, share)


# ---------------------------------------------------------------------------
# sets against the written library's tables
# ---------------------------------------------------------------------------

LIBRARY = ROOT / "lib" / "tt_025C_1v80" / "uvula_ladder__tt_025C_1v80.lib"


def lumped(capacitance):
    stub = Segment("stub", "driver", "met5", 4.0, 1.0, r=0.01 / 1e-6)
    return WireTree("lumped", "synthetic lumped", Driver(1.0, 1e-10), [stub], [Sink("load", "stub", capacitance)])


def own_tables(waves):
    return ((SLEWS, LOADS, waves.times[:, :, 6].copy()),
            (SLEWS, LOADS, waves.times[:, :, 9] - waves.times[:, :, 3]))


@pytest.mark.parametrize("miss, passes", [(1.9e-6, True), (2.1e-6, False)])
def test_table_match_just_past_its_bound(miss, passes):
    waves = table()
    delay, transition = own_tables(waves)
    delay[2][2, 1] += miss
    if passes:
        thevenin.check_tables(waves, delay, transition, "nokit.lib")
    else:
        with pytest.raises(FitError, match="nokit.lib: the rise waveform set misses the delay table by 0.0021 ps"):
            thevenin.check_tables(waves, delay, transition, "nokit.lib")


@pytest.mark.parametrize("first, second", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_table_match_names_the_worst_point_in_either_order(first, second):
    waves = table()
    delay, transition = own_tables(waves)
    transition[2][0, 1] += first
    transition[2][1, 2] += second
    where = "slew 0.02 ns, load 0.01 pF" if first > second else "slew 0.1 ns, load 0.05 pF"
    with pytest.raises(FitError, match=f"transition table by 0.005 ps at {where}"):
        thevenin.check_tables(waves, delay, transition, "nokit.lib")


def test_sidecar_with_its_edges_swapped_is_caught_by_the_library(tmp_path, thresholds):
    text = (SIDECARS / f"{GATE}.ecsm").read_text()
    text = text.replace('ecsm_waveform_set ("rise")', "@").replace('ecsm_waveform_set ("fall")',
                                                                    'ecsm_waveform_set ("rise")')
    path = tmp_path / f"{GATE}.ecsm"
    path.write_text(text.replace("@", 'ecsm_waveform_set ("fall")'))
    swapped = load_sidecar(path, GATE)
    tree = lumped(0.05e-12)
    arc = DriverArc(GATE, "CLK", "GCLK", "GATE&!SCE", 0.1)
    with pytest.raises(DriveError, match=r"rise output, tree lumped .*the rise waveform set misses the delay "
                                         r"table by 522.3 ps"):
        predict(tree, arc, "rise", swapped, VDD, thresholds(), library=LIBRARY)
    # the committed sidecar meets its tables
    assert predict(tree, arc, "rise", read_sidecar(SIDECARS / f"{GATE}.ecsm"), VDD, thresholds(),
                   library=LIBRARY).steps == 1


def test_missing_library_is_named(tmp_path, thresholds):
    tree = lumped(0.05e-12)
    arc = DriverArc(GATE, "CLK", "GCLK", "GATE&!SCE", 0.1)
    with pytest.raises(DriveError, match=f"tree lumped .*{tmp_path}/none.lib: cannot read"):
        predict(tree, arc, "rise", read_sidecar(SIDECARS / f"{GATE}.ecsm"), VDD, thresholds(),
                library=tmp_path / "none.lib")
