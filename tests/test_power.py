# ---------------------------------------------------------------------------
# test_power.py: leakage states, internal energy and their Liberty groups
# ---------------------------------------------------------------------------

import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvula.char import energy, leakage
from uvula.char.capacitance import PinCapacitance
from uvula.char.delay import ArcResult, StateGroup
from uvula.char.spec import Arc, CapacitanceSpec, CellSpec, SpecError, State, load
from uvula.liberty import writer
from uvula.liberty.power import PowerError
from uvula.report.power import ReportError, power_report
from uvula.spice.session import Session, SpiceError

TESTS = Path(__file__).resolve().parent
CELLS = TESTS.parent / "cells"
VDD   = 1.8
NS    = 1e-9
PJ    = 1e-12
NW    = 1e-9


@pytest.fixture(scope="module")
def flop():
    return load(CELLS / "dfrtp_2.toml")


@pytest.fixture(scope="module")
def gate():
    return load(CELLS / "dlclkp_1.toml")


def _cell_variant(tmp_path, name, old, new):
    text = (CELLS / name).read_text()
    assert old in text, f"{old!r} not in {name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------------------
# specifications
# ---------------------------------------------------------------------------

STATE_COUNTS = {"dfrtp_2": 12, "dlclkp_1": 6, "sdlclkp_4": 12, "edfxtp_1": 16, "dlxtn_1": 6, "sdfxtp_1": 32}
# input toggles that leave every output still, counted from each cell's function
PIN_STATES   = {"dfrtp_2": {"CLK": 4, "D": 6, "RESET_B": 4}, "dlclkp_1": {"CLK": 1, "GATE": 3},
                "sdlclkp_4": {"CLK": 1, "GATE": 6, "SCE": 6}, "edfxtp_1": {"CLK": 6, "D": 8, "DE": 8},
                "dlxtn_1": {"D": 2, "GATE_N": 2}, "sdfxtp_1": {"CLK": 8, "D": 16, "SCD": 16, "SCE": 16}}


@pytest.mark.parametrize("short, count", sorted(STATE_COUNTS.items()))
def test_every_allowed_state_listed(short, count):
    spec = load(CELLS / f"{short}.toml")
    assert len(spec.leakage) == count
    assert len({state.when for state in spec.leakage}) == count
    pins = {pin: [entry for entry in spec.pin_energy if entry.pin == pin] for pin in spec.inputs()}
    assert {pin: len(entries) for pin, entries in pins.items()} == PIN_STATES[short]
    allowed = {frozenset(state.when.split("&")) for state in spec.leakage}
    for pin, entries in pins.items():
        assert len({entry.pin_when for entry in entries}) == len(entries), pin
        for entry in entries:
            # the state and the one with the pin flipped are both states the function allows
            words = set(entry.when.split("&"))
            flipped = {pin if word == f"!{pin}" else f"!{pin}" if word == pin else word for word in words}
            assert frozenset(words) in allowed and frozenset(flipped) in allowed, (pin, entry.when)


def test_pin_when_leaves_out_the_toggled_pin(flop):
    entries = [entry for entry in flop.pin_energy if entry.pin == "D"]
    assert [entry.pin_when for entry in entries] == ["!RESET_B&!CLK&!Q", "!RESET_B&CLK&!Q", "RESET_B&!CLK&!Q",
                                                     "RESET_B&CLK&!Q", "RESET_B&!CLK&Q", "RESET_B&CLK&Q"]
    assert [entry.when for entry in entries][-1] == "RESET_B&CLK&!D&Q"


def test_when_follows_first_step_order(flop):
    state = flop.leakage[11]
    assert state.steps[0] == {"RESET_B": 1, "CLK": 0, "D": 1}
    assert state.levels == {"RESET_B": 1, "CLK": 1, "D": 1}
    assert state.when == "RESET_B&CLK&D&Q"
    assert flop.leakage[0].when == "!RESET_B&!CLK&!D&!Q"


LEAKAGE_ENTRY = '''[[leakage]]
steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]
expect = { Q = 0 }'''

