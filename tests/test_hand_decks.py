# ---------------------------------------------------------------------------
# test_hand_decks.py: hand-written ngspice decks against the committed Liberty
# ---------------------------------------------------------------------------

import functools
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from uvula.char.delay import FRACTIONS
from uvula.kit.paths import Kit, KitError
from uvula.liberty.ecsm import EcsmError, read_sidecar, waveform_at

ROOT     = Path(__file__).resolve().parents[1]
DECKS    = ROOT / "tests" / "cases" / "hand"
LIBRARY  = ROOT / "lib" / "tt_025C_1v80" / "uvula_ladder__tt_025C_1v80.lib"
SIDECARS = ROOT / "lib" / "tt_025C_1v80" / "ecsm"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

VDD            = 1.8
TIME_TOLERANCE  = 0.5e-12
CAP_TOLERANCE   = 0.02
POWER_TOLERANCE = 0.02
ECSM_TOLERANCE  = 1e-12
WORKERS        = 2
DECK_TIMEOUT   = 300

DFRTP   = "sky130_fd_sc_hd__dfrtp_2"
DLCLKP  = "sky130_fd_sc_hd__dlclkp_1"
DLXTN   = "sky130_fd_sc_hd__dlxtn_1"
SDFXTP  = "sky130_fd_sc_hd__sdfxtp_1"
SDLCLKP = "sky130_fd_sc_hd__sdlclkp_4"

# deck, measurement, cell, output pin, related pin, timing type, table
TIMING_CASES = [
    ("dfrtp_2_clk_q_rise",    "cell_rise",       DFRTP,   "Q",    "CLK",     "rising_edge",   "cell_rise"),
    ("dfrtp_2_clk_q_rise",    "rise_transition", DFRTP,   "Q",    "CLK",     "rising_edge",   "rise_transition"),
    ("dfrtp_2_clk_q_fall",    "cell_fall",       DFRTP,   "Q",    "CLK",     "rising_edge",   "cell_fall"),
    ("dfrtp_2_clk_q_fall",    "fall_transition", DFRTP,   "Q",    "CLK",     "rising_edge",   "fall_transition"),
    ("dfrtp_2_reset_q_clear", "cell_fall",       DFRTP,   "Q",    "RESET_B", "clear",         "cell_fall"),
    ("dfrtp_2_reset_q_clear", "fall_transition", DFRTP,   "Q",    "RESET_B", "clear",         "fall_transition"),
    ("dlclkp_1_clk_gclk",     "cell_rise",       DLCLKP,  "GCLK", "CLK",     "combinational", "cell_rise"),
    ("dlclkp_1_clk_gclk",     "rise_transition", DLCLKP,  "GCLK", "CLK",     "combinational", "rise_transition"),
    ("dlclkp_1_clk_gclk",     "cell_fall",       DLCLKP,  "GCLK", "CLK",     "combinational", "cell_fall"),
    ("dlclkp_1_clk_gclk",     "fall_transition", DLCLKP,  "GCLK", "CLK",     "combinational", "fall_transition"),
    ("dlxtn_1_d_q",           "cell_rise",       DLXTN,   "Q",    "D",       "combinational", "cell_rise"),
    ("dlxtn_1_d_q",           "rise_transition", DLXTN,   "Q",    "D",       "combinational", "rise_transition"),
    ("dlxtn_1_d_q",           "cell_fall",       DLXTN,   "Q",    "D",       "combinational", "cell_fall"),
    ("dlxtn_1_d_q",           "fall_transition", DLXTN,   "Q",    "D",       "combinational", "fall_transition"),
    ("dlxtn_1_gate_q",        "cell_rise",       DLXTN,   "Q",    "GATE_N",  "falling_edge",  "cell_rise"),
    ("dlxtn_1_gate_q",        "rise_transition", DLXTN,   "Q",    "GATE_N",  "falling_edge",  "rise_transition"),
    ("dlxtn_1_gate_q",        "cell_fall",       DLXTN,   "Q",    "GATE_N",  "falling_edge",  "cell_fall"),
    ("dlxtn_1_gate_q",        "fall_transition", DLXTN,   "Q",    "GATE_N",  "falling_edge",  "fall_transition"),
    ("sdfxtp_1_clk_q_rise",   "cell_rise",       SDFXTP,  "Q",    "CLK",     "rising_edge",   "cell_rise"),
    ("sdfxtp_1_clk_q_rise",   "rise_transition", SDFXTP,  "Q",    "CLK",     "rising_edge",   "rise_transition"),
    ("sdfxtp_1_clk_q_fall",   "cell_fall",       SDFXTP,  "Q",    "CLK",     "rising_edge",   "cell_fall"),
    ("sdfxtp_1_clk_q_fall",   "fall_transition", SDFXTP,  "Q",    "CLK",     "rising_edge",   "fall_transition"),
    ("sdlclkp_4_clk_gclk",    "cell_rise",       SDLCLKP, "GCLK", "CLK",     "combinational", "cell_rise"),
    ("sdlclkp_4_clk_gclk",    "rise_transition", SDLCLKP, "GCLK", "CLK",     "combinational", "rise_transition"),
    ("sdlclkp_4_clk_gclk",    "cell_fall",       SDLCLKP, "GCLK", "CLK",     "combinational", "cell_fall"),
    ("sdlclkp_4_clk_gclk",    "fall_transition", SDLCLKP, "GCLK", "CLK",     "combinational", "fall_transition"),
]

