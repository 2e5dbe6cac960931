# ---------------------------------------------------------------------------
# test_writer.py: Liberty writer and the committed library
# ---------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvula.char.capacitance import PinCapacitance
from uvula.char.delay import ArcResult, StateGroup
from uvula.char.spec import Arc, CapacitanceSpec, CellSpec, State, load
from uvula.corners import CORNERS
from uvula.liberty import default_groups, writer
from uvula.liberty import constraints as constraint_groups

ROOT      = Path(__file__).resolve().parent.parent
CELLS     = ROOT / "cells"
COMMITTED = ROOT / "lib" / "tt_025C_1v80" / "uvula_ladder__tt_025C_1v80.lib"
CELL      = "uvula_test_and2"
INDEX_1   = np.array([0.01, 0.1])
INDEX_2   = np.array([0.001, 0.01, 0.1])
TABLES    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _text(value):
    return str(value).strip('"')


def _table(offset):
    # every entry differs, and rows differ from columns
    return np.array([[offset + 0.1 * i + 0.01 * j for j in range(3)] for i in range(2)])


def _spec(cell=CELL):
    pins = {
        "A": {"direction": "input", "clock": True},
        "B": {"direction": "input"},
        "Y": {"direction": "output", "function": "(A&B)"},
    }
    arc = Arc("unate_delay", "Y", "A", "combinational", "positive_unate", [State({"B": 1})])
    capacitance = [CapacitanceSpec("A", [{"B": 0}]), CapacitanceSpec("B", [{"A": 0}])]
    return CellSpec(Path("synthetic.toml"), cell, "and2", 2.0, 1.0, pins, [arc], capacitance)


def _one_group(arc, tables):
    return [StateGroup(arc.states[0], tables)]


def _cell_text(spec):
    tables = {name: _table(k) for k, name in enumerate(TABLES)}
    result = ArcResult(spec.cell, spec.arcs[0], INDEX_1, INDEX_2, _one_group(spec.arcs[0], tables))
    capacitances = {"A": PinCapacitance("A", 0.0021, 0.0019, {"B": 0}, {"B": 0}),
                    "B": PinCapacitance("B", 0.0012, 0.0016, {"A": 0}, {"A": 0})}
    return "\n".join(writer.cell_lines(spec, 6.25, [result], capacitances)) + "\n"


@pytest.fixture(scope="module")
def written(kit_liberty, corner):
    cells = {CELL: _cell_text(_spec()), "uvula_test_and2b": _cell_text(_spec("uvula_test_and2b"))}
    return cells, writer.library_text(kit_liberty, corner, cells)


@pytest.fixture(scope="module")
def parsed(written):
    return parse_liberty(written[1])


# ---------------------------------------------------------------------------
# synthetic library
# ---------------------------------------------------------------------------

def test_written_library_parses(parsed):
    assert _text(parsed.args[0]) == "uvula_ladder__tt_025C_1v80"
    assert sorted(_text(cell.args[0]) for cell in parsed.get_groups("cell")) == [CELL, "uvula_test_and2b"]


def test_generator_comment_first(written):
    head = written[1].splitlines()[:5]
    assert head[0].startswith("/* uvula_ladder__tt_025C_1v80: ")
    assert any("uvula-ladder" in line for line in head)
    assert any(line.strip().startswith("command: ") and len(line.split("command:")[1].strip()) > 0
               for line in head)
    assert any(line.strip().startswith("commit: ") for line in head)


def test_no_default_leakage(written, parsed):
    assert "default_cell_leakage_power" not in written[1]
    assert parsed["default_cell_leakage_power"] is None


def test_header_from_kit(parsed, kit_liberty):
    assert _text(parsed["time_unit"]) == "1ns"
    assert float(parsed["slew_derate_from_library"]) == kit_liberty.thresholds.slew_derate
    assert float(parsed["slew_lower_threshold_pct_rise"]) == kit_liberty.thresholds.slew_lower_rise
    assert _text(parsed["default_operating_conditions"]) == "tt_025C_1v80"
    assert parsed.get_groups("lu_table_template", "delay_template_2x3")