BROKEN = [
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]", "steps = [{ RESET_B = 0, CLK = 0 }]",
     "leakage 1: the first step leaves D without a level"),
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]", "steps = []", "leakage 1: field steps must list tables"),
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]", "steps = [{ RESET_B = 0, CLK = 0, D = 0 }, {}]",
     "leakage 1: field steps must list tables"),
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]", "steps = [{ RESET_B = 0, CLK = 0, D = 2 }]",
     "leakage 1: level of D must be 0 or 1"),
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]", "steps = [{ RESET_B = 0, CLK = 0, D = 0, Q = 0 }]",
     "leakage 1: Q is not an input pin"),
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]\nexpect = { Q = 0 }", "steps = [{ RESET_B = 0, CLK = 0, D = 0 }]",
     "leakage 1: missing field expect"),
    ("expect = { Q = 0 }", "expect = { Q = 2 }", "leakage 1: expected output levels must be 0 or 1"),
    ("expect = { Q = 0 }", "expect = { D = 0 }", "leakage 1: field expect must give the level of every output"),
    ("steps  = [{ RESET_B = 0, CLK = 0, D = 0 }]", "steps  = [{ RESET_B = 0, CLK = 0, D = 1 }]",
     "leakage 2 repeats the state !RESET_B&!CLK&D&!Q of leakage 1"),
]


@pytest.mark.parametrize("old, new, message", BROKEN, ids=[case[2] for case in BROKEN])
def test_broken_leakage_entry_fails(tmp_path, old, new, message):
    path = _cell_variant(tmp_path, "dfrtp_2.toml", LEAKAGE_ENTRY, LEAKAGE_ENTRY.replace(old, new))
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: {message}")


def test_no_leakage_state_fails(tmp_path):
    text = (CELLS / "dlclkp_1.toml").read_text()
    path = tmp_path / "dlclkp_1.toml"
    path.write_text(text.replace("[[leakage]]", "[[unused]]"))
    with pytest.raises(SpecError, match=re.escape(f"{path}: no leakage state")):
        load(path)


@pytest.mark.parametrize("old, new, message", [
    ('pin    = "GATE"\nsteps', 'pin    = "CLK"\nsteps', "pin_energy 2 repeats the state !GATE&!GCLK of CLK in "
                                                         "pin_energy 1"),
    ('pin    = "GATE"\nsteps', 'pin    = "GCLK"\nsteps', "pin_energy 2: GCLK is not an input pin"),
    ('pin    = "GATE"\nsteps', "steps", "pin_energy 2: missing field pin"),
])
def test_broken_pin_energy_entry_fails(tmp_path, old, new, message):
    path = _cell_variant(tmp_path, "dlclkp_1.toml", old, new)
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: {message}")


def test_pin_without_energy_entry_fails(tmp_path):
    text = (CELLS / "dlclkp_1.toml").read_text()
    start = text.index('[[pin_energy]]\npin    = "GATE"')
    path = tmp_path / "dlclkp_1.toml"
    path.write_text(text[:start])
    with pytest.raises(SpecError, match=re.escape(f"{path}: input GATE needs at least one pin_energy entry")):
        load(path)


def test_pin_energy_state_repeated_in_other_order_fails(tmp_path):
    # GATE high instead of low, and the inputs in another order: still the state of pin_energy 2
    text = (CELLS / "sdlclkp_4.toml").read_text()
    extra = '\n[[pin_energy]]\npin    = "GATE"\nsteps  = [{ SCE = 0, GATE = 1, CLK = 0 }]\nexpect = { GCLK = 0 }\n'
    path = tmp_path / "sdlclkp_4.toml"
    path.write_text(text.replace("# ---------------------------------------------------------------------------\n"
                                 "# constraints", extra + "\n# -------------------------------------------------------"
                                 "--------------------\n# constraints", 1))
    with pytest.raises(SpecError, match=re.escape(f"{path}: pin_energy 14 repeats the state !SCE&!CLK&!GCLK of GATE "
                                                  "in pin_energy 2")):
        load(path)


def test_gate_pin_energy_states(gate):
    # the same levels serve different pins; only one pin's own states must differ
    whens = [(entry.pin, entry.pin_when) for entry in gate.pin_energy]
    assert whens == [("CLK", "!GATE&!GCLK"), ("GATE", "!CLK&!GCLK"), ("GATE", "CLK&!GCLK"), ("GATE", "CLK&GCLK")]


# ---------------------------------------------------------------------------
# leakage stimulus and deck
# ---------------------------------------------------------------------------

def test_steps_ramp_only_pins_that_change(flop, kit_liberty):
    state = flop.leakage[8]      # a one clocked in, clock back low, D then low
    assert state.steps == [{"RESET_B": 1, "CLK": 0, "D": 1}, {"CLK": 1}, {"CLK": 0}, {"D": 0}]
    waves, settled = leakage.step_waves(flop, state, kit_liberty.thresholds, VDD)
    fast = 0.01 / 0.6
    assert waves["RESET_B"] == [(0.0, VDD)]
    assert waves["CLK"] == [(0.0, 0.0), (2.0, 0.0), pytest.approx((2.0 + fast, VDD)), (4.0, VDD),
                            pytest.approx((4.0 + fast, 0.0))]
    assert waves["D"] == [(0.0, VDD), (6.0, VDD), pytest.approx((6.0 + fast, 0.0))]
    assert settled == pytest.approx(6.0 + fast)


