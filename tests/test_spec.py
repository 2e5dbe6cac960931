# ---------------------------------------------------------------------------
# test_spec.py: cell specification loader
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from uvula.char.build import miss_key
from uvula.char.spec import SpecError, State, load
from uvula.cli import unlisted

TESTS = Path(__file__).resolve().parent
CELLS = TESTS.parent / "cells"
SPEC  = "small_spec.toml"

GATE_CAPACITANCE = '''[[capacitance]]
pin    = "GATE"
states = [{ CLK = 0 }]
'''


# ---------------------------------------------------------------------------
# specifications that load
# ---------------------------------------------------------------------------

def test_flop_spec_loads():
    spec = load(CELLS / "dfrtp_2.toml")
    assert spec.cell == "sky130_fd_sc_hd__dfrtp_2" and spec.short == "dfrtp_2"
    assert (spec.drive_kohm, spec.setup_ns) == (4.0, 1.0)
    assert spec.inputs() == ["CLK", "D", "RESET_B"] and spec.outputs() == ["Q"]
    assert [arc.name for arc in spec.arcs] == ["CLK_Q_rising_edge", "RESET_B_Q_clear"]
    assert spec.arcs[0].data == "D" and spec.arcs[0].states == [State({"RESET_B": 1})]
    assert spec.arcs[0].active == "rise"
    assert spec.arcs[1].tables == ("cell_fall", "fall_transition")
    assert [state.levels for state in spec.arcs[1].states] == \
        [{"CLK": 0, "D": 1}, {"CLK": 0, "D": 0}, {"CLK": 1, "D": 1}, {"CLK": 1, "D": 0}]
    assert [entry.pin for entry in spec.capacitance] == ["CLK", "D", "RESET_B"]
    assert spec.ff["clocked_on"] == "CLK"


def test_clock_gate_spec_loads():
    spec = load(CELLS / "dlclkp_1.toml")
    assert spec.cell == "sky130_fd_sc_hd__dlclkp_1"
    assert spec.setup_ns == 1.0
    assert spec.attributes == {"clock_gating_integrated_cell": "latch_posedge"}
    assert spec.statetable["internal"] == "M0"
    assert spec.arcs[0].tables == ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    assert spec.inputs() == ["CLK", "GATE"]


def test_small_spec_loads():
    spec = load(TESTS / "cases" / "unit" / SPEC)
    assert (spec.drive_kohm, spec.setup_ns) == (8.0, 0.5)
    assert spec.capacitance[1].states == [{"CLK": 0}]
    assert spec.arcs[0].states == [State({"GATE": 1})] and spec.arcs[0].deck == "unate_delay"


def test_every_cell_spec_loads():
    specs = {path.stem: load(path) for path in sorted(CELLS.glob("*.toml"))}
    assert sorted(specs) == ["dfrtp_2", "dlclkp_1", "dlxtn_1", "edfxtp_1", "sdfxtp_1", "sdlclkp_4"]
    for short, spec in specs.items():
        assert spec.cell == f"sky130_fd_sc_hd__{short}"
        assert all(arc.states for arc in spec.arcs)


def test_scan_flop_states_name_data():
    arc = load(CELLS / "sdfxtp_1.toml").arcs[0]
    assert arc.data is None
    assert [(state.data, state.levels) for state in arc.states] == [
        ("D", {"SCE": 0, "SCD": 0}), ("D", {"SCE": 0, "SCD": 1}),
        ("SCD", {"SCE": 1, "D": 0}), ("SCD", {"SCE": 1, "D": 1})]
    assert arc.states[2].describe() == "D=0 SCE=1 data SCD"


def test_scan_flop_test_cell():
    test_cell = load(CELLS / "sdfxtp_1.toml").test_cell
    assert test_cell["ff"]["next_state"] == "D"
    assert test_cell["pins"]["SCE"]["signal_type"] == "test_scan_enable"


def test_latch_enable_arc_falls():
    spec = load(CELLS / "dlxtn_1.toml")
    arc = spec.arcs[1]
    assert (arc.name, arc.active, arc.states) == ("GATE_N_Q_falling_edge", "fall", [State({})])
    assert arc.states[0].describe() == "no side pins"
    assert spec.latch["enable"] == "!GATE_N"


def test_clock_gate_states_listed():
    arc = load(CELLS / "sdlclkp_4.toml").arcs[0]
    assert [state.levels for state in arc.states] == [{"GATE": 1, "SCE": 0}, {"GATE": 0, "SCE": 1},
                                                       {"GATE": 1, "SCE": 1}]


