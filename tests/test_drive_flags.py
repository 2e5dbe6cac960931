# ---------------------------------------------------------------------------
# test_drive_flags.py: inductance flags of every net
# ---------------------------------------------------------------------------

import io
import math
from pathlib import Path

import numpy as np
import pytest

from uvula.drive import flags
from uvula.drive.flags import FlagError, NetFlags, SinkFigures
from uvula.wires import trees

FAULT    = Path("tests/cases/unseen/fault_met5_4um_2mm.toml")
FISHBONE = Path("trees/fishbone_sdlclkp_4_met5.toml")
LUMPED   = Path("tests/cases/path/lumped_rlc.toml")
LIBRARY  = "lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib"
STEP     = 1e-9          # just past a limit


def _sink(name="s", zeta=0.5, rise_ratio=0.5, delay=20e-12, delay_rc=10e-12, **rest):
    values = dict(flight=5e-12, overshoot=0.1)
    values.update(rest)
    return SinkFigures(name, zeta, rise_ratio, values["flight"], values["overshoot"], delay, delay_rc)


# ---------------------------------------------------------------------------
# the rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("zeta, flagged", [(1 - STEP, True), (1.0, False), (1 + STEP, False)])
def test_damping_limit(zeta, flagged):
    assert flags.sink_flag(_sink(zeta=zeta, rise_ratio=0.5)) is flagged


@pytest.mark.parametrize("ratio, flagged", [(1 - STEP, True), (1.0, False), (1 + STEP, False)])
def test_rise_ratio_limit(ratio, flagged):
    assert flags.sink_flag(_sink(zeta=0.5, rise_ratio=ratio)) is flagged


def test_sink_without_inductance_is_never_flagged():
    assert flags.sink_flag(_sink(zeta=math.inf, rise_ratio=math.inf)) is False


@pytest.mark.parametrize("field, value", [
    ("zeta", None), ("rise_ratio", math.nan), ("flight", None), ("overshoot", math.nan), ("delay", math.inf),
    ("delay_rc", None), ("zeta", -0.1), ("flight", "5e-12"),
])
def test_missing_figure_fails(field, value):
    sink = _sink()
    setattr(sink, field, value)
    with pytest.raises(FlagError, match=f"figure {field}"):
        flags.sink_flag(sink)


def test_missing_figure_fails_beside_a_flagged_sink():
    broken = _sink("b", zeta=0.5)
    broken.overshoot = None
    for sinks in ([_sink("a"), broken], [broken, _sink("a")]):
        with pytest.raises(FlagError, match="sink b: figure overshoot missing"):
            flags.net_flag(sinks)


def test_zero_rc_delay_fails():
    with pytest.raises(FlagError, match="RC delay 0.0 s"):
        flags.sink_flag(_sink(delay_rc=0.0))


def test_net_without_sinks_fails():
    with pytest.raises(FlagError, match="without timed sinks"):
        flags.net_flag([])


def test_one_flagged_sink_flags_the_net_in_either_order():
    flagged, clear = _sink("a", zeta=0.9), _sink("b", zeta=1.1)
    assert flags.net_flag([flagged, clear]) and flags.net_flag([clear, flagged])
    assert not flags.net_flag([clear, _sink("c", zeta=2.0)])


def test_worst_change_by_size_in_either_order():
    # +30% and -40%
    up, down = _sink("up", delay=13e-12), _sink("down", delay=6e-12)
    assert flags.worst_change([up, down]).name == "down"
    assert flags.worst_change([down, up]).name == "down"


def test_least_damping_in_either_order():
    low, high = _sink("low", zeta=0.4), _sink("high", zeta=0.6)
    assert flags.least_damped([low, high]).name == "low"
    assert flags.least_damped([high, low]).name == "low"


# ---------------------------------------------------------------------------
# trees
# ---------------------------------------------------------------------------

def test_fault_case_is_flagged():
    net = flags.net_figures(trees.build(FAULT))
    assert net.flagged and not net.cell_driven
    end = net.sinks[0]
    assert end.zeta < 0.5 and end.rise_ratio < 1
    # inductance more than doubles the fault case's delay (18.1 ps against 7.8 ps)
    assert end.change > 1.0
    assert end.overshoot > 0.1