def test_leakage_deck(flop, corner, kit, kit_liberty):
    session = leakage.leakage_session(flop, corner, kit, kit_liberty.thresholds)
    deck = session.deck
    assert deck.startswith("* uvula-ladder leakage: ")
    assert session.label == "tt_025C_1v80__dfrtp_2__leakage"
    assert deck.count("\ntran ") == 12 and "{{" not in deck
    assert re.search(r"^\.option .*abstol=1e-15.*gmin=1e-15", deck, re.M)
    assert "xdut clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_2" in deck
    # windows lie 1 to 1.5 and 1.5 to 2 ms after the last step's edges
    settled = leakage.step_waves(flop, flop.leakage[8], kit_liberty.thresholds, VDD)[1] * NS
    early = re.search(r"meas tran s8_current_early avg i\(vvpwr\) from=(\S+) to=(\S+)", deck)
    late = re.search(r"meas tran s8_current avg i\(vvpwr\) from=(\S+) to=(\S+)", deck)
    assert float(early[1]) == pytest.approx(settled + 1.0e-3, rel=1e-9)
    assert float(early[2]) == float(late[1]) == pytest.approx(settled + 1.5e-3, rel=1e-9)
    assert float(late[2]) == pytest.approx(settled + 2.0e-3, rel=1e-9)
    assert sorted(name for name in session.expected if name.startswith("s8_")) == \
        ["s8_current", "s8_current_early", "s8_max_q", "s8_min_q"]
    assert "RESET_B&!CLK&!D&Q" in session.expected["s8_current"]


# ---------------------------------------------------------------------------
# leakage results
# ---------------------------------------------------------------------------

def _leakage_session(spec, tmp_path, currents_pa, early_share=0.0):
    """Settled currents per state, in pA; outputs at their expected rails."""
    values = {}
    for k, (state, current) in enumerate(zip(spec.leakage, currents_pa)):
        values[f"s{k}_current"] = -current * 1e-12
        values[f"s{k}_current_early"] = -current * 1e-12 * (1 + early_share)
        for out, level in state.expect.items():
            values[f"s{k}_min_{out.lower()}"] = values[f"s{k}_max_{out.lower()}"] = level * VDD
    session = Session("tt_025C_1v80__dlclkp_1__leakage", "", {})
    session.values, session.folder = values, tmp_path
    return session


CURRENTS_PA = (5.0, 7.0, 11.0, 13.0, 17.0, 19.0)


def test_leakage_per_state_and_mean(gate, corner, tmp_path):
    result = leakage.leakage_result(gate, corner, _leakage_session(gate, tmp_path, CURRENTS_PA), NW)
    assert [when for when, _ in result.states] == [state.when for state in gate.leakage]
    assert [value for _, value in result.states] == pytest.approx([c * 1e-3 * VDD for c in CURRENTS_PA], rel=1e-12)
    assert result.mean == pytest.approx(sum(CURRENTS_PA) / 6 * 1e-3 * VDD, rel=1e-12)


def test_leakage_mean_in_either_order():
    forward = leakage.Leakage("cell", [("A", 0.010), ("!A", 0.030), ("B", 0.020)])
    backward = leakage.Leakage("cell", list(reversed(forward.states)))
    assert forward.mean == backward.mean == pytest.approx(0.020, rel=1e-12)


def test_leakage_in_picowatt_unit(gate, corner, tmp_path):
    result = leakage.leakage_result(gate, corner, _leakage_session(gate, tmp_path, CURRENTS_PA), 1e-12)
    assert result.states[0][1] == pytest.approx(5.0 * VDD, rel=1e-12)


@pytest.mark.parametrize("k, name, share, fails", [
    (4, "min_gclk", 0.979, True), (4, "min_gclk", 0.981, False),
    (0, "max_gclk", 0.021, True), (0, "max_gclk", 0.019, False),
    (5, "max_gclk", 1.021, True), (1, "min_gclk", -0.021, True),
])
def test_state_not_reached_names_cell_state_and_deck(gate, corner, tmp_path, k, name, share, fails):
    session = _leakage_session(gate, tmp_path, CURRENTS_PA)
    session.values[f"s{k}_{name}"] = share * VDD
    if not fails:
        leakage.leakage_result(gate, corner, session, NW)
        return
    with pytest.raises(SpiceError) as caught:
        leakage.leakage_result(gate, corner, session, NW)
    text = str(caught.value)
    assert text.startswith(f"sky130_fd_sc_hd__dlclkp_1 leakage state {gate.leakage[k].when} at tt_025C_1v80 "
                           f"(deck {tmp_path}/deck.sp): output GCLK reaches ")