# deck, cell, output pin, related pin, timing type, output edge; one measurement per ECSM fraction
ECSM_CASES = [
    ("dfrtp_2_clk_q_fall_ecsm", DFRTP, "Q", "CLK", "rising_edge", "fall"),
]

# side-state levels that a deck holds, for arcs written as one timing group per state
DECK_STATES = {
    "dfrtp_2_reset_q_clear": {"CLK": 0, "D": 1},
    "sdfxtp_1_clk_q_rise":   {"SCE": 1, "D": 1},
    "sdfxtp_1_clk_q_fall":   {"SCE": 1, "D": 0},
    "sdlclkp_4_clk_gclk":    {"GATE": 1, "SCE": 0},
}

# deck, edge, cell, pin
CAPACITANCE_CASES = [
    ("dlclkp_1_clk_capacitance", "rise", DLCLKP, "CLK"),
    ("dlclkp_1_clk_capacitance", "fall", DLCLKP, "CLK"),
]

# deck, measurement, cell, output pin, related pin, table; the load and slew are the deck's
ENERGY_CASES = [
    ("dlclkp_1_clk_gclk", "rise_energy", DLCLKP, "GCLK", "CLK", "rise_power"),
    ("dlclkp_1_clk_gclk", "fall_energy", DLCLKP, "GCLK", "CLK", "fall_power"),
]

# deck, measurement, cell, input pin, table
PIN_ENERGY_CASES = [
    ("dlclkp_1_clk_capacitance", "pin_rise_energy", DLCLKP, "CLK", "rise_power"),
    ("dlclkp_1_clk_capacitance", "pin_fall_energy", DLCLKP, "CLK", "fall_power"),
    ("sdlclkp_4_clk_pin_energy", "pin_rise_energy", SDLCLKP, "CLK", "rise_power"),
    ("sdlclkp_4_clk_pin_energy", "pin_fall_energy", SDLCLKP, "CLK", "fall_power"),
]

# deck, measurement, cell, when
LEAKAGE_CASES = [
    ("dfrtp_2_leakage", "leakage", DFRTP, "RESET_B&!CLK&D&Q"),
]

