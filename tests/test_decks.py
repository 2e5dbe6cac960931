# ---------------------------------------------------------------------------
# test_decks.py: deck templates, point stimulus and result checks
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from uvula.char import decks
from uvula.char.capacitance import capacitance_result, capacitance_sessions
from uvula.char.decks import DeckError
from uvula.char.delay import FRACTIONS, clear_point, flop_point, point_session, point_values, unate_point
from uvula.char.spec import CapacitanceSpec, SpecError, State, load
from uvula.spice.session import Session, SpiceError

TESTS    = Path(__file__).resolve().parent
CELLS    = TESTS.parent / "cells"
TEMPLATE = (TESTS / "cases" / "unit" / "small_template.sp").read_text()
NS       = 1e-9
VDD      = 1.8
SLEWS    = (0.01, 0.1224745, 1.5)


@pytest.fixture(scope="module")
def flop():
    return load(CELLS / "dfrtp_2.toml")


@pytest.fixture(scope="module")
def gate():
    return load(CELLS / "dlclkp_1.toml")


@pytest.fixture(scope="module")
def latch():
    return load(CELLS / "dlxtn_1.toml")


@pytest.fixture(scope="module")
def scan():
    return load(CELLS / "sdfxtp_1.toml")


def _pairs(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def _ramp_from(pairs, start):
    """(duration, first value, last value) of the pwl segment that starts at `start`."""
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if abs(t0 - start) < 1e-15 and v0 != v1:
            return t1 - t0, v0, v1
    raise AssertionError(f"no edge starts at {start}")


# ---------------------------------------------------------------------------
# templates
# ---------------------------------------------------------------------------

def test_fill_swaps_every_field():
    assert decks.fill("r {{a}} {{b}} {{a}}", {"a": 1, "b": "x"}, "here") == "r 1 x 1"


def test_fill_refuses_missing_value():
    with pytest.raises(DeckError, match=r"^cell arc: no value for \{\{resistance\}\}$"):
        decks.fill("alter r1 {{resistance}}", {"p": "p0"}, "cell arc")


def test_expand_repeats_point_block():
    points = [{"p": f"p{k}", "resistance": f"{k + 1}k"} for k in range(3)]
    deck = decks.expand(TEMPLATE, {"cell": "small", "vdd": "1.8"}, points, "small")
    assert deck.count("\nop\n") == 3
    assert [line.split()[-1] for line in deck.splitlines() if line.startswith("alter r1")] == ["1k", "2k", "3k"]
    assert "print p2_current" in deck and "{{" not in deck
    assert decks.BEGIN not in deck and decks.END not in deck
    assert deck.startswith("* uvula-ladder unit test: small point block template\n")
    assert deck.rstrip().endswith(".endc\n.end")


def test_expand_point_value_overrides_common():
    deck = decks.expand(TEMPLATE, {"cell": "small", "vdd": "1.8", "resistance": "9k"},
                        [{"p": "p0", "resistance": "1k"}], "small")
    assert "alter r1 1k" in deck


def test_expand_without_point_block_fails():
    with pytest.raises(DeckError, match=r"^small: template has no point block$"):
        decks.expand(TEMPLATE.replace(decks.BEGIN, "* start point"), {}, [], "small")
    with pytest.raises(DeckError, match=r"template has no point block"):
        decks.expand(TEMPLATE.replace(decks.END, "* stop point"), {}, [], "small")


def test_expand_missing_common_field_fails():
    with pytest.raises(DeckError, match=r"no value for \{\{vdd\}\}"):
        decks.expand(TEMPLATE, {"cell": "small"}, [{"p": "p0", "resistance": "1k"}], "small")


def test_expand_markers_out_of_order_fail():
    swapped = TEMPLATE.replace(decks.BEGIN, "@@").replace(decks.END, decks.BEGIN).replace("@@", decks.END)
    with pytest.raises(DeckError):
        decks.expand(swapped, {"cell": "small", "vdd": "1.8", "p": "p0", "resistance": "1k"},
                     [{"p": "p1", "resistance": "2k"}], "small")


def test_shipped_templates_have_point_block():
    for name in ("flop_delay", "unate_delay", "clear_delay", "pin_capacitance"):
        lines = decks.template(name).split("\n")
        assert lines.index(decks.BEGIN) < lines.index(decks.END)


def test_missing_template_fails():
    with pytest.raises(DeckError, match=r"deck template missing: .*nokit_delay\.sp"):
        decks.template("nokit_delay")


# ---------------------------------------------------------------------------
# pwl and netlist ports
# ---------------------------------------------------------------------------

def test_pwl_pairs():
    assert _pairs(decks.pwl([(0, 0), (1e-9, 1.8), (2e-9, 0)])) == [(0, 0), (1e-9, 1.8), (2e-9, 0)]


@pytest.mark.parametrize("times", [(0, 1e-9, 1e-9), (0, 2e-9, 1e-9)])
def test_pwl_refuses_times_not_increasing(times):
    with pytest.raises(DeckError, match="pwl times not increasing"):
        decks.pwl([(t, 0) for t in times])


def test_pwl_written_times_increase():
    try:
        text = decks.pwl([(1e-9, 0), (1.0000001e-9, 1.8)])
    except DeckError:
        return
    times = [t for t, _ in _pairs(text)]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_clock_gate_ports(kit):
    assert decks.subckt_ports(kit.schematic_netlist, "sky130_fd_sc_hd__dlclkp_1") == \
        ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


def test_ports_on_continuation_lines(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(".subckt small_flop CLK D VGND VNB VPB VPWR\n+ Q Q_N\nX0 Q D VGND VNB nfet\n.ends\n")
    assert decks.subckt_ports(netlist, "small_flop") == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


def test_missing_subcircuit_fails(kit):
    with pytest.raises(DeckError, match=r"no subcircuit sky130_fd_sc_hd__nocell"):
        decks.subckt_ports(kit.schematic_netlist, "sky130_fd_sc_hd__nocell")


# ---------------------------------------------------------------------------
# point stimulus
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slew", SLEWS)
def test_flop_clock_edge_lasts_slew_over_span(flop, kit_liberty, slew):
    arc = flop.arcs[0]
    values = flop_point(flop, arc, arc.states[0], kit_liberty.thresholds, VDD, slew, 0.0126940)
    duration, low, high = _ramp_from(_pairs(values["related_pwl"]), float(values["t1"]))
    assert (low, high) == (0.0, VDD)
    assert duration == pytest.approx(slew / 0.6 * NS, rel=1e-4)


def test_flop_second_edge_lasts_slew_over_span(flop, kit_liberty):
    arc = flop.arcs[0]
    values = flop_point(flop, arc, arc.states[0], kit_liberty.thresholds, VDD, 0.2823108, 0.0126940)
    duration, low, high = _ramp_from(_pairs(values["related_pwl"]), float(values["t2"]))
    assert (low, high) == (0.0, VDD)
    assert duration == pytest.approx(0.2823108 / 0.6 * NS, rel=1e-5)


def test_flop_data_set_up_before_each_edge(flop, kit_liberty):
    arc = flop.arcs[0]
    values = flop_point(flop, arc, arc.states[0], kit_liberty.thresholds, VDD, 1.5, 0.322)
    data = _pairs(values["data_pwl"])
    t1, t2 = float(values["t1"]), float(values["t2"])
    assert (data[1][1], data[2][1], data[3][1], data[4][1]) == (0.0, VDD, VDD, 0.0)
    # edge 1 waits for edge 0's settle window at this load, so the data leads by more than setup_ns
    assert t1 - data[1][0] >= flop.setup_ns * NS * (1 - 1e-6)
    assert t2 - data[3][0] == pytest.approx(flop.setup_ns * NS, rel=1e-6)
    assert data[3][0] > float(values["end1"])
    light = flop_point(flop, arc, arc.states[0], kit_liberty.thresholds, VDD, 1.5, 0.0005)
    assert float(light["t1"]) - _pairs(light["data_pwl"])[1][0] == pytest.approx(flop.setup_ns * NS, rel=1e-6)


def test_latch_enable_falls_on_fall_thresholds(latch, thresholds):
    # the falling enable is the active edge; the one between the measured edges rises
    unequal = thresholds(lower_rise=20, upper_rise=80, lower_fall=10, upper_fall=90)
    arc = latch.arcs[1]
    assert arc.active == "fall"
    values = flop_point(latch, arc, arc.states[0], unequal, VDD, 0.5, 0.01)
    pairs = _pairs(values["related_pwl"])
    assert pairs[0] == (0.0, VDD)
    for start in ("t1", "t2"):
        duration, high, low = _ramp_from(pairs, float(values[start]))
        assert (high, low) == (VDD, 0.0)
        assert duration == pytest.approx(0.5 / 0.8 * NS, rel=1e-5)
    duration, low, high = _ramp_from(pairs, float(values["end1"]))
    assert (low, high) == (0.0, VDD)
    assert duration == pytest.approx(0.5 / 0.6 * NS, rel=1e-5)


def test_clear_edge_uses_fall_thresholds(flop, thresholds):
    unequal = thresholds(lower_rise=20, upper_rise=80, lower_fall=10, upper_fall=90)
    arc = flop.arcs[1]
    values = clear_point(flop, arc, arc.states[0], unequal, VDD, 0.5, 0.01)
    duration, high, low = _ramp_from(_pairs(values["related_pwl"]), float(values["t1"]))
    assert (high, low) == (VDD, 0.0)
    assert duration == pytest.approx(0.5 / 0.8 * NS, rel=1e-5)


@pytest.mark.parametrize("k", range(4))
def test_clear_ends_in_state_levels(flop, kit_liberty, k):
    arc = flop.arcs[1]
    state = arc.states[k]
    values = clear_point(flop, arc, state, kit_liberty.thresholds, VDD, 0.5, 0.01)
    clock, data = _pairs(values["clock_pwl"]), _pairs(values["data_pwl"])
    t1 = float(values["t1"])
    assert clock[-1][1] == state.levels["CLK"] * VDD and data[-1][1] == state.levels["D"] * VDD
    # both settle, and data moves after the clock, before the clear edge
    assert clock[-1][0] < data[1][0] and data[-1][0] < t1


def test_unate_rise_uses_rise_thresholds(gate, thresholds):
    unequal = thresholds(lower_rise=20, upper_rise=80, lower_fall=10, upper_fall=90)
    arc = gate.arcs[0]
    values = unate_point(gate, arc, arc.states[0], unequal, VDD, 0.5, 0.01)
    duration, low, high = _ramp_from(_pairs(values["related_pwl"]), float(values["t1"]))
    assert (low, high) == (0.0, VDD)
    assert duration == pytest.approx(0.5 / 0.6 * NS, rel=1e-5)


def test_unate_fall_uses_fall_thresholds(gate, thresholds):
    unequal = thresholds(lower_rise=20, upper_rise=80, lower_fall=10, upper_fall=90)
    arc = gate.arcs[0]
    values = unate_point(gate, arc, arc.states[0], unequal, VDD, 0.5, 0.01)
    duration, high, low = _ramp_from(_pairs(values["related_pwl"]), float(values["t2"]))
    assert (high, low) == (VDD, 0.0)
    assert duration == pytest.approx(0.5 / 0.8 * NS, rel=1e-5)


# ---------------------------------------------------------------------------
# point sessions
# ---------------------------------------------------------------------------

GRID = [(0.01, 0.001), (0.01, 0.05), (0.5, 0.001), (0.5, 0.05)]


def test_point_session_deck(gate, corner, kit, kit_liberty):
    arc = gate.arcs[0]
    session = point_session(gate, arc, arc.states[0], corner, kit, kit_liberty.thresholds, GRID, "corner__gate__7")
    assert session.label == "corner__gate__7" and session.points == GRID
    assert session.deck.count("\ntran ") == 4
    assert "{{" not in session.deck
    assert "xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1" in session.deck
    assert "vgate gate 0 1.8" in session.deck
    assert len(session.expected) == 4 * (4 + 2 * (5 + len(FRACTIONS)))
    assert "meas tran p3_charge_fall integ i(vvpwr) from=" in session.deck
    assert session.expected["p2_cell_fall"] == \
        "sky130_fd_sc_hd__dlclkp_1 CLK_GCLK_combinational (GATE=1) at tt_025C_1v80, slew 0.5 ns, load 0.001 pF"
    assert "meas tran p3_cell_rise " in session.deck and "p4_" not in session.deck


def test_point_session_point_order(gate, corner, kit, kit_liberty):
    # p0, p1, ... follow the list as given, not grid order
    arc = gate.arcs[0]
    points = list(reversed(GRID))
    session = point_session(gate, arc, arc.states[0], corner, kit, kit_liberty.thresholds, points, "order")
    assert session.expected["p0_cell_rise"].endswith("slew 0.5 ns, load 0.05 pF")
    assert session.expected["p3_cell_rise"].endswith("slew 0.01 ns, load 0.001 pF")
    loads = [line.split()[-1] for line in session.deck.splitlines() if line.startswith("alter cload")]
    assert loads == ["5.000000e-14", "1.000000e-15", "5.000000e-14", "1.000000e-15"]


def test_point_session_state_data_pin(scan, corner, kit, kit_liberty):
    arc = scan.arcs[0]
    state = arc.states[3]
    assert (state.levels, state.data) == ({"SCE": 1, "D": 1}, "SCD")
    session = point_session(scan, arc, state, corner, kit, kit_liberty.thresholds, GRID[:1], "scan")
    deck = session.deck
    assert "alter @vscd[pwl]" in deck and "alter @vd[pwl]" not in deck
    assert "vd d 0 1.8" in deck and "vsce sce 0 1.8" in deck
    assert not re.search(r"^vscd scd 0 [0-9]", deck, re.M)
    assert "(D=1 SCE=1 data SCD)" in session.expected["p0_cell_rise"]


def test_point_session_falling_enable(latch, corner, kit, kit_liberty):
    arc = latch.arcs[1]
    session = point_session(latch, arc, arc.states[0], corner, kit, kit_liberty.thresholds, GRID[:1], "latch")
    assert "p0_cell_rise trig v(gate_n) val=0.9 fall=1 td=" in session.deck
    assert "p0_cell_fall trig v(gate_n) val=0.9 fall=1 td=" in session.deck
    assert "alter @vd[pwl]" in session.deck


def test_point_session_state_without_level_fails(scan, corner, kit, kit_liberty):
    arc = dataclasses.replace(scan.arcs[0], states=[State({"SCE": 0}, "D")])
    with pytest.raises(SpecError, match=r"CLK_Q_rising_edge \(SCE=0 data D\): input SCD has no level"):
        point_session(scan, arc, arc.states[0], corner, kit, kit_liberty.thresholds, GRID[:1], "scan")


# ---------------------------------------------------------------------------
# delay results
# ---------------------------------------------------------------------------

INDEX_1 = [0.1, 0.5]
INDEX_2 = [0.01, 0.05]
POINTS  = [(slew, load) for slew in INDEX_1 for load in INDEX_2]
BASE    = {"cell_rise": 0.3, "rise_transition": 0.05, "cell_fall": 0.4, "fall_transition": 0.06}


def _expected_table(table):
    # unequal in both axes, so a transposed table shows
    return np.array([[BASE[table] + 0.1 * i + 0.01 * j for j in range(2)] for i in range(2)])


def _session(folder, points):
    values = {}
    for k, (slew, load) in enumerate(points):
        p, i, j = f"p{k}", INDEX_1.index(slew), INDEX_2.index(load)
        for table in BASE:
            values[f"{p}_{table}"] = _expected_table(table)[i, j] * NS
        values.update({f"{p}_before_rise": 0.0, f"{p}_after_rise": VDD, f"{p}_back_rise": VDD,
                       f"{p}_at_rise": 1 * NS, f"{p}_before_fall": VDD, f"{p}_after_fall": 0.0,
                       f"{p}_back_fall": 0.0, f"{p}_at_fall": 3 * NS})
        # VPWR charge: the load's share on the rise plus an internal part that differs per point and edge
        values[f"{p}_charge_rise"] = -(load * 1e-12 * VDD + _internal("rise", i, j) / VDD)
        values[f"{p}_charge_fall"] = -_internal("fall", i, j) / VDD
        # a straight output ramp through the table's delay, with its transition between 20% and 80%
        for edge in ("rise", "fall"):
            d, tr = _expected_table(f"cell_{edge}")[i, j], _expected_table(f"{edge}_transition")[i, j]
            for n, fraction in enumerate(FRACTIONS):
                values[f"{p}_ecsm_{edge}_{n:02d}"] = (d + (fraction - 0.5) / 0.6 * tr) * NS
    session = Session("corner__gate__arc", "", {})
    session.values, session.folder, session.points = values, folder, list(points)
    session.windows = [{"rise": 1.0 + k, "fall": 2.0 + k} for k in range(len(points))]
    return session


def _internal(edge, i, j):
    """Internal energy in J at grid position (i, j), unequal in both axes and edges."""
    return (10e-15 if edge == "rise" else 20e-15) + 1e-15 * i + 0.1e-15 * j


@pytest.fixture
def delay_session(tmp_path):
    return _session(tmp_path, POINTS)


def _values(gate, corner, session):
    arc = gate.arcs[0]
    return point_values(gate, arc, arc.states[0], corner, session)


def _grid(results, table):
    return np.array([[results[(slew, load)][table] for load in INDEX_2] for slew in INDEX_1])


def test_point_values_slew_by_load(gate, corner, delay_session):
    results, flags = _values(gate, corner, delay_session)
    assert sorted(results) == sorted(POINTS)
    for table in BASE:
        assert np.allclose(_grid(results, table), _expected_table(table), rtol=1e-12, atol=0)
    assert flags == []


def test_point_values_energy_less_load_on_rise(gate, corner, delay_session):
    results, _ = _values(gate, corner, delay_session)
    for k, (slew, load) in enumerate(POINTS):
        i, j = INDEX_1.index(slew), INDEX_2.index(load)
        assert results[(slew, load)]["energy_rise"] == pytest.approx(_internal("rise", i, j) / 1e-12, rel=1e-9)
        assert results[(slew, load)]["energy_fall"] == pytest.approx(_internal("fall", i, j) / 1e-12, rel=1e-9)
        assert (results[(slew, load)]["window_rise"], results[(slew, load)]["window_fall"]) == (1.0 + k, 2.0 + k)


def test_point_values_load_energy_from_measured_swing(gate, corner, delay_session):
    # an output that rose by 98% of VDD took 98% of C VDD from the supply
    delay_session.values["p1_before_rise"] = 0.01 * VDD
    delay_session.values["p1_after_rise"] = 0.99 * VDD
    results, _ = _values(gate, corner, delay_session)
    slew, load = POINTS[1]
    expected = _internal("rise", 0, 1) + load * 1e-12 * VDD * VDD * 0.02
    assert results[(slew, load)]["energy_rise"] == pytest.approx(expected / 1e-12, rel=1e-9)


def test_point_values_keep_ecsm_crossings(gate, corner, delay_session):
    results, _ = _values(gate, corner, delay_session)
    slew, load = POINTS[2]
    i, j = INDEX_1.index(slew), INDEX_2.index(load)
    for edge in ("rise", "fall"):
        times = [results[(slew, load)][f"ecsm_{edge}_{n:02d}"] for n in range(len(FRACTIONS))]
        assert times[FRACTIONS.index(0.5)] == pytest.approx(_expected_table(f"cell_{edge}")[i, j], rel=1e-12)
        assert times[FRACTIONS.index(0.8)] - times[FRACTIONS.index(0.2)] == \
            pytest.approx(_expected_table(f"{edge}_transition")[i, j], rel=1e-12)


def test_ecsm_crossings_out_of_order_fail(gate, corner, delay_session):
    delay_session.values["p1_ecsm_fall_04"] = delay_session.values["p1_ecsm_fall_05"] + 1e-12
    with pytest.raises(SpiceError, match="fall crossing times at the ECSM fractions do not increase"):
        _values(gate, corner, delay_session)


def test_missing_ecsm_crossing_fails(gate, corner, delay_session):
    del delay_session.values["p0_ecsm_rise_12"]
    with pytest.raises(KeyError):
        _values(gate, corner, delay_session)


def test_missing_charge_fails(gate, corner, delay_session):
    del delay_session.values["p2_charge_rise"]
    with pytest.raises(KeyError):
        _values(gate, corner, delay_session)


def test_point_values_follow_session_order(gate, corner, tmp_path):
    results, _ = _values(gate, corner, _session(tmp_path, list(reversed(POINTS))))
    for table in BASE:
        assert np.allclose(_grid(results, table), _expected_table(table), rtol=1e-12, atol=0)


UNSETTLED = [
    ("after_rise", 0.979, "output not settled at 1.8 V after the rise edge"),
    ("before_rise", 0.021, "output not at 0 V before the rise edge"),
    ("after_fall", 0.021, "output not settled at 0 V after the fall edge"),
    ("before_fall", 0.979, "output not at 1.8 V before the fall edge"),
]


@pytest.mark.parametrize("name, share, message", UNSETTLED)
def test_unsettled_output_names_point(gate, corner, delay_session, tmp_path, name, share, message):
    delay_session.values[f"p2_{name}"] = share * VDD
    with pytest.raises(SpiceError) as caught:
        _values(gate, corner, delay_session)
    text = str(caught.value)
    assert text.startswith("sky130_fd_sc_hd__dlclkp_1 CLK_GCLK_combinational (GATE=1) at tt_025C_1v80, "
                           f"slew 0.5 ns, load 0.01 pF (deck {tmp_path}/deck.sp): ")
    assert text.endswith(message)


@pytest.mark.parametrize("name, share", [("after_rise", 0.981), ("before_rise", 0.019),
                                         ("after_fall", 0.019), ("before_fall", 0.981)])
def test_output_just_settled_passes(gate, corner, delay_session, name, share):
    delay_session.values[f"p2_{name}"] = share * VDD
    _values(gate, corner, delay_session)


@pytest.mark.parametrize("name, share, flagged", [("back_rise", 0.449, True), ("back_rise", 0.451, False),
                                                  ("back_fall", 0.551, True), ("back_fall", 0.549, False)])
def test_backtrack_is_flagged(gate, corner, delay_session, name, share, flagged):
    delay_session.values[f"p1_{name}"] = share * VDD
    results, flags = _values(gate, corner, delay_session)
    assert np.allclose(_grid(results, "cell_rise"), _expected_table("cell_rise"), rtol=1e-12, atol=0)
    if flagged:
        edge = name.split("_")[1]
        assert len(flags) == 1
        assert "slew 0.1 ns, load 0.05 pF (deck " in flags[0]
        assert flags[0].endswith(f"output crosses its {edge} threshold more than once; first crossing used")
    else:
        assert flags == []


@pytest.mark.parametrize("value", [-1e-12, 0.0])
def test_transition_not_positive_fails(gate, corner, delay_session, value):
    delay_session.values["p3_fall_transition"] = value
    with pytest.raises(SpiceError, match=r"slew 0\.5 ns, load 0\.05 pF \(deck .*\): fall_transition = .* ns "
                                         r"is not positive$"):
        _values(gate, corner, delay_session)


def test_missing_measurement_fails(gate, corner, delay_session):
    del delay_session.values["p3_cell_fall"]
    with pytest.raises(KeyError):
        _values(gate, corner, delay_session)


# ---------------------------------------------------------------------------
# capacitance results
# ---------------------------------------------------------------------------

def _capacitance_session(tmp_path, rise_pf, fall_pf):
    entry = CapacitanceSpec("CLK", [{"GATE": 0}, {"GATE": 1}])
    session = Session("corner__gate__cap_CLK", "", {})
    # the source current into the pin reads negative on the rising edge
    session.values = {}
    for k in range(2):
        session.values[f"s{k}_charge_rise"] = -rise_pf[k] * 1e-12 * VDD
        session.values[f"s{k}_charge_fall"] = fall_pf[k] * 1e-12 * VDD
    session.entry, session.folder = entry, tmp_path
    return session


@pytest.mark.parametrize("rise_pf, fall_pf, rise_state, fall_state", [
    ((0.002, 0.003), (0.004, 0.001), {"GATE": 1}, {"GATE": 0}),
    ((0.003, 0.002), (0.001, 0.004), {"GATE": 0}, {"GATE": 1}),
])
def test_capacitance_takes_larger_state(gate, corner, tmp_path, rise_pf, fall_pf, rise_state, fall_state):
    result = capacitance_result(gate, corner, _capacitance_session(tmp_path, rise_pf, fall_pf))
    assert result.pin == "CLK"
    assert result.rise == pytest.approx(0.003, rel=1e-12) and result.rise_state == rise_state
    assert result.fall == pytest.approx(0.004, rel=1e-12) and result.fall_state == fall_state
    assert result.mean == pytest.approx(0.0035, rel=1e-12)


@pytest.mark.parametrize("name, value", [("s1_charge_rise", 5.4e-15), ("s1_charge_rise", 0.0),
                                         ("s0_charge_fall", -5.4e-15)])
def test_capacitance_wrong_sign_fails(gate, corner, tmp_path, name, value):
    session = _capacitance_session(tmp_path, (0.002, 0.003), (0.004, 0.001))
    session.values[name] = value
    edge = name.split("_")[-1]
    with pytest.raises(SpiceError) as caught:
        capacitance_result(gate, corner, session)
    assert f"sky130_fd_sc_hd__dlclkp_1 pin CLK state {{'GATE': {name[1]}}}: {edge} charge has the wrong sign" \
        in str(caught.value)
    assert f"{tmp_path}/deck.sp" in str(caught.value)


def test_capacitance_sessions_per_pin(gate, corner, kit, kit_liberty):
    sessions = capacitance_sessions(gate, corner, kit, kit_liberty.thresholds, 0.1224745)
    assert [s.label for s in sessions] == ["tt_025C_1v80__dlclkp_1__cap_CLK", "tt_025C_1v80__dlclkp_1__cap_GATE"]
    assert sorted(sessions[0].expected) == ["s0_charge_fall", "s0_charge_rise", "s1_charge_fall", "s1_charge_rise"]
    assert re.search(r"alter @vgate\[dc\] = 0\n.*alter @vgate\[dc\] = 1\.8\n", sessions[0].deck, re.S)


def test_capacitance_state_without_level_fails(flop, corner, kit, kit_liberty):
    partial = dataclasses.replace(flop, capacitance=[CapacitanceSpec("CLK", [{"D": 0, "RESET_B": 1}, {"D": 1}])])
    with pytest.raises(SpiceError, match=r"pin CLK capacitance: state 2 leaves RESET_B without a level"):
        capacitance_sessions(partial, corner, kit, kit_liberty.thresholds, 0.1224745)
