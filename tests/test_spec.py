# ---------------------------------------------------------------------------
# test_spec.py: cell specification loader
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from uvula.char.spec import SpecError, load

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
    assert spec.arcs[0].data == "D" and spec.arcs[0].side == {"RESET_B": 1}
    assert spec.arcs[1].tables == ("cell_fall", "fall_transition")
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
    ('deck         = "clock_gate_delay"', 'deck = "ring_delay"', ": arc 1: deck ring_delay unknown"),
    ('deck         = "clock_gate_delay"\n', "", ": arc 1: missing field deck"),
    ('timing_sense = "positive_unate"\n', "", ": arc 1: missing field timing_sense"),
    ('related_pin  = "CLK"', 'related_pin = "CLKX"', ": arc 1: pin CLKX not declared"),
    ('deck         = "clock_gate_delay"', 'deck = "flop_delay"', ": arc 1: flop_delay needs data"),
    ('deck         = "clock_gate_delay"', 'deck = "clear_delay"\ndata = "GATE"',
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