# deck, measurement, level the output must hold (before the measured edge, or throughout)
HELD_STATES = [
    ("dfrtp_2_clk_q_fall",       "q_loaded",    1),
    ("dfrtp_2_clk_q_fall_ecsm",  "q_loaded",    1),
    ("dfrtp_2_reset_q_clear",    "q_loaded",    1),
    ("dlxtn_1_gate_q",           "q_held_zero", 0),
    ("dlxtn_1_gate_q",           "q_held_one",  1),
    ("sdfxtp_1_clk_q_rise",      "q_loaded",    0),
    ("sdfxtp_1_clk_q_fall",      "q_loaded",    1),
    ("dfrtp_2_leakage",          "q_level",     1),
    ("dlclkp_1_clk_capacitance", "gclk0_high",  0),
    ("sdlclkp_4_clk_pin_energy", "gclk_high",   0),
]

DECK_NAMES = sorted({case[0] for case in TIMING_CASES + CAPACITANCE_CASES + HELD_STATES + ENERGY_CASES
                     + PIN_ENERGY_CASES + LEAKAGE_CASES + ECSM_CASES})

SCALE       = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
PARAM_LINE  = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)([fpn]?)\s*$", re.I | re.M)
RESULT_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I | re.M)
CELL_LINE   = re.compile(r"^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", re.I | re.M)


# ---------------------------------------------------------------------------
# running the decks
# ---------------------------------------------------------------------------

def deck_cell(path):
    """The one kit cell that a hand deck instantiates."""
    cells = sorted(set(CELL_LINE.findall(Path(path).read_text())))
    if len(cells) != 1:
        pytest.fail(f"{Path(path).name} instantiates {len(cells)} kit cells ({', '.join(cells) or 'none'}), not one")
    return cells[0]


def kit_paths():
    """The kit's models, and per hand deck the extracted netlist of its own cell."""
    try:
        kit = Kit()
        netlists = {name: kit.netlist(deck_cell(DECKS / f"{name}.sp")) for name in DECK_NAMES}
        return kit.models, netlists
    except KitError as error:
        pytest.fail(f"hand decks: {error}")


def run_deck(name, folder, ngspice, models, netlists):
    run = folder / name
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)

    # plain replace, because SPICE expressions use braces too
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("{models}", str(models)).replace("{netlist}", str(netlists[name]))
    (run / "deck.sp").write_text(text)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run, env=env,
                              capture_output=True, text=True, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"ngspice ran longer than {DECK_TIMEOUT} s"
    output = done.stdout + done.stderr
    (run / "deck.log").write_text(output)
    return done.returncode, output


