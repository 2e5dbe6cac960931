# ---------------------------------------------------------------------------
# test_drive_reference.py: driver cells into reference ladders in ngspice
# ---------------------------------------------------------------------------

import copy
import io
import re
from dataclasses import replace
from pathlib import Path

import pytest

from uvula.char import delay
from uvula.char.spec import load as load_spec
from uvula.corners import CORNERS, HEADER_TABLE
from uvula.drive import cases, reference
from uvula.drive.cases import CaseError
from uvula.drive.reference import RunError
from uvula.kit.liberty import KitLiberty
from uvula.spice.pool import Runner
from uvula.spice.session import Session
from uvula.wires import ladder

DRIVE  = Path("tests/cases/drive")
CORNER = "tt_025C_1v80"
SHORT  = {"dlclkp_1_met4_line_0p35mm": "cells/dlclkp_1.toml", "dfrtp_2_met4_line_0p32mm": "cells/dfrtp_2.toml"}


@pytest.fixture(scope="module")
def thresholds(kit):
    return KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds


@pytest.fixture(scope="module")
def judged(thresholds, kit):
    """Every case that must not fail, as the bench runs it."""
    pairs = [(case, cases.trees_by_edge(case, CORNER, kit=kit))
             for case in cases.load(sorted(DRIVE.glob("*.toml"))) if case.fails is None]
    return reference.prepare(pairs, cases.library_path(CORNER), thresholds)


@pytest.fixture
def points(judged):
    """Copies of the judged points by name, numbered in the order asked for."""
    def pick(*names):
        found = []
        for index, name in enumerate(names):
            point = copy.deepcopy(next(point for point in judged if point.case.name == name))
            point.index = index
            found.append(point)
        return found
    return pick


@pytest.fixture(scope="module")
def halving(judged, thresholds, kit, tmp_path_factory):
    """Both ladders of every judged case at tt_025C_1v80: the bench's and the one of twice the section
    length and step."""
    folder = tmp_path_factory.mktemp("halving")
    found = {}
    for scale in (1, reference.FINE):
        found[scale], _ = reference.run(judged, CORNER, thresholds, folder, scale=scale, kit=kit, out=io.StringIO())
    return found


# ---------------------------------------------------------------------------
# convergence and a second simulation
# ---------------------------------------------------------------------------

@pytest.mark.usefixtures("real_ngspice")
def test_halving_the_ladder_moves_every_sink_less_than_its_bound(halving, judged):
    coarse, fine = halving[1], halving[reference.FINE]
    assert set(coarse) == set(fine) == {(point.case.name, edge) for point in judged for edge in cases.EDGES}
    moves = [move for key in sorted(fine) for move in ladder.moves(coarse[key].sinks, fine[key].sinks, 1, key[0])]
    top = ladder.worst(moves)
    assert top.ratio < 1, top.describe()


@pytest.mark.usefixtures("real_ngspice")
@pytest.mark.parametrize("name", sorted(SHORT))
def test_a_short_line_matches_the_characterisation_deck_into_its_total(halving, thresholds, kit, tmp_path, name):
    # a line of 0.3 mm adds well under 1 ps to a lumped load of the same total, so the far end must land on
    # the delay deck's own run within 0.3% (edges differ by 3.5% in delay and 43% in slew)
    fine = halving[reference.FINE]
    case = cases.read(DRIVE / f"{name}.toml")
    tree = cases.tree(case, "rise", CORNER, kit=kit)
    total = cases.total_capacitance(tree) * 1e12
    spec = load_spec(SHORT[name])
    arc = spec.arcs[0]
    session = delay.point_session(spec, arc, arc.states[0], CORNERS[CORNER], kit, thresholds, [(case.slew, total)],
                                  f"lumped_{name}")
    Runner(tmp_path, 1, out=io.StringIO()).run_many([session])
    lumped = delay.point_values(spec, arc, arc.states[0], CORNERS[CORNER], session, thresholds)[0][(case.slew, total)]
    for edge in cases.EDGES:
        for sink in fine[(name, edge)].sinks.values():
            assert sink.delay == pytest.approx(lumped[f"cell_{edge}"] * 1e-9, rel=3e-3, abs=0), edge
            assert sink.slew == pytest.approx(lumped[f"{edge}_transition"] * 1e-9, rel=3e-3, abs=0), edge
            assert sink.delay >= lumped[f"cell_{edge}"] * 1e-9 - 0.05e-12
        assert fine[(name, edge)].ceff == pytest.approx(total * 1e-12, rel=6e-3, abs=0)