def test_state_conditions_name_side_levels():
    arc = load(CELLS / "dfrtp_2.toml").arcs[1]
    assert [state.when for state in arc.states] == ["!CLK&D", "!CLK&!D", "CLK&D", "CLK&!D"]
    assert arc.states[0].sdf_cond == "CLK == 1'b0 && D == 1'b1"
    assert arc.states[3].sdf_cond == "CLK == 1'b1 && D == 1'b0"
    # the data pin of a scan flop state is switched, so it is no part of the condition
    scan = load(CELLS / "sdfxtp_1.toml").arcs[0]
    assert [state.when for state in scan.states] == ["!SCE&!SCD", "!SCE&SCD", "SCE&!D", "SCE&D"]
    assert State({}).when == "" and State({}).sdf_cond == ""


# ---------------------------------------------------------------------------
# specifications that fail
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError, match=re.escape(f"{path}: cell specification missing")):
        load(path)


def test_bad_toml_fails(variant):
    path = variant(SPEC, "drive_kohm = 8.0", "drive_kohm = ")
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert "line 6" in str(caught.value)


BROKEN = [
    ("drive_kohm = 8.0\n", "", ": missing field drive_kohm"),
    ('cell       = "sky130_fd_sc_hd__dlclkp_1"\n', "", ": missing field cell"),
    ('cell       = "sky130_fd_sc_hd__dlclkp_1"', "cell = 130", ": field cell has the wrong type"),
    ('deck         = "unate_delay"', 'deck = "ring_delay"', ": arc 1: deck ring_delay unknown"),
    ('deck         = "unate_delay"\n', "", ": arc 1: missing field deck"),
    ('timing_sense = "positive_unate"\n', "", ": arc 1: missing field timing_sense"),
    ('related_pin  = "CLK"', 'related_pin = "CLKX"', ": arc 1: pin CLKX not declared"),
    ('deck         = "unate_delay"', 'deck = "flop_delay"', ": arc 1: flop_delay needs data"),
    ('deck         = "unate_delay"', 'deck = "clear_delay"\ndata = "GATE"',
     ": arc 1: clear_delay needs data and clock"),
    ("side         = { GATE = 1 }", "side = { GATE = 2 }", ": arc 1: level of GATE must be 0 or 1"),
    ("side         = { GATE = 1 }", "side = { GATE = -1 }", ": arc 1: level of GATE must be 0 or 1"),
    ("side         = { GATE = 1 }", "side = { GCLK = 1 }", ": arc 1: GCLK is not an input pin"),
    ("side         = { GATE = 1 }", "side = { NOPIN = 1 }", ": arc 1: NOPIN is not an input pin"),
    (GATE_CAPACITANCE, "", ": no capacitance entry for input GATE"),
    ("states = [{ CLK = 0 }]", "states = []", ": capacitance 2: needs at least one state"),
    ("states = [{ CLK = 0 }]", "states = [{ CLK = 2 }]", ": capacitance 2: level of CLK must be 0 or 1"),
    ('pin    = "GATE"', "", ": capacitance 2: missing field pin"),
    ('GATE = { direction = "input" }', 'GATE = { direction = "inout" }',
     ": pin GATE needs direction input, output or internal"),
    ("[[arc]]", "[[arcs]]", ": no arc"),
    ("side         = { GATE = 1 }", "side = { GATE = 1 }\nstates = [{ GATE = 1 }]",
     ": arc 1: give side or states, not both"),
    ("side         = { GATE = 1 }", "states = []", ": arc 1: field states must list at least one table"),
    ("side         = { GATE = 1 }", "states = [1]", ": arc 1: field states must list at least one table"),
    ("side         = { GATE = 1 }", "states = [{ GATE = 1 }, { GATE = 2 }]", ": arc 1: level of GATE must be 0 or 1"),
    ("side         = { GATE = 1 }", 'states = [{ GATE = 1, data = "DX" }]', ": arc 1: pin DX not declared"),
    ("side         = { GATE = 1 }", 'side = { GATE = 1 }\nactive = "up"', ": arc 1: field active must be rise or fall"),
]


@pytest.mark.parametrize("old, new, message", BROKEN, ids=[case[2].split(": ")[-1] for case in BROKEN])
def test_broken_spec_names_file_and_field(variant, old, new, message):
    path = variant(SPEC, old, new)
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}{message}")


@pytest.mark.parametrize("value", ['"fast"', "-8.0"])
def test_bad_drive_names_file_and_field(variant, value):
    path = variant(SPEC, "drive_kohm = 8.0", f"drive_kohm = {value}")
    with pytest.raises(SpecError, match=re.escape(f"{path}: ") + ".*drive_kohm"):
        load(path)