@functools.cache
def measured(folder):
    """Exit code, measurements and output of every hand deck, run once."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    models, netlist = kit_paths()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda name: run_deck(name, folder, ngspice, models, netlist),
                             DECK_NAMES))

    results = {}
    for name, (code, output) in zip(DECK_NAMES, runs):
        values = {key.lower(): float(value) for key, value in RESULT_LINE.findall(output)}
        results[name] = (code, values, output)
    return results


def measurement(folder, deck, name):
    code, values, output = measured(folder)[deck]
    tail = "\n".join(output.splitlines()[-30:])
    if code != 0:
        pytest.fail(f"ngspice failed on {deck}.sp (exit code {code})\n{tail}")
    if name not in values:
        pytest.fail(f"{deck}.sp printed no measurement {name}\n{tail}")
    return values[name]


def deck_params(deck):
    text = (DECKS / f"{deck}.sp").read_text()
    return {key.lower(): float(value) * SCALE[unit.lower()]
            for key, value, unit in PARAM_LINE.findall(text)}


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("hand_decks")


# ---------------------------------------------------------------------------
# reading the library
# ---------------------------------------------------------------------------

@functools.cache
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"committed library {LIBRARY} is missing")
    return parse_liberty(LIBRARY.read_text())


def only(groups, what):
    if len(groups) != 1:
        pytest.fail(f"expected one {what} in {LIBRARY.name}, found {len(groups)}")
    return groups[0]


def grid_index(axis, value, what):
    """Position of value on a table axis; off-grid points are an error."""
    for i, point in enumerate(axis):
        if abs(point - value) <= 1e-6 * max(abs(value), 1e-12):
            return i
    pytest.fail(f"{what} {value} is not on the library grid {list(axis)}")


def literals(when):
    """A Liberty condition such as "SCE&!D" as {pin: level}."""
    return {word.lstrip("!"): 0 if word.startswith("!") else 1 for word in when.strip('"').split("&")}


def table_value(cell, pin, related, timing_type, table, slew_ns, load_pf, levels=None):
    """One entry; where an arc has one timing group per side state, the group whose when names `levels`."""
    cell_group = only(library().get_groups("cell", cell), f"cell {cell}")
    pin_group  = only(cell_group.get_groups("pin", pin), f"pin {pin} of {cell}")
    arcs = [arc for arc in pin_group.get_groups("timing")
            if arc["related_pin"] == related and arc["timing_type"] == timing_type]
    if len(arcs) > 1:
        if levels is None:
            pytest.fail(f"{related} to {pin} of {cell} has {len(arcs)} state groups, and the case names no state")
        arcs = [arc for arc in arcs if arc["when"] is not None and literals(str(arc["when"])) == levels]
    arc  = only(arcs, f"{related} to {pin} {timing_type} arc of {cell}" + (f" when {levels}" if levels else ""))
    data = only(arc.get_groups(table), f"{table} table of {related} to {pin}")

    i = grid_index(data.get_array("index_1")[0], slew_ns, "slew (ns)")
    j = grid_index(data.get_array("index_2")[0], load_pf, "load (pF)")
    return float(data.get_array("values")[i][j])


def energy_value(cell, pin, related, table, slew_ns, load_pf=None):
    """pJ from an output pin's internal_power of one related pin, or an input pin's own."""
    cell_group = only(library().get_groups("cell", cell), f"cell {cell}")
    pin_group  = only(cell_group.get_groups("pin", pin), f"pin {pin} of {cell}")
    groups = [group for group in pin_group.get_groups("internal_power")
              if related is None or group["related_pin"] == related]
    power = only(groups, f"internal_power of {pin}" + (f" from {related}" if related else ""))
    data  = only(power.get_groups(table), f"{table} of {pin}")
    i = grid_index(data.get_array("index_1")[0], slew_ns, "slew (ns)")
    if load_pf is None:
        return float(data.get_array("values")[0][i])
    j = grid_index(data.get_array("index_2")[0], load_pf, "load (pF)")
    return float(data.get_array("values")[i][j])


def leakage_value(cell, when):
    """nW of the cell's leakage_power group with that condition."""
    unit = str(library()["leakage_power_unit"]).strip('"')
    if unit != "1nW":
        pytest.fail(f"{LIBRARY.name} gives leakage in {unit}, not 1nW")
    cell_group = only(library().get_groups("cell", cell), f"cell {cell}")
    groups = [group for group in cell_group.get_groups("leakage_power") if str(group["when"]).strip('"') == when]
    return float(only(groups, f"leakage_power when {when} of {cell}")["value"])


# ---------------------------------------------------------------------------
# reading the ECSM sidecar
# ---------------------------------------------------------------------------

@functools.cache
def sidecar(cell):
    try:
        return read_sidecar(SIDECARS / f"{cell}.ecsm")
    except EcsmError as error:
        pytest.fail(f"committed sidecar: {error}")