@pytest.mark.parametrize("share, fails", [(0.00201, True), (0.00199, False), (-0.00201, True), (-0.00199, False)])
def test_settling_current_fails(gate, corner, tmp_path, share, fails):
    session = _leakage_session(gate, tmp_path, CURRENTS_PA)
    session.values["s2_current_early"] = -CURRENTS_PA[2] * 1e-12 * (1 + share)
    if not fails:
        leakage.leakage_result(gate, corner, session, NW)
        return
    with pytest.raises(SpiceError, match=r"CLK&!GATE&!GCLK at tt_025C_1v80 \(deck .*\): supply current still "
                                         r"settling"):
        leakage.leakage_result(gate, corner, session, NW)


@pytest.mark.parametrize("current", [0.0, -1e-12])
def test_supply_current_not_positive_fails(gate, corner, tmp_path, current):
    session = _leakage_session(gate, tmp_path, CURRENTS_PA)
    session.values["s3_current"] = session.values["s3_current_early"] = -current
    with pytest.raises(SpiceError, match=r"supply current .* A is not positive$"):
        leakage.leakage_result(gate, corner, session, NW)


def test_leakage_measurement_missing_fails(gate, corner, tmp_path):
    session = _leakage_session(gate, tmp_path, CURRENTS_PA)
    del session.values["s5_current"]
    with pytest.raises(KeyError):
        leakage.leakage_result(gate, corner, session, NW)


@pytest.mark.parametrize("text, watts", [("1nW", 1e-9), ('"1nW"', 1e-9), ("10pW", 1e-11), ("1W", 1.0),
                                         ("0.5uW", 0.5e-6)])
def test_power_unit(text, watts):
    assert leakage.power_unit(text) == pytest.approx(watts, rel=1e-12)


@pytest.mark.parametrize("text", ["1nA", "nW", "", "0nW", "1 kW", "-1nW"])
def test_garbled_power_unit_fails(text):
    with pytest.raises(ValueError, match="leakage_power_unit"):
        leakage.power_unit(text)


# ---------------------------------------------------------------------------
# input pin energy
# ---------------------------------------------------------------------------

SLEWS = [0.01, 0.1, 1.0]


@pytest.fixture(scope="module")
def toggles(flop):
    """dfrtp_2 with two D states and a RESET_B entry that starts high, so both edge orders occur."""
    d_entries = [entry for entry in flop.pin_energy if entry.pin == "D"]
    clk = next(entry for entry in flop.pin_energy if entry.pin == "CLK")
    reset = next(entry for entry in flop.pin_energy if entry.pin == "RESET_B")
    high = dataclasses.replace(reset, steps=[{"RESET_B": 1, "CLK": 0, "D": 0}, {"CLK": 1}, {"CLK": 0}])
    return dataclasses.replace(flop, pin_energy=[clk, d_entries[3], d_entries[4], high])


def test_toggle_starts_from_state_level(toggles, kit_liberty):
    clk, _, _, reset = toggles.pin_energy
    low = energy.toggle_point(toggles, clk, kit_liberty.thresholds, VDD, 0.1)
    high = energy.toggle_point(toggles, reset, kit_liberty.thresholds, VDD, 0.1)
    assert (low[1], low[2], high[1], high[2]) == ("rise", "fall", "fall", "rise")
    waves, _, _, times, _ = high
    t1, end1, t2 = times["t1"], times["end1"], times["t2"]
    assert waves["RESET_B"][-4:] == [(t1, VDD), pytest.approx((t1 + 0.1 / 0.6, 0.0)), (t2, 0.0),
                                     pytest.approx((t2 + 0.1 / 0.6, VDD))]
    assert t2 == end1 and t1 == pytest.approx(2 * 2.0 + 0.01 / 0.6 + 2.0)


def test_pin_energy_deck(flop, corner, kit, kit_liberty):
    slews = {pin: SLEWS for pin in flop.inputs()}
    session = energy.pin_energy_session(flop, corner, kit, kit_liberty.thresholds, slews)
    assert session.label == "tt_025C_1v80__dfrtp_2__pin_energy"
    assert session.deck.startswith("* uvula-ladder pin_energy: ")
    assert session.deck.count("\ntran ") == 14 * 3 and "{{" not in session.deck
    assert "meas tran e13s1_charge_first integ i(vvpwr) from=" in session.deck
    assert session.expected["e13s1_charge_first"].endswith("RESET_B (CLK&D&!Q) at tt_025C_1v80, slew 0.1 ns")
    assert session.expected["e9s0_charge_first"].endswith("D (RESET_B&CLK&Q) at tt_025C_1v80, slew 0.01 ns")