# ---------------------------------------------------------------------------
# real specifications with one change
# ---------------------------------------------------------------------------

CLEAR_STATES = "states       = [{ CLK = 0, D = 1 }, { CLK = 0, D = 0 }, { CLK = 1, D = 1 }, { CLK = 1, D = 0 }]"


def _cell_variant(tmp_path, name, old, new):
    text = (CELLS / name).read_text()
    assert old in text, f"{old!r} not in {name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("states", ["[{ CLK = 0, D = 1 }, { D = 0 }]", "[{ CLK = 0 }]", "[{}]"])
def test_clear_state_without_clock_or_data_fails(tmp_path, states):
    path = _cell_variant(tmp_path, "dfrtp_2.toml", CLEAR_STATES, f"states = {states}")
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value) == f"{path}: arc 2: each clear_delay state gives the levels of CLK and D"


def test_flop_state_without_data_fails(tmp_path):
    path = _cell_variant(tmp_path, "sdfxtp_1.toml", '{ SCE = 0, SCD = 1, data = "D" }', "{ SCE = 0, SCD = 1 }")
    with pytest.raises(SpecError, match=re.escape(f"{path}: arc 1: flop_delay needs data")):
        load(path)


def test_state_data_on_output_fails(tmp_path):
    path = _cell_variant(tmp_path, "sdfxtp_1.toml", '{ SCE = 0, SCD = 1, data = "D" }',
                         '{ SCE = 0, SCD = 1, data = "Q" }')
    with pytest.raises(SpecError, match="Q"):
        load(path)


SECOND_ARC = '''[[arc]]
deck         = "unate_delay"
pin          = "GCLK"
related_pin  = "CLK"
timing_type  = "combinational"
timing_sense = "positive_unate"
side         = { GATE = 0 }

[[capacitance]]
pin    = "CLK"'''


@pytest.mark.parametrize("states, message", [
    ("[{ CLK = 0, D = 1 }, { CLK = 0, D = 1 }, { CLK = 1, D = 1 }, { CLK = 1, D = 0 }]", "two states have the same "
     "side levels"),
    ('[{ CLK = 0, D = 1 }, { D = 1, CLK = 0, data = "D" }]', "two states have the same side levels"),
])
def test_states_sharing_a_when_fail(tmp_path, states, message):
    path = _cell_variant(tmp_path, "dfrtp_2.toml", CLEAR_STATES, f"states = {states}")
    with pytest.raises(SpecError, match=re.escape(f"{path}: arc 2: {message}")):
        load(path)


def test_empty_state_among_several_fails(tmp_path):
    path = _cell_variant(tmp_path, "sdlclkp_4.toml", "states       = [{ GATE = 1, SCE = 0 }, ",
                         "states       = [{}, ")
    with pytest.raises(SpecError, match=re.escape(f"{path}: arc 1: a state of several gives no side level")):
        load(path)


def test_arcs_with_one_name_fail(tmp_path):
    path = _cell_variant(tmp_path, "dlclkp_1.toml", '[[capacitance]]\npin    = "CLK"', SECOND_ARC)
    with pytest.raises(SpecError, match="CLK_GCLK_combinational"):
        load(path)


# ---------------------------------------------------------------------------
# misses against the pending list
# ---------------------------------------------------------------------------



def test_miss_keys_name_cell_and_table():
    assert miss_key("sky130_fd_sc_hd__dfrtp_2", "D_setup_rising", "fall_constraint") == \
        "miss:dfrtp_2:D_setup_rising:fall_constraint"


def test_unlisted_misses(tmp_path):
    misses = tmp_path / "misses.txt"
    misses.write_text("miss:dfrtp_2:D_setup_rising:fall_constraint  search unresolved\n"
                      "miss:dlclkp_1:CLK_GCLK_combinational  misses its bound by 1.20 times\n")
    pending = tmp_path / "pending"
    pending.write_text("# key reason\nmiss:dfrtp_2:D_setup_rising:fall_constraint  search unresolved at one point\n")
    assert [line.split()[0] for line in unlisted(misses, pending)] == ["miss:dlclkp_1:CLK_GCLK_combinational"]
    # a commented row does not list it
    pending.write_text("# miss:dfrtp_2:D_setup_rising:fall_constraint  old\n")
    assert len(unlisted(misses, pending)) == 2
    misses.write_text("")
    assert unlisted(misses, pending) == []