def crossings(cell, pin, related, timing_type, edge, slew_ns, load_pf, levels=None):
    """ns from the related pin's 50% crossing to each ECSM fraction, from the group table_value would pick."""
    name = f"{cell}.ecsm"
    groups = [group for group in sidecar(cell).groups
              if (group.pin, group.related_pin, group.timing_type) == (pin, related, timing_type)]
    if len(groups) > 1:
        if levels is None:
            pytest.fail(f"{related} to {pin} in {name} has {len(groups)} state groups, and the case names no state")
        groups = [group for group in groups if group.when is not None and literals(group.when) == levels]
    if len(groups) != 1:
        pytest.fail(f"expected one {related} to {pin} {timing_type} group in {name}, found {len(groups)}")
    waves = groups[0].sets.get(edge)
    if waves is None:
        pytest.fail(f"{related} to {pin} in {name} holds no {edge} waveforms")
    if tuple(waves.fractions) != FRACTIONS:
        pytest.fail(f"{name} measures the fractions {waves.fractions}, not {list(FRACTIONS)}")

    # the deck's point must be a grid point, so that no interpolation error enters
    grid_index(waves.slews, slew_ns, "slew (ns)")
    grid_index(waves.loads, load_pf, "load (pF)")
    return waveform_at(waves, slew_ns, load_pf)


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("deck, name, cell, pin, related, timing_type, table", TIMING_CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in TIMING_CASES])
def test_timing_point(run_folder, deck, name, cell, pin, related, timing_type, table):
    params = deck_params(deck)
    expected = 1e-9 * table_value(cell, pin, related, timing_type, table,
                                  params["tslew"] * 1e9, params["cload"] * 1e12, DECK_STATES.get(deck))
    value = measurement(run_folder, deck, name)

    assert abs(value - expected) <= TIME_TOLERANCE, (
        f"{cell} {related} to {pin} {table}: deck {value * 1e12:.3f} ps, "
        f"library {expected * 1e12:.3f} ps, differ by {(value - expected) * 1e12:+.3f} ps")


@pytest.mark.parametrize("deck, cell, pin, related, timing_type, edge", ECSM_CASES,
                         ids=[case[0] for case in ECSM_CASES])
def test_ecsm_crossings(run_folder, deck, cell, pin, related, timing_type, edge):
    params = deck_params(deck)
    stored = 1e-9 * crossings(cell, pin, related, timing_type, edge, params["tslew"] * 1e9, params["cload"] * 1e12,
                              DECK_STATES.get(deck))
    measured_times = [measurement(run_folder, deck, f"ecsm_{edge}_{k:02d}") for k in range(len(FRACTIONS))]

    off = [(fraction, value, expected) for fraction, value, expected in zip(FRACTIONS, measured_times, stored)
           if abs(value - expected) > ECSM_TOLERANCE]
    assert not off, f"{cell} {related} to {pin} {edge}, {len(off)} of {len(FRACTIONS)} crossings off: " + "; ".join(
        f"{fraction:g} at deck {value * 1e12:.3f} ps, sidecar {expected * 1e12:.3f} ps"
        for fraction, value, expected in off)


@pytest.mark.parametrize("deck, edge, cell, pin", CAPACITANCE_CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in CAPACITANCE_CASES])
def test_pin_capacitance(run_folder, deck, edge, cell, pin):
    cell_group = only(library().get_groups("cell", cell), f"cell {cell}")
    pin_group  = only(cell_group.get_groups("pin", pin), f"pin {pin} of {cell}")
    expected = 1e-12 * float(pin_group[f"{edge}_capacitance"])

    # the library keeps the larger of the two GATE levels
    per_level = [measurement(run_folder, deck, f"{edge}_capacitance_gate{level}") for level in (0, 1)]
    value = max(per_level)

    assert abs(value - expected) <= CAP_TOLERANCE * expected, (
        f"{cell} {pin} {edge}_capacitance: deck {value * 1e15:.4f} fF "
        f"(GATE=0 {per_level[0] * 1e15:.4f}, GATE=1 {per_level[1] * 1e15:.4f}), "
        f"library {expected * 1e15:.4f} fF, differ by {(value / expected - 1) * 100:+.2f} %")