def _pin_session(spec, thresholds, tmp_path, charges):
    """charges[pin] = (first, second) VPWR charge in C at the first slew, growing with slew and state;
    outputs stay at their rails."""
    values = {}
    for i, state in enumerate(spec.pin_energy):
        for j, _ in enumerate(SLEWS):
            p = f"e{i}s{j}"
            first, second = charges[state.pin]
            values[f"{p}_charge_first"] = first * (1 + j) * (1 + 10 * i)
            values[f"{p}_charge_second"] = second * (1 + j) * (1 + 10 * i)
            for out, level in state.expect.items():
                for kind in ("min", "max", "before"):
                    values[f"{p}_{kind}_{out.lower()}"] = level * VDD
    session = Session("tt_025C_1v80__dfrtp_2__pin_energy", "", {})
    session.values, session.folder = values, tmp_path
    session.slews = {pin: SLEWS for pin in spec.inputs()}
    return session


CHARGES = {"CLK": (-4e-15, -6e-15), "D": (-3e-15, -5e-15), "RESET_B": (1e-15, -2e-15)}


def test_pin_energy_edges_in_both_orders(toggles, corner, kit_liberty, tmp_path):
    # CLK starts low (rise first), RESET_B high (fall first); first and second charges differ
    result = energy.pin_energy_result(toggles, corner, _pin_session(toggles, kit_liberty.thresholds, tmp_path,
                                                                    CHARGES), kit_liberty.thresholds, 0.0)
    (clk,), (reset,) = result["CLK"], result["RESET_B"]
    assert clk.rise == pytest.approx([4e-15 * VDD / PJ * (1 + j) for j in range(3)], rel=1e-12)
    assert clk.fall == pytest.approx([6e-15 * VDD / PJ * (1 + j) for j in range(3)], rel=1e-12)
    assert reset.fall == pytest.approx([-1e-15 * VDD / PJ * (1 + j) * 31 for j in range(3)], rel=1e-12)
    assert reset.rise == pytest.approx([2e-15 * VDD / PJ * (1 + j) * 31 for j in range(3)], rel=1e-12)
    assert (clk.when, reset.when) == ("!RESET_B&!D&!Q", "!CLK&!D&!Q")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["listed", "swapped"])
def test_pin_energy_per_state(toggles, corner, kit_liberty, tmp_path, order):
    # D in two states with unequal charges, listed in either order: each value stays with its own when
    spec = dataclasses.replace(toggles, pin_energy=[toggles.pin_energy[0], *(toggles.pin_energy[k] for k in order),
                                                    toggles.pin_energy[3]])
    result = energy.pin_energy_result(spec, corner, _pin_session(spec, kit_liberty.thresholds, tmp_path, CHARGES),
                                      kit_liberty.thresholds, 0.0)
    by_when = {entry.when: entry for entry in result["D"]}
    assert [entry.when for entry in result["D"]] == [toggles.pin_energy[k].pin_when for k in order]
    assert sorted(by_when) == ["RESET_B&!CLK&Q", "RESET_B&CLK&!Q"]
    for position, k in enumerate(order, start=1):
        entry = by_when[toggles.pin_energy[k].pin_when]
        assert entry.rise == pytest.approx([3e-15 * VDD / PJ * (1 + j) * (1 + 10 * position) for j in range(3)],
                                           rel=1e-12)
        assert entry.index_1 == SLEWS


def test_pin_energy_less_leakage(toggles, corner, kit_liberty, tmp_path):
    session = _pin_session(toggles, kit_liberty.thresholds, tmp_path, CHARGES)
    leaking = 1e-6       # far above any cell's, so the window shows
    result = energy.pin_energy_result(toggles, corner, session, kit_liberty.thresholds, leaking)
    state = toggles.pin_energy[1]
    _, _, _, times, _ = energy.toggle_point(toggles, state, kit_liberty.thresholds, VDD, SLEWS[2])
    window = (times["end2"] - times["t2"]) * NS
    assert result["D"][0].fall[2] == pytest.approx((5e-15 * 3 * 11 * VDD - leaking * window) / PJ, rel=1e-12)


@pytest.mark.parametrize("kind, share, fails", [("max", 0.101, True), ("max", 0.099, False),
                                                ("min", -0.101, True), ("before", 0.021, True),
                                                ("before", 0.019, False)])