@pytest.mark.usefixtures("real_ngspice")
def test_each_edge_sees_its_own_sink_capacitance(thresholds, kit, points, tmp_path):
    # the rise capacitance ten times the fall one: the charge each edge draws must follow its own total
    point = points("dlclkp_1_met4_line_0p35mm")[0]
    for edge, value in (("rise", 20e-15), ("fall", 2e-15)):
        for sink in point.trees[edge].sinks:
            sink.capacitance = value
    found, cpu = reference.run([point], CORNER, thresholds, tmp_path, kit=kit, out=io.StringIO())
    assert cpu > 0
    rise, fall = (cases.total_capacitance(point.trees[edge]) for edge in cases.EDGES)
    assert rise - fall == pytest.approx(36e-15, rel=1e-9)
    assert found[(point.case.name, "rise")].ceff == pytest.approx(rise, rel=6e-3, abs=0)
    assert found[(point.case.name, "fall")].ceff == pytest.approx(fall, rel=6e-3, abs=0)


# ---------------------------------------------------------------------------
# the deck
# ---------------------------------------------------------------------------

def _deck(found, thresholds, scale=1):
    netlists = {point.case.cell: Path(f"build/extracted/{point.case.cell}.spice") for point in found}
    assert all(path.is_file() for path in netlists.values())
    return reference.deck(found, CORNERS[CORNER], thresholds, ["* header"], netlists, scale)


def test_side_pins_are_tied_as_the_group_requires(thresholds, points):
    gate, flop = points("sdlclkp_4_met5_fishbone_0p6mm", "dfrtp_2_met4_line_0p32mm")
    text, _, _ = _deck([gate, flop], thresholds)
    ports = reference.subckt_ports(Path("build/extracted/sky130_fd_sc_hd__sdlclkp_4.spice"),
                                   "sky130_fd_sc_hd__sdlclkp_4")
    nodes = dict(zip(ports, re.search(r"^xp0 (.*) sky130_fd_sc_hd__sdlclkp_4$", text, re.M)[1].split()))
    assert nodes["GATE"] == "vpwr" and nodes["SCE"] == "vgnd" and nodes["CLK"] == "p0_in" and nodes["GCLK"] == "p0_out"
    ports = reference.subckt_ports(Path("build/extracted/sky130_fd_sc_hd__dfrtp_2.spice"), "sky130_fd_sc_hd__dfrtp_2")
    nodes = dict(zip(ports, re.search(r"^xp1 (.*) sky130_fd_sc_hd__dfrtp_2$", text, re.M)[1].split()))
    assert nodes["RESET_B"] == "p1_clear" and nodes["D"] == "p1_d" and nodes["CLK"] == "p1_in"


def test_ladder_takes_the_reference_rule_for_every_segment(thresholds, points):
    point = points("dfrtp_2_met4_fishbone_1p7mm")[0]
    for scale in (1, 2):
        text, _, plan = _deck([point], thresholds, scale)
        for segment in point.wire.segments:
            count = len(re.findall(rf"^lp0_{segment.name}_\d+ ", text, re.M))
            assert count == ladder.sections(point.wire, segment, scale) >= 50 * scale
        assert plan.step == pytest.approx(ladder.max_step(point.wire, scale), rel=1e-12)
    # the cell's own edge at the tree's load, slower than the reader's smallest-load ramp
    assert point.wire.driver.rise > 5 * point.trees["rise"].driver.rise