@pytest.mark.parametrize("deck, name, cell, pin, related, table", ENERGY_CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in ENERGY_CASES])
def test_arc_energy(run_folder, deck, name, cell, pin, related, table):
    params = deck_params(deck)
    expected = 1e-12 * energy_value(cell, pin, related, table, params["tslew"] * 1e9, params["cload"] * 1e12)
    value = measurement(run_folder, deck, name)

    assert abs(value - expected) <= POWER_TOLERANCE * abs(expected), (
        f"{cell} {related} to {pin} {table}: deck {value * 1e15:.4f} fJ, library {expected * 1e15:.4f} fJ, "
        f"differ by {(value / expected - 1) * 100:+.2f} %")


@pytest.mark.parametrize("deck, name, cell, pin, table", PIN_ENERGY_CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in PIN_ENERGY_CASES])
def test_pin_energy(run_folder, deck, name, cell, pin, table):
    params = deck_params(deck)
    expected = 1e-12 * energy_value(cell, pin, None, table, params["tslew"] * 1e9)
    value = measurement(run_folder, deck, name)

    assert abs(value - expected) <= POWER_TOLERANCE * abs(expected), (
        f"{cell} pin {pin} {table}: deck {value * 1e15:.4f} fJ, library {expected * 1e15:.4f} fJ, "
        f"differ by {(value / expected - 1) * 100:+.2f} %")


@pytest.mark.parametrize("deck, name, cell, when", LEAKAGE_CASES, ids=[case[0] for case in LEAKAGE_CASES])
def test_leakage_state(run_folder, deck, name, cell, when):
    expected = 1e-9 * leakage_value(cell, when)
    value = measurement(run_folder, deck, name)

    assert abs(value - expected) <= POWER_TOLERANCE * expected, (
        f"{cell} leakage when {when}: deck {value * 1e12:.4f} pW, library {expected * 1e12:.4f} pW, "
        f"differ by {(value / expected - 1) * 100:+.2f} %")


@pytest.mark.parametrize("deck, name, level", HELD_STATES,
                         ids=[f"{case[0]}-{case[1]}" for case in HELD_STATES])
def test_state_held(run_folder, deck, name, level):
    value = measurement(run_folder, deck, name)
    held = value > 0.9 * VDD if level else value < 0.1 * VDD
    assert held, f"{deck}.sp: Q is {value:.3f} V before the measured edge, not a {('zero', 'one')[level]}"


# ---------------------------------------------------------------------------
# netlist lookup
# ---------------------------------------------------------------------------

def test_each_deck_includes_its_own_extracted_netlist():
    _, netlists = kit_paths()
    for name, path in netlists.items():
        cell = deck_cell(DECKS / f"{name}.sp")
        assert path.name == f"{cell}.spice" and path.parent.name == "extracted", (name, path)
    assert netlists["dlxtn_1_d_q"].name == "sky130_fd_sc_hd__dlxtn_1.spice"


def test_missing_extracted_netlist_fails_with_kit_message(tmp_path, monkeypatch):
    monkeypatch.setenv("UVULA_EXTRACTED", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"extracted netlist missing: {re.escape(str(tmp_path))}/"):
        kit_paths()


@pytest.mark.parametrize("lines, count", [
    ("xa a y vgnd vnb vpb vpwr nokit\n", 0),
    ("xa a y vgnd vnb vpb vpwr sky130_fd_sc_hd__dfrtp_2\nxb a y vgnd vnb vpb vpwr sky130_fd_sc_hd__dlxtn_1\n", 2),
])
def test_deck_without_exactly_one_cell_fails(tmp_path, lines, count):
    deck = tmp_path / "odd.sp"
    deck.write_text("odd deck\n.include {netlist}\n" + lines)
    with pytest.raises(pytest.fail.Exception, match=f"odd.sp instantiates {count} kit cells"):
        deck_cell(deck)


def test_state_group_is_found_by_its_levels():
    assert literals('"SCE&!D"') == {"SCE": 1, "D": 0}
    assert literals("!D&SCE") == literals("SCE&!D")
    assert literals("SCE&D") != literals("SCE&!D")