def test_output_moving_during_toggle_fails(toggles, corner, kit_liberty, tmp_path, kind, share, fails):
    session = _pin_session(toggles, kit_liberty.thresholds, tmp_path, CHARGES)
    session.values[f"e1s2_{kind}_q"] = share * VDD
    if not fails:
        energy.pin_energy_result(toggles, corner, session, kit_liberty.thresholds, 0.0)
        return
    with pytest.raises(SpiceError) as caught:
        energy.pin_energy_result(toggles, corner, session, kit_liberty.thresholds, 0.0)
    assert str(caught.value).startswith("sky130_fd_sc_hd__dfrtp_2 pin D energy (RESET_B&CLK&!Q) at "
                                        f"tt_025C_1v80, slew 1 ns (deck {tmp_path}/deck.sp): output Q ")


def test_pin_energy_measurement_missing_fails(toggles, corner, kit_liberty, tmp_path):
    session = _pin_session(toggles, kit_liberty.thresholds, tmp_path, CHARGES)
    del session.values["e2s1_charge_second"]
    with pytest.raises(KeyError):
        energy.pin_energy_result(toggles, corner, session, kit_liberty.thresholds, 0.0)


# ---------------------------------------------------------------------------
# output arc energy
# ---------------------------------------------------------------------------

def test_arc_energy_less_leakage_over_window():
    arc = Arc("unate_delay", "Y", "A", "combinational", "positive_unate", [State({})])
    group = StateGroup(arc.states[0], {}, {"rise": np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]) * 0.01,
                                           "fall": np.array([[6.0, 5.0, 4.0], [3.0, 2.0, 1.0]]) * 0.01},
                       {"rise": np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]),
                        "fall": np.array([[0.5, 0.5, 0.5], [8.0, 8.0, 8.0]])})
    result = ArcResult("cell", arc, np.array([0.01, 0.1]), np.array([0.001, 0.01, 0.1]), [group])
    (tables,) = energy.arc_energy(result, 1e-6)      # 1 uW: 1e-3 pJ per ns
    assert np.allclose(tables["rise_power"], group.energy["rise"] - 1e-3 * group.windows["rise"], rtol=1e-12)
    assert np.allclose(tables["fall_power"], group.energy["fall"] - 1e-3 * group.windows["fall"], rtol=1e-12)


def test_clear_arc_energy_per_state(flop):
    # each state's fall energy and window differ, and each group keeps its own
    arc = flop.arcs[1]
    groups = [StateGroup(state, {}, {"fall": np.full((2, 2), 0.01 * (k + 1))}, {"fall": np.full((2, 2), 2.0 * k)})
              for k, state in enumerate(arc.states)]
    result = ArcResult(flop.cell, arc, np.array([0.01, 0.1]), np.array([0.001, 0.01]), groups)
    tables = energy.arc_energy(result, 1e-6)
    assert [sorted(group) for group in tables] == [["fall_power"]] * 4
    assert [group["fall_power"][1, 0] for group in tables] == \
        pytest.approx([0.01 * (k + 1) - 2e-3 * k for k in range(4)], rel=1e-12)


# ---------------------------------------------------------------------------
# Liberty groups
# ---------------------------------------------------------------------------

INDEX_1 = np.array([0.01, 0.1])
INDEX_2 = np.array([0.001, 0.01, 0.1])
TABLES  = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SLEW_3  = [0.01, 0.1, 1.0]
# input energies per state: the other inputs' and the output's levels while the pin toggles
INPUT_STATES = {"A": {"!B&!C&!Y": ([0.004, 0.005, 0.006], [-0.001, -0.002, -0.003])},
                "B": {"!A&!C&!Y": ([0.007, 0.008, 0.009], [0.001, 0.002, 0.003]),
                      "!A&C&!Y": ([0.017, 0.018, 0.019], [0.011, 0.012, 0.013]),
                      "A&C&Y": ([0.027, 0.028, 0.029], [0.021, 0.022, 0.023])},
                "C": {"!A&!B&!Y": ([0.031, 0.032, 0.033], [0.034, 0.035, 0.036])}}


def _rise(k):
    return np.array([[0.011, 0.012, 0.013], [0.021, 0.022, 0.023]]) * (k + 1)