def test_cell_driven_spine_is_not_flagged():
    tree = trees.build(FISHBONE)
    rd = trees.cell_driver(LIBRARY, "sky130_fd_sc_hd__sdlclkp_4", "CLK", "GCLK", 0.1, "test")[0]
    net = flags.net_figures(tree, rd=rd)
    assert net.resistance == rd
    assert not net.flagged
    assert [s.name for s in net.sinks] == ["ff1", "ff2", "ff3", "gate"]
    assert min(s.zeta for s in net.sinks) > 10
    assert max(abs(s.change) for s in net.sinks) < 0.01
    assert max(s.overshoot for s in net.sinks) == 0.0


def test_overshoot_and_damping_against_a_series_rlc():
    tree = trees.build(LUMPED)
    segment = tree.segments[0]
    length = segment.length * 1e-6
    r = tree.driver.resistance + segment.r * length
    l = segment.l * length
    c = tree.sinks[0].capacitance + segment.c * length
    zeta = r / 2 * math.sqrt(c / l)

    # ramp response of a series RLC: the step response's integral, less itself one ramp later, over the ramp
    a, wd = zeta / math.sqrt(l * c), math.sqrt(1 - zeta ** 2) / math.sqrt(l * c)
    rise = tree.driver.rise

    def integral(t):
        t = np.maximum(t, 0.0)
        decay, d = np.exp(-a * t), a * a + wd * wd
        cosine = (decay * (wd * np.sin(wd * t) - a * np.cos(wd * t)) + a) / d
        sine = (decay * (-a * np.sin(wd * t) - wd * np.cos(wd * t)) + wd) / d
        return t - cosine - a / wd * sine

    t = np.linspace(0, 20 / a, 200001)
    hand = float(np.max((integral(t) - integral(t - rise)) / rise)) - 1

    net = flags.net_figures(tree)
    assert net.sinks[0].zeta == pytest.approx(zeta, rel=0.01)
    assert net.sinks[0].overshoot == pytest.approx(hand, rel=0.02)


def test_rd_is_refused_for_an_ideal_source():
    with pytest.raises(FlagError, match="rd is a cell driver's resistance"):
        flags.net_figures(trees.build(FAULT), rd=50.0)


def test_refused_descriptions_are_listed_with_their_reason():
    out = io.StringIO()
    nets, refused = flags.survey([Path("tests/cases/coupled/met4_lines.toml"),
                                  Path("tests/cases/trees/missing_length.toml"),
                                  Path("tests/cases/coupled/no_middle_sink.toml")], out)
    assert nets == []
    assert [(Path(p).name, stage) for p, stage, _ in refused] == [
        ("met4_lines.toml", "builder"), ("missing_length.toml", "builder"), ("no_middle_sink.toml", "reduced model")]
    assert "segment 1: field length missing" in refused[1][2]
    assert "refused by the builder: coupled 1: met4" in out.getvalue()


def test_descriptions_are_the_tree_files():
    found = flags.descriptions()
    assert FAULT in found and FISHBONE in found and LUMPED in found
    assert Path("tests/cases/unit/small_spec.toml") not in found


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def test_report_names_its_run_and_lists_every_net():
    nets = [NetFlags("a.toml", "fast", "ideal ramp", 20.0, 10e-12, [_sink("end", zeta=0.4)]),
            NetFlags("b.toml", "slow", "sdlclkp_4 CLK to GCLK", 1842.0, 45e-12,
                     [_sink("ff1", zeta=14.0, rise_ratio=1.1, delay=10.01e-12), _sink("ff2", zeta=13.0, delay=9.99e-12)])]
    text = flags.report(nets, [("c.toml", "builder", "field length missing")], "python -m uvula.drive.flags",
                        "0123456789ab", 12.0)
    assert "from the run `python -m uvula.drive.flags` at commit 0123456789ab" in text
    rows = [line for line in text.splitlines() if line.startswith("| a.toml |") or line.startswith("| b.toml |")]
    assert len(rows) == 5
    assert "| a.toml | fast | ideal ramp | 20.0 | 10.0 | 1 | 0.40 |" in text
    assert "| c.toml | builder | field length missing |" in text
    assert "Of the 1 cell-driven nets, 0 are flagged." in text