def test_hot_corner_states_its_own_nominal_conditions(kit_liberty):
    # the header comes from the kit's 25 C table, but a 125 C library must not claim 25 C
    hot = CORNERS["tt_125C_1v80"]
    parsed = parse_liberty(writer.library_text(kit_liberty, hot, {}))
    assert float(parsed["nom_temperature"]) == 125.0 and float(parsed["nom_voltage"]) == 1.8
    conditions = parsed.get_groups("operating_conditions", "tt_125C_1v80")[0]
    assert float(conditions["temperature"]) == float(parsed["nom_temperature"])
    assert _text(parsed["default_operating_conditions"]) == "tt_125C_1v80"


def test_tables_slew_by_load(parsed):
    cell = parsed.get_groups("cell", CELL)[0]
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    assert _text(timing["related_pin"]) == "A" and _text(timing["timing_type"]) == "combinational"
    for k, name in enumerate(TABLES):
        table = timing.get_groups(name)[0]
        assert _text(table.args[0]) == "delay_template_2x3"
        assert np.allclose(np.ravel(table.get_array("index_1")), INDEX_1, rtol=1e-7)
        assert np.allclose(np.ravel(table.get_array("index_2")), INDEX_2, rtol=1e-7)
        values = np.array(table.get_array("values"))
        assert values.shape == (2, 3)
        assert np.allclose(values, _table(k), rtol=1e-7, atol=0)