def _power_cell():
    """Y = A&(B|C), its A to Y arc measured with B or C holding the path open."""
    pins = {"A": {"direction": "input", "clock": True}, "B": {"direction": "input"}, "C": {"direction": "input"},
            "Y": {"direction": "output", "function": "(A&(B|C))"}}
    arc = Arc("unate_delay", "Y", "A", "combinational", "positive_unate", [State({"B": 1, "C": 0}),
                                                                           State({"B": 0, "C": 1})])
    spec = CellSpec(Path("synthetic.toml"), "uvula_test_ao", "ao", 2.0, 1.0, pins, [arc],
                    [CapacitanceSpec(pin, [{}]) for pin in ("A", "B", "C")])
    groups = [StateGroup(state, {name: np.full((2, 3), 0.1 * (n + 1) + 0.01 * k) for n, name in enumerate(TABLES)})
              for k, state in enumerate(arc.states)]
    result = ArcResult(spec.cell, arc, INDEX_1, INDEX_2, groups)
    caps = {pin: PinCapacitance(pin, 0.002, 0.002, {}, {}) for pin in ("A", "B", "C")}
    power = energy.CellPower(
        leakage.Leakage(spec.cell, [("A&B&!C&Y", 0.03), ("!A&B&!C&!Y", 0.01), ("A&!B&!C&!Y", 0.02)]),
        {pin: [energy.PinEnergy(pin, SLEW_3, rise, fall, when) for when, (rise, fall) in states.items()]
         for pin, states in INPUT_STATES.items()},
        {arc.name: [{"rise_power": _rise(k), "fall_power": _rise(k)[::-1, ::-1] * 2} for k in range(2)]})
    return spec, result, caps, power


@pytest.fixture(scope="module")
def power_library(kit_liberty, corner):
    spec, result, caps, power = _power_cell()
    cell = "\n".join(writer.cell_lines(spec, 5.0, [result], caps, power)) + "\n"
    text = writer.library_text(kit_liberty, corner, {spec.cell: cell})
    return text, parse_liberty(text)


def _cell(power_library):
    return power_library[1].get_groups("cell", "uvula_test_ao")[0]


def test_power_library_parses_without_default_leakage(power_library):
    text, parsed = power_library
    assert "default_cell_leakage_power" not in text
    assert parsed["default_cell_leakage_power"] is None
    assert str(parsed["leakage_power_unit"]).strip('"') == "1nW"


def test_leakage_groups_written(power_library):
    cell = _cell(power_library)
    groups = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert groups == pytest.approx({"A&B&!C&Y": 0.03, "!A&B&!C&!Y": 0.01, "A&!B&!C&!Y": 0.02}, rel=1e-7)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.02, rel=1e-7)


def test_output_power_per_state(power_library):
    # each state's group carries its own when and its own tables, which differ by state
    groups = _cell(power_library).get_groups("pin", "Y")[0].get_groups("internal_power")
    assert [str(group["when"]).strip('"') for group in groups] == ["B&!C", "!B&C"]
    for k, group in enumerate(groups):
        assert str(group["related_pin"]).strip('"') == "A"
        for name, expected in (("rise_power", _rise(k)), ("fall_power", _rise(k)[::-1, ::-1] * 2)):
            table = group.get_groups(name)[0]
            assert str(table.args[0]).strip('"') == "power_template_2x3"
            assert np.allclose(np.ravel(table.get_array("index_1")), INDEX_1, rtol=1e-7)
            assert np.allclose(np.ravel(table.get_array("index_2")), INDEX_2, rtol=1e-7)
            assert np.allclose(np.array(table.get_array("values")), expected, rtol=1e-7, atol=0)


def test_single_state_output_power_has_no_when():
    spec, result, caps, power = _power_cell()
    arc = dataclasses.replace(spec.arcs[0], states=spec.arcs[0].states[:1])
    spec = dataclasses.replace(spec, arcs=[arc])
    result = dataclasses.replace(result, arc=arc, groups=result.groups[:1])
    power = dataclasses.replace(power, arcs={arc.name: power.arcs[arc.name][:1]})
    cell = _parse(writer.cell_lines(spec, 5.0, [result], caps, power))
    (group,) = cell.get_groups("pin", "Y")[0].get_groups("internal_power")
    assert group["when"] is None and str(group["related_pin"]).strip('"') == "A"


def test_input_power_per_state_on_slew_axis(power_library):
    cell = _cell(power_library)
    for pin, states in INPUT_STATES.items():
        groups = cell.get_groups("pin", pin)[0].get_groups("internal_power")
        assert [str(group["when"]).strip('"') for group in groups] == list(states), pin
        for group, (rise, fall) in zip(groups, states.values()):
            assert group["related_pin"] is None
            table = group.get_groups("rise_power")[0]
            assert str(table.args[0]).strip('"') == "power_inputs_3"
            assert np.allclose(np.ravel(table.get_array("index_1")), SLEW_3, rtol=1e-7)
            assert np.allclose(np.ravel(table.get_array("values")), rise, rtol=1e-7)
            assert np.allclose(np.ravel(group.get_groups("fall_power")[0].get_array("values")), fall, rtol=1e-7)