def test_sinks_switch_between_rise_and_fall_capacitance(thresholds, points):
    point = points("sdlclkp_4_met5_fishbone_0p6mm")[0]
    text, _, _ = _deck([point], thresholds)
    for rise, fall in zip(point.trees["rise"].sinks, point.trees["fall"].sinks):
        base = float(re.search(rf"^csink_p0_{rise.name} \S+ 0 (\S+)$", text, re.M)[1])
        assert base == pytest.approx(min(rise.capacitance, fall.capacitance), rel=1e-6)
        if rise.capacitance == fall.capacitance:
            continue
        control = re.search(rf"^ssink_p0_{rise.name} \S+ \S+ (\S+) 0 sink_switch$", text, re.M)[1]
        assert control == ("swap_rise" if rise.capacitance > fall.capacitance else "swap_fall")
        extra = float(re.search(rf"^cextra_p0_{rise.name} \S+ 0 (\S+)$", text, re.M)[1])
        assert extra == pytest.approx(abs(rise.capacitance - fall.capacitance), rel=1e-5)


@pytest.mark.parametrize("factor, sessions", [(1.99, 1), (2.01, 2)])
def test_points_share_a_session_within_the_step_spread(thresholds, points, factor, sessions):
    first, second = points("dlclkp_1_met4_line_0p35mm", "dfrtp_2_met4_line_0p32mm")
    second.wire.driver = replace(second.wire.driver, rise=first.wire.driver.rise * factor)
    for order in ([first, second], [second, first]):
        found = reference.groups(order, 2)
        assert len(found) == sessions
        assert found[0][0] is first


def _session(found, thresholds, values=None):
    text, expected, plan = _deck(found, thresholds)
    vdd = CORNERS[CORNER].vdd
    filled = {}
    for name in expected:
        if name.endswith("_before"):
            filled[name] = 0.0 if "_rise_" in name else vdd
        elif name.endswith("_after"):
            filled[name] = vdd if "_rise_" in name else 0.0
        else:
            filled[name] = 1e-10
    filled.update(values or {})
    session = Session("fake", text, expected)
    session.values = filled
    return session, plan


def test_a_sink_off_its_rail_stops_the_job(thresholds, points):
    found_points = points("dlclkp_1_met4_line_0p35mm")
    vdd = CORNERS[CORNER].vdd
    session, plan = _session(found_points, thresholds)
    found = reference.results(found_points, session, plan, thresholds, vdd)
    assert found[("dlclkp_1_met4_line_0p35mm", "fall")].ceff == pytest.approx(1e-10 / (vdd / 2))
    for name, value, message in (("p0_fall_end2_after", 0.05 * vdd, "not settled at 0 V"),
                                 ("p0_rise_end1_before", 0.03 * vdd, "not at 0 V"),
                                 ("p0_rise_end1_slew", -1e-12, "must both be positive")):
        session, plan = _session(found_points, thresholds, {name: value})
        with pytest.raises(RunError, match=message) as caught:
            reference.results(found_points, session, plan, thresholds, vdd)
        assert "dlclkp_1_met4_line_0p35mm" in str(caught.value) and "deck" in str(caught.value)


def test_wiring_refuses_what_it_cannot_drive(thresholds, points, tmp_path):
    case = cases.read(DRIVE / "sdlclkp_4_met5_fishbone_0p6mm.toml")
    case.when = "GATE&SCD"
    with pytest.raises(CaseError, match="names no side state"):
        reference.wiring(case)
    specs = tmp_path / "cells"
    specs.mkdir()
    text = Path("cells/dfrtp_2.toml").read_text()
    (specs / "dfrtp_2.toml").write_text(text.replace('clear      = "!RESET_B"\n', ""))
    point = points("dfrtp_2_met4_line_0p32mm")[0]
    point.spec = load_spec(specs / "dfrtp_2.toml")
    with pytest.raises(CaseError, match="needs an active-low clear"):
        _deck([point], thresholds)
    with pytest.raises(CaseError, match="no point"):
        reference.prepare([], cases.library_path(CORNER), thresholds)


def test_signoff_files_must_come_as_a_pair(thresholds, points, tmp_path):
    found = points("dlclkp_1_met4_line_0p35mm")
    with pytest.raises(RunError, match="or neither"):
        reference.run(found, CORNER, thresholds, tmp_path, header=tmp_path / "header.spice")
    with pytest.raises(RunError, match="missing"):
        reference.run(found, CORNER, thresholds, tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