def test_input_pins_carry_capacitance(parsed):
    expected = {"A": (0.002, 0.0021, 0.0019), "B": (0.0014, 0.0012, 0.0016)}
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if _text(pin["direction"]) != "input":
                continue
            name = _text(pin.args[0])
            found = tuple(float(pin[key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance"))
            assert found == pytest.approx(expected[name], rel=1e-7)


def test_max_transition_and_capacitance(parsed):
    cell = parsed.get_groups("cell", CELL)[0]
    assert float(cell.get_groups("pin", "A")[0]["max_transition"]) == pytest.approx(0.1)
    assert cell.get_groups("pin", "B")[0]["max_transition"] is None
    assert float(cell.get_groups("pin", "Y")[0]["max_capacitance"]) == pytest.approx(0.1)
    assert float(cell["area"]) == pytest.approx(6.25)


def _limit(lines, pin, name):
    start = lines.index(f'        pin ("{pin}") {{')
    for line in lines[start:]:
        if line.strip().startswith(f"{name} :"):
            return float(line.split(":")[1].rstrip(";"))
    raise AssertionError(f"pin {pin} has no {name}")


@pytest.mark.parametrize("reverse", [False, True])
def test_pin_limits_from_unequal_grids(reverse):
    spec = _spec()
    from_b = dataclasses.replace(spec.arcs[0], related_pin="B", states=[State({"A": 1})])
    spec = dataclasses.replace(spec, arcs=[spec.arcs[0], from_b])
    tables = {name: np.ones((2, 2)) for name in TABLES}
    arcs = [ArcResult(CELL, spec.arcs[0], np.array([0.01, 0.5]), np.array([0.001, 0.3]),
                      _one_group(spec.arcs[0], tables)),
            ArcResult(CELL, spec.arcs[1], np.array([0.01, 1.5]), np.array([0.001, 0.1]),
                      _one_group(spec.arcs[1], tables)),
            ArcResult(CELL, spec.arcs[0], np.array([0.01, 0.7]), np.array([0.001, 0.2]),
                      _one_group(spec.arcs[0], tables))]
    if reverse:
        arcs.reverse()
    capacitances = {pin: PinCapacitance(pin, 0.001, 0.001, {}, {}) for pin in ("A", "B")}
    lines = writer.cell_lines(spec, 6.25, arcs, capacitances)
    # max_transition is the largest slew of the pin's own arcs, max_capacitance the least top load
    assert _limit(lines, "A", "max_transition") == pytest.approx(0.7)
    assert _limit(lines, "B", "max_transition") == pytest.approx(1.5)
    assert _limit(lines, "Y", "max_capacitance") == pytest.approx(0.1)


def test_split_cells_round_trip(written):
    cells, text = written
    split = writer.split_cells(text)
    assert list(split) == sorted(cells)
    assert split == {name: cell.rstrip() for name, cell in cells.items()}


def test_split_cells_then_rewrite_is_stable(written, kit_liberty, corner):
    text = written[1]
    again = writer.library_text(kit_liberty, corner, writer.split_cells(text))
    assert again == text


def test_generator_comment_names_command(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["/work/main/build/venv/bin/uvula", "-j", "2", "sample"])
    assert "command: uvula -j 2 sample\n" in writer.generator_comment("x")


def test_generator_comment_under_module_run(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["/work/main/src/uvula/__main__.py", "-j", "2", "sample"])
    assert "command: python -m uvula -j 2 sample\n" in writer.generator_comment("x")


def test_generator_comment_names_a_module_of_the_package(monkeypatch):
    module = Path(writer.__file__).resolve().parent / "rewrite.py"
    monkeypatch.setattr(sys, "argv", [str(module), "lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib"])
    assert ("command: python -m uvula.liberty.rewrite lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib\n"
            in writer.generator_comment("x"))


def test_generator_comment_without_argv(monkeypatch):
    monkeypatch.setattr(sys, "argv", [])
    assert "command: " in writer.generator_comment("x")


# ---------------------------------------------------------------------------
# test cells and latches
# ---------------------------------------------------------------------------

def _parse_cell(lines):
    library = parse_liberty('library ("uvula_test") {\n' + "\n".join(lines) + "\n}\n")
    return library.get_groups("cell")[0]


def _capacitances(spec):
    return {pin: PinCapacitance(pin, 0.001, 0.002, {}, {}) for pin in spec.inputs()}


def test_test_cell_written_and_parsed():
    spec = load(CELLS / "sdfxtp_1.toml")
    cell = _parse_cell(writer.cell_lines(spec, 20.0, [], _capacitances(spec)))
    groups = cell.get_groups("test_cell")
    assert len(groups) == 1
    test_cell = groups[0]
    ff = test_cell.get_groups("ff")
    assert len(ff) == 1 and [_text(a) for a in ff[0].args] == ["IQ", "IQ_N"]
    assert (_text(ff[0]["clocked_on"]), _text(ff[0]["next_state"])) == ("CLK", "D")
    pins = {_text(pin.args[0]): pin for pin in test_cell.get_groups("pin")}
    assert sorted(pins) == ["CLK", "D", "Q", "SCD", "SCE"]
    signals = {name: pin["signal_type"] and _text(pin["signal_type"]) for name, pin in pins.items()}
    assert signals == {"CLK": None, "D": None, "Q": "test_scan_out", "SCD": "test_scan_in",
                       "SCE": "test_scan_enable"}
    assert _text(pins["Q"]["direction"]) == "output" and _text(pins["Q"]["function"]) == "IQ"
    # the functional ff stays in the cell itself
    assert _text(cell.get_groups("ff")[0]["next_state"]) == "(D&!SCE) | (SCD&SCE)"


def test_no_test_cell_without_spec():
    spec = load(CELLS / "edfxtp_1.toml")
    assert not _parse_cell(writer.cell_lines(spec, 20.0, [], _capacitances(spec))).get_groups("test_cell")


def test_latch_and_falling_edge_arc():
    spec = load(CELLS / "dlxtn_1.toml")
    arc = spec.arcs[1]
    tables = {name: _table(k) for k, name in enumerate(TABLES)}
    result = ArcResult(spec.cell, arc, INDEX_1, INDEX_2, _one_group(arc, tables))
    cell = _parse_cell(writer.cell_lines(spec, 12.5, [result], _capacitances(spec)))
    latch = cell.get_groups("latch")[0]
    assert (_text(latch["enable"]), _text(latch["data_in"])) == ("!GATE_N", "D")
    timing = cell.get_groups("pin", "Q")[0].get_groups("timing")
    assert len(timing) == 1
    assert (_text(timing[0]["related_pin"]), _text(timing[0]["timing_type"]),
            _text(timing[0]["timing_sense"])) == ("GATE_N", "falling_edge", "non_unate")
    assert float(cell.get_groups("pin", "GATE_N")[0]["max_transition"]) == pytest.approx(0.1)


# ---------------------------------------------------------------------------
# one timing group per side state
# ---------------------------------------------------------------------------

CLEAR_WHENS = [("!CLK&D", "CLK == 1'b0 && D == 1'b1"), ("!CLK&!D", "CLK == 1'b0 && D == 1'b0"),
               ("CLK&D", "CLK == 1'b1 && D == 1'b1"), ("CLK&!D", "CLK == 1'b1 && D == 1'b0")]


def _state_tables(arc, k):
    # every state's tables differ, so a group written from another state's runs shows
    return {name: _table(n) + 0.05 * (k + 1) for n, name in enumerate(arc.tables)}


def _clear_result(spec, order=None):
    arc = spec.arcs[1]
    order = range(len(arc.states)) if order is None else order
    groups = [StateGroup(arc.states[k], _state_tables(arc, k)) for k in order]
    return ArcResult(spec.cell, arc, INDEX_1, INDEX_2, groups)


def test_side_states_written_as_groups():
    spec = load(CELLS / "dfrtp_2.toml")
    cell = _parse_cell(writer.cell_lines(spec, 25.0, [_clear_result(spec)], _capacitances(spec)))
    groups = _timing(cell, "Q", "RESET_B", "clear")
    assert [(_text(g["when"]), _text(g["sdf_cond"])) for g in groups] == CLEAR_WHENS
    for k, group in enumerate(groups):
        assert _text(group["timing_sense"]) == "positive_unate"
        assert sorted(table.group_name for table in group.groups) == ["cell_fall", "fall_transition"]
        for n, name in enumerate(("cell_fall", "fall_transition")):
            values = np.array(group.get_groups(name)[0].get_array("values"))
            assert np.allclose(values, _table(n) + 0.05 * (k + 1), rtol=1e-7, atol=0), (k, name)


def test_scan_flop_groups_name_their_data_state():
    spec = load(CELLS / "sdfxtp_1.toml")
    arc = spec.arcs[0]
    result = ArcResult(spec.cell, arc, INDEX_1, INDEX_2,
                       [StateGroup(state, _state_tables(arc, k)) for k, state in enumerate(arc.states)])
    cell = _parse_cell(writer.cell_lines(spec, 30.0, [result], _capacitances(spec)))
    groups = _timing(cell, "Q", "CLK", "rising_edge")
    assert [_text(g["when"]) for g in groups] == ["!SCE&!SCD", "!SCE&SCD", "SCE&!D", "SCE&D"]
    assert _text(groups[2]["sdf_cond"]) == "SCE == 1'b1 && D == 1'b0"
    cell_rise = [np.array(g.get_groups("cell_rise")[0].get_array("values"))[0, 0] for g in groups]
    assert cell_rise == pytest.approx([0.05, 0.10, 0.15, 0.20], rel=1e-7)


def test_single_state_arc_has_no_when():
    text = _cell_text(_spec())
    assert "when :" not in text and "sdf_cond" not in text


@pytest.mark.parametrize("order", [[1, 0, 2, 3], [0, 1, 2], [0, 1, 2, 3, 3]], ids=["swapped", "partial", "repeated"])
def test_groups_not_matching_states_fail(order):
    spec = load(CELLS / "dfrtp_2.toml")
    with pytest.raises(writer.WriterError, match="sky130_fd_sc_hd__dfrtp_2 RESET_B_Q_clear: groups for"):
        writer.cell_lines(spec, 25.0, [_clear_result(spec, order)], _capacitances(spec))


# ---------------------------------------------------------------------------
# a group without when beside the side states
# ---------------------------------------------------------------------------

def _crossing(k, shift=0):
    """Tables of state k in which the slowest state moves from point to point, and the slowest state's
    transition is the least at every point, so a group that took the slowest transition would show."""
    i, j = np.meshgrid(range(len(INDEX_1)), range(len(INDEX_2)), indexing="ij")
    rank = (k + shift + i + 2 * j) % 4
    return {"cell_rise":       0.2 + 0.1 * i + 0.01 * j + 0.001 * rank,
            "rise_transition": 0.05 + 0.01 * i + 0.001 * j + 0.0001 * (3 - rank),
            "cell_fall":       0.3 + 0.1 * i + 0.01 * j + 0.001 * ((rank + 1) % 4),
            "fall_transition": 0.04 + 0.01 * i + 0.001 * j + 0.0001 * (3 - (rank + 1) % 4)}


def _scan_cell(tables):
    """The sdfxtp_1 cell text with tables[k] in the group of its k-th side state."""
    spec = load(CELLS / "sdfxtp_1.toml")
    arc = spec.arcs[0]
    result = ArcResult(spec.cell, arc, INDEX_1, INDEX_2,
                       [StateGroup(state, tables[k]) for k, state in enumerate(arc.states)])
    return spec.cell, "\n".join(writer.cell_lines(spec, 30.0, [result], _capacitances(spec))) + "\n"


def _library(kit_liberty, corner, cell, text):
    return writer.library_text(kit_liberty, corner, {cell: text})


def _default_group(text, cell="sky130_fd_sc_hd__sdfxtp_1", pin="Q", related="CLK", kind="rising_edge"):
    groups = _timing(parse_liberty(text).get_groups("cell", cell)[0], pin, related, kind)
    plain = [g for g in groups if g["when"] is None]
    assert len(plain) == 1 and groups[-1] is plain[0], [g["when"] for g in groups]
    return plain[0], [g for g in groups if g["when"] is not None]


def _values(group, name):
    return np.array(group.get_groups(name)[0].get_array("values"))


@pytest.mark.parametrize("shift", [0, 1, 2, 3], ids=["order0", "order1", "order2", "order3"])
def test_default_group_holds_slowest_delay_and_that_states_transition(kit_liberty, corner, shift):
    # shifting the ranks hands each state's tables to another state, so every order of the states is met
    cell, text = _scan_cell([_crossing(k, shift) for k in range(4)])
    plain, states = _default_group(_library(kit_liberty, corner, cell, text))
    i, j = np.meshgrid(range(len(INDEX_1)), range(len(INDEX_2)), indexing="ij")
    assert np.allclose(_values(plain, "cell_rise"), 0.2 + 0.1 * i + 0.01 * j + 0.003, rtol=0, atol=1e-9)
    assert np.allclose(_values(plain, "rise_transition"), 0.05 + 0.01 * i + 0.001 * j, rtol=0, atol=1e-9)
    assert np.allclose(_values(plain, "cell_fall"), 0.3 + 0.1 * i + 0.01 * j + 0.003, rtol=0, atol=1e-9)
    assert np.allclose(_values(plain, "fall_transition"), 0.04 + 0.01 * i + 0.001 * j, rtol=0, atol=1e-9)
    # the slowest transition lies above the one written at every point
    slowest = np.max([_values(g, "rise_transition") for g in states], axis=0)
    assert np.all(slowest - _values(plain, "rise_transition") > 2e-4)
    assert (_text(plain["timing_sense"]), plain["sdf_cond"]) == ("non_unate", None)


@pytest.mark.parametrize("slower", [0, 1], ids=["first_state_slower", "second_state_slower"])
def test_default_group_one_digit_apart(kit_liberty, corner, slower):
    # two states one unit of the written 7th digit apart: the slower one's transition is taken
    base = _crossing(0)
    slow = {name: values.copy() for name, values in base.items()}
    slow["cell_rise"][1, 2] += 1e-7 * 10 ** np.floor(np.log10(base["cell_rise"][1, 2]) + 1)
    slow["rise_transition"][1, 2] = 0.5
    tables = [slow if k == slower else base for k in range(4)]
    cell, text = _scan_cell(tables)
    plain, _ = _default_group(_library(kit_liberty, corner, cell, text))
    assert _values(plain, "cell_rise")[1, 2] == pytest.approx(slow["cell_rise"][1, 2], rel=1e-9)
    assert _values(plain, "rise_transition")[1, 2] == 0.5
    assert _values(plain, "rise_transition")[0, 0] == pytest.approx(base["rise_transition"][0, 0], rel=1e-9)


def test_default_group_tie_takes_the_first_state(kit_liberty, corner):
    base = _crossing(0)
    tables = []
    for k in range(4):
        own = {name: values.copy() for name, values in base.items()}
        own["rise_transition"][0, 1] = 0.1 + 0.01 * k
        tables.append(own)
    cell, text = _scan_cell(tables)
    plain, _ = _default_group(_library(kit_liberty, corner, cell, text))
    assert _values(plain, "rise_transition")[0, 1] == pytest.approx(0.1, rel=1e-9)


def test_slowest_picks_per_point_in_both_orders():
    delays = np.array([[[1.0, 2.0]], [[1.5, 1.9]]])
    transitions = np.array([[[0.1, 0.2]], [[0.3, 0.4]]])
    for order in ([0, 1], [1, 0]):
        worst, own, pick = default_groups.slowest(delays[order], transitions[order])
        assert worst.tolist() == [[1.5, 2.0]] and own.tolist() == [[0.3, 0.2]]
        assert [order[k] for k in pick.ravel()] == [1, 0]
    with pytest.raises(default_groups.DefaultGroupError, match="are not states of one grid"):
        default_groups.slowest(delays, transitions[:, :, :1])


def test_default_group_from_the_clear_arc(kit_liberty, corner):
    spec = load(CELLS / "dfrtp_2.toml")
    cell = "\n".join(writer.cell_lines(spec, 25.0, [_clear_result(spec)], _capacitances(spec))) + "\n"
    plain, states = _default_group(_library(kit_liberty, corner, spec.cell, cell), spec.cell, "Q", "RESET_B", "clear")
    assert len(states) == 4 and sorted(table.group_name for table in plain.groups) == ["cell_fall", "fall_transition"]
    assert np.allclose(_values(plain, "cell_fall"), _table(0) + 0.2, rtol=1e-7, atol=0)
    assert np.allclose(_values(plain, "fall_transition"), _table(1) + 0.2, rtol=1e-7, atol=0)


def test_single_state_arcs_take_no_default_group(written):
    cells, text = written
    assert text.count("timing () {") == len(cells)


def test_default_group_written_again_from_its_own_cells(kit_liberty, corner):
    cell, text = _scan_cell([_crossing(k) for k in range(4)])
    first = _library(kit_liberty, corner, cell, text)
    split = writer.split_cells(first)
    assert writer.library_text(kit_liberty, corner, split) == first
    # a stale group without when is built again from the side states
    stale = split[cell].replace(writer.quoted_list(_values(_default_group(first)[0], "cell_rise")[0]),
                                '"9, 9, 9"')
    assert stale != split[cell]
    assert writer.library_text(kit_liberty, corner, {cell: stale}) == first


def _broken(text, old, new, after="when :"):
    start = text.index(after)
    at = text.index(old, start)
    return text[:at] + new + text[at + len(old):]


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.001, 0.01, 0.1")', 'index_2 ("0.001, 0.01, 0.2")', "lies on another grid"),
    ('values ( \\\n                        "0.', 'values ( \\\n                        "0.x', "not a number"),
    ("                rise_transition (", "                rise_slew (", "rise_transition"),
    ('"delay_template_2x3"', '"delay_template_3x3"', "lies on another grid"),
    ('timing_sense : "non_unate"', 'timing_sense : "positive_unate"', "another timing_sense"),
], ids=["grid", "word", "table_missing", "template", "sense"])
def test_default_group_refuses_garbled_states(kit_liberty, corner, old, new, message):
    cell, text = _scan_cell([_crossing(k) for k in range(4)])
    with pytest.raises(writer.WriterError, match=message):
        _library(kit_liberty, corner, cell, _broken(text, old, new))


def test_default_group_refuses_a_template_unlike_its_grid(kit_liberty, corner):
    cell, text = _scan_cell([_crossing(k) for k in range(4)])
    broken = text.replace('"delay_template_2x3"', '"delay_template_3x3"')
    with pytest.raises(writer.WriterError, match="names template delay_template_3x3 for a 2 by 3 grid"):
        _library(kit_liberty, corner, cell, broken)


def test_default_group_refuses_a_table_out_of_layout(kit_liberty, corner):
    cell, text = _scan_cell([_crossing(k) for k in range(4)])
    # values on one line, which the writer never prints
    at = text.index("values ( \\\n", text.index("when :"))
    end = text.index("                    );", at)
    broken = text[:at] + 'values ("1, 2, 3", "4, 5, 6");\n' + text[end + len("                    );\n"):]
    with pytest.raises(writer.WriterError, match="not in the writer's layout"):
        _library(kit_liberty, corner, cell, broken)


def test_default_group_refuses_an_unclosed_group_and_a_repeated_when(kit_liberty, corner):
    cell, text = _scan_cell([_crossing(k) for k in range(4)])
    lines = text.split("\n")
    opened = max(k for k, line in enumerate(lines) if line == "            timing () {")
    last = lines.index("            }", opened)
    with pytest.raises(writer.WriterError, match="never closed"):
        _library(kit_liberty, corner, cell, "\n".join(lines[:last] + lines[last + 1:]))
    with pytest.raises(writer.WriterError, match="a when given twice"):
        _library(kit_liberty, corner, cell, text.replace('when : "!SCE&SCD"', 'when : "!SCE&!SCD"'))


# ---------------------------------------------------------------------------
# atomic writes
# ---------------------------------------------------------------------------

def test_write_atomic_leaves_only_target(tmp_path):
    target = tmp_path / "lib" / "small.lib"
    writer.write_atomic(target, "library (small) {\n}\n")
    writer.write_atomic(target, "library (small) {\n  area : 1;\n}\n")
    assert target.read_text() == "library (small) {\n  area : 1;\n}\n"
    assert sorted(path.name for path in target.parent.iterdir()) == ["small.lib"]


def test_write_atomic_keeps_old_file_on_failure(tmp_path):
    target = tmp_path / "small.lib"
    target.write_text("old\n")
    # a lone surrogate cannot be encoded, so the write raises after the temporary file is opened
    with pytest.raises(UnicodeEncodeError):
        writer.write_atomic(target, "new \ud800\n")
    assert target.read_text() == "old\n"


def test_write_atomic_leaves_no_partial_on_failure(tmp_path):
    target = tmp_path / "small.lib"
    target.write_text("old\n")
    with pytest.raises(UnicodeEncodeError):
        writer.write_atomic(target, "new \ud800\n")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["small.lib"]


# ---------------------------------------------------------------------------
# committed library
# ---------------------------------------------------------------------------

SIX = ["sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlxtn_1",
       "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__sdlclkp_4"]


@pytest.fixture(scope="module")
def committed():
    text = COMMITTED.read_text()
    assert "Generated by uvula-ladder" in "\n".join(text.splitlines()[:4])
    library = parse_liberty(text)
    return {_text(cell.args[0]): cell for cell in library.get_groups("cell")}


def _timing(cell, pin, related, kind):
    return [timing for timing in cell.get_groups("pin", pin)[0].get_groups("timing")
            if (_text(timing["related_pin"]), _text(timing["timing_type"])) == (related, kind)]


def test_committed_library_cells(committed):
    assert sorted(committed) == SIX


def _committed_arcs(committed, several):
    """Arcs of one or of several side states, each with its timing groups; a left-out arc must stand in
    signoff/pending by cell and arc."""
    pending = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    arcs = []
    for path in sorted(CELLS.glob("*.toml")):
        spec = load(path)
        for arc in spec.arcs:
            if (len(arc.states) > 1) != several:
                continue
            found = _timing(committed[spec.cell], arc.pin, arc.related_pin, arc.timing_type)
            if not found:
                assert any(spec.short in line and arc.name in line for line in pending), (spec.cell, arc.name)
                continue
            for group in found:
                assert sorted(table.group_name for table in group.groups) == sorted(arc.tables), (spec.cell, arc.name)
                assert _text(group["timing_sense"]) == arc.timing_sense
            arcs.append((spec.cell, arc, found))
    return arcs


def test_committed_arcs_or_pending(committed):
    arcs = _committed_arcs(committed, several=False)
    assert arcs
    for cell, arc, found in arcs:
        assert len(found) == 1 and found[0]["when"] is None, (cell, arc.name)


def test_committed_side_state_groups(committed):
    arcs = _committed_arcs(committed, several=True)
    assert arcs
    for cell, arc, found in arcs:
        # the side states in order, then the group without when
        assert [(_text(g["when"]), _text(g["sdf_cond"])) for g in found[:-1]] == \
            [(state.when, state.sdf_cond) for state in arc.states], (cell, arc.name)
        assert found[-1]["when"] is None and found[-1]["sdf_cond"] is None, (cell, arc.name)


def test_committed_default_groups_hold_the_slowest_state(committed):
    arcs = _committed_arcs(committed, several=True)
    assert arcs
    for cell, arc, found in arcs:
        plain, states = found[-1], found[:-1]
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if delay not in arc.tables:
                continue
            delays = np.array([_values(g, delay) for g in states])
            transitions = np.array([_values(g, transition) for g in states])
            pick = np.argmax(delays, axis=0)
            assert np.array_equal(_values(plain, delay), delays.max(axis=0)), (cell, arc.name, delay)
            assert np.array_equal(_values(plain, transition), np.take_along_axis(transitions, pick[None], 0)[0]), \
                (cell, arc.name, transition)


def test_committed_scan_flop_test_cell(committed):
    test_cell = committed["sky130_fd_sc_hd__sdfxtp_1"].get_groups("test_cell")
    assert len(test_cell) == 1 and len(test_cell[0].get_groups("ff")) == 1
    signals = {_text(pin.args[0]): _text(pin["signal_type"]) for pin in test_cell[0].get_groups("pin")
               if pin["signal_type"] is not None}
    assert signals == {"Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}


def test_committed_clock_gate_test_pin(committed):
    gate = committed["sky130_fd_sc_hd__sdlclkp_4"]
    assert _text(gate["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    assert _text(gate.get_groups("pin", "SCE")[0]["clock_gate_test_pin"]) == "true"
    assert _text(gate.get_groups("pin", "GATE")[0]["clock_gate_enable_pin"]) == "true"
    assert len(gate.get_groups("statetable")) == 1


def test_committed_latch(committed):
    latch = committed["sky130_fd_sc_hd__dlxtn_1"]
    groups = latch.get_groups("latch")
    assert len(groups) == 1 and _text(groups[0]["enable"]) == "!GATE_N"
    assert len(_timing(latch, "Q", "GATE_N", "falling_edge")) == 1


def test_committed_clock_gate(committed):
    gate = committed["sky130_fd_sc_hd__dlclkp_1"]
    assert _text(gate["clock_gating_integrated_cell"]) == "latch_posedge"
    assert len(gate.get_groups("statetable")) == 1


def test_committed_tables(committed):
    tables = 0
    for name, cell in committed.items():
        for pin in cell.get_groups("pin"):
            if _text(pin["direction"]) == "input":
                assert float(pin["rise_capacitance"]) > 0 and float(pin["fall_capacitance"]) > 0
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    where = f"{name}/{_text(pin.args[0])} {_text(timing['related_pin'])} {table.group_name}"
                    index_1 = np.ravel(table.get_array("index_1"))
                    values = np.array(table.get_array("values"))
                    if table.group_name.endswith("_constraint") and table["index_2"] is None:
                        # a pulse width has one axis
                        assert 2 <= len(index_1) <= 12 and np.all(np.diff(index_1) > 0), where
                        assert values.size == len(index_1) and np.all(np.isfinite(values)), where
                        assert _text(table.args[0]) == constraint_groups.template_name(len(index_1)), where
                        tables += 1
                        continue
                    index_2 = np.ravel(table.get_array("index_2"))
                    assert 2 <= len(index_1) <= 12 and 2 <= len(index_2) <= 12, where
                    assert np.all(np.diff(index_1) > 0) and np.all(np.diff(index_2) > 0), where
                    assert values.shape == (len(index_1), len(index_2)) and np.all(np.isfinite(values)), where
                    template = constraint_groups.template_name(len(index_1), len(index_2)) \
                        if table.group_name.endswith("_constraint") else \
                        writer.delay_template_name(len(index_1), len(index_2))
                    assert _text(table.args[0]) == template, where
                    if table.group_name.endswith("transition"):
                        assert np.all(values > 0), where
                    tables += 1
    assert tables > 0