def test_input_power_without_when_fails():
    spec, result, caps, power = _power_cell()
    power.pins["A"] = [dataclasses.replace(power.pins["A"][0], when="")]
    with pytest.raises(PowerError, match="pin A: an input energy state has no when condition"):
        writer.cell_lines(spec, 5.0, [result], caps, power)


def test_output_power_for_fewer_states_fails():
    spec, result, caps, power = _power_cell()
    power.arcs[spec.arcs[0].name] = power.arcs[spec.arcs[0].name][:1]
    with pytest.raises(PowerError, match="A_Y_combinational: 1 energy groups for 2 side states"):
        writer.cell_lines(spec, 5.0, [result], caps, power)


def test_power_templates_in_header(power_library):
    parsed = power_library[1]
    inputs = parsed.get_groups("power_lut_template", "power_inputs_3")[0]
    outputs = parsed.get_groups("power_lut_template", "power_template_2x3")[0]
    assert str(inputs["variable_1"]).strip('"') == "input_transition_time"
    assert inputs["variable_2"] is None
    assert str(outputs["variable_1"]).strip('"') == "input_transition_time"
    assert str(outputs["variable_2"]).strip('"') == "total_output_net_capacitance"
    assert np.ravel(outputs.get_array("index_2")).size == 3


def test_cell_without_power_has_no_power_groups(kit_liberty, corner):
    spec, result, caps, _ = _power_cell()
    cell = "\n".join(writer.cell_lines(spec, 5.0, [result], caps)) + "\n"
    assert "internal_power" not in cell and "leakage_power" not in cell
    assert "power_lut_template" not in writer.library_text(kit_liberty, corner, {spec.cell: cell})


def _parse(lines):
    library = parse_liberty('library ("uvula_test") {\n' + "\n".join(lines) + "\n}\n")
    return library.get_groups("cell")[0]


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

SUMMARY = {"corner": "tt_025C_1v80",
           "leakage": {"cell_b": {"A&Y": 0.012, "!A&!Y": 0.006}, "cell_a": {"A": 0.003, "!A": 0.009, "B": 0.006}}}
ITEMS = [{"name": "cell_a/tt_025C_1v80/leakage/A", "status": "pass", "text": "Liberty gives 3 pW"},
         {"name": "cell_a/tt_025C_1v80/energy/Y", "status": "pass", "text": "a | b"},
         {"name": "cell_a/tt_025C_1v80/delay/A-Y/rise", "status": "pass", "text": "delay"},
         {"name": "cell_a/tt_125C_1v80/leakage/A", "status": "pass", "text": "hot corner"}]


def _report_inputs(tmp_path, summary=SUMMARY, items=ITEMS):
    (tmp_path / "summary.json").write_text(summary if isinstance(summary, str) else json.dumps(summary))
    folder = tmp_path / "uvula"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return tmp_path / "summary.json", folder


def test_report_leakage_and_items(tmp_path):
    text = power_report(*_report_inputs(tmp_path), "make library", "abc123")
    assert "run `make library` at commit abc123" in text
    assert "| cell_a | 3 | 3.000 | 9.000 | 6.000 |" in text
    assert "| cell_b | 2 | 6.000 | 12.000 | 9.000 |" in text
    assert "| cell_b | !A&!Y | 6.000 |" in text
    assert "| cell_a/tt_025C_1v80/energy/Y | pass | a / b |" in text
    assert "delay" not in text.split("## 3.")[1]
    # the other corner's items belong to its own report
    assert "hot corner" not in text


@pytest.mark.parametrize("summary, message", [
    ({"corner": "tt"}, "no leakage section"),
    ({"leakage": {"cell_a": {"A": 0.003}}}, "no corner"),
    ({"leakage": {"cell_a": {}}}, "cell_a lists no leakage state"),
    ({"leakage": {"cell_a": {"A": -0.001}}}, "cell_a state A has leakage -0.001"),
    ({"leakage": {"cell_a": {"A": "x"}}}, "cell_a state A has leakage 'x'"),
    ("{not json", "does not read as JSON"),
])
def test_report_garbled_summary_fails(tmp_path, summary, message):
    with pytest.raises(ReportError, match=re.escape(message)):
        power_report(*_report_inputs(tmp_path, summary), "c", "x")


def test_report_without_power_items_fails(tmp_path):
    with pytest.raises(ReportError, match="no leakage or energy item at tt_025C_1v80"):
        power_report(*_report_inputs(tmp_path, items=ITEMS[2:]), "c", "x")


def test_report_missing_signoff_report_fails(tmp_path):
    summary, folder = _report_inputs(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(ReportError, match="report.json missing: run signoff first"):
        power_report(summary, folder, "c", "x")
