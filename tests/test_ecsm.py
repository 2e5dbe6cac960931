# ---------------------------------------------------------------------------
# test_ecsm.py: ECSM sidecar writer, reader, interpolation and tables
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from uvula.char.build import miss_key
from uvula.char.capacitance import PinCapacitance
from uvula.char.constraint_bench import listed_misses
from uvula.char.delay import FRACTIONS, ArcResult, StateGroup
from uvula.char.spec import Arc, CellSpec, State
from uvula.liberty import default_groups, ecsm, writer
from uvula.liberty.ecsm import EcsmError, parse_sidecar, read_sidecar, waveform_at
from uvula.liberty.ecsm_tables import arc_name, default_group_mismatches, delay_groups, mismatches, tolerance

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "ecsm"
PENDING = ROOT / "signoff" / "pending"
CELL    = "uvula_test_gate"
SLEWS   = np.array([0.01, 0.1, 0.5])
LOADS   = np.array([0.001, 0.01, 0.05])
STATES  = [State({"B": 1, "C": 0}), State({"B": 1, "C": 1})]
EDGES   = ("rise", "fall")

COMMITTED = ["tt_025C_1v80", "tt_125C_1v80"]


# ---------------------------------------------------------------------------
# synthetic arc
# ---------------------------------------------------------------------------

def _grid(base, slope_1, slope_2, cross):
    # every corner differs, and the twist term keeps bilinear sheets from being planes
    i, j = np.meshgrid(range(len(SLEWS)), range(len(LOADS)), indexing="ij")
    return base + slope_1 * i + slope_2 * j + cross * i * j


def _tables(k):
    return {"cell_rise":       _grid(0.2 + 0.04 * k, 0.1, 0.03, 0.007),
            "rise_transition": _grid(0.05 + 0.01 * k, 0.06, 0.02, 0.004),
            "cell_fall":       _grid(0.25 + 0.04 * k, 0.09, 0.035, 0.006),
            "fall_transition": _grid(0.035 + 0.01 * k, 0.05, 0.015, 0.003)}


def _shape(fraction, bend):
    # a ramp through 0 at 0.5 that spans 1 from 0.2 to 0.8, bent by a cubic that is 0 at all three
    return (fraction - 0.5) / 0.6 + bend * (fraction - 0.2) * (fraction - 0.5) * (fraction - 0.8)


def _waveforms(tables, edge, span=1.0):
    """times[slew][load][fraction] whose 0.5 entry is the delay and whose 0.2 to 0.8 span is `span` times
    the transition."""
    delay, transition = tables[f"cell_{edge}"], tables[f"{edge}_transition"]
    bend = _grid(0.5, 0.4, -0.3, 0.1)
    shape = np.array([[[_shape(f, bend[i, j]) for f in FRACTIONS] for j in range(len(LOADS))]
                      for i in range(len(SLEWS))])
    ramp = np.array([[[(f - 0.5) / 0.6 for f in FRACTIONS]]])
    return delay[..., None] + transition[..., None] * (shape + (span - 1.0) * ramp)


def _spec():
    pins = {"A": {"direction": "input"}, "B": {"direction": "input"}, "C": {"direction": "input"},
            "Y": {"direction": "output", "function": "(A&B)"}}
    arc = Arc("unate_delay", "Y", "A", "combinational", "positive_unate", list(STATES))
    return CellSpec(Path("synthetic.toml"), CELL, "gate", 2.0, 1.0, pins, [arc], [])


def _result(spec, swap=False, span=None):
    """The arc with its tables; `swap` trades the rise and fall waveforms, `span` scales the rise
    transition that the first state's waveforms carry."""
    arc, groups = spec.arcs[0], []
    for k, state in enumerate(arc.states):
        tables = _tables(k)
        waves = {edge: _waveforms(tables, edge) for edge in EDGES}
        if swap:
            waves = {"rise": waves["fall"], "fall": waves["rise"]}
        if span is not None and k == 0:
            waves["rise"] = _waveforms(tables, "rise", span)
        groups.append(StateGroup(state, tables, ecsm=waves))
    return ArcResult(CELL, arc, SLEWS, LOADS, groups)


def _sidecar_text(kit_liberty, corner, **edits):
    return ecsm.sidecar_text(CELL, corner, kit_liberty.copied_header(), [_result(_spec(), **edits)], FRACTIONS)


@pytest.fixture(scope="module")
def library_path(kit_liberty, corner, tmp_path_factory):
    capacitances = {pin: PinCapacitance(pin, 0.0021, 0.0019, {}, {}) for pin in ("A", "B", "C")}
    cell = "\n".join(writer.cell_lines(_spec(), 6.25, [_result(_spec())], capacitances)) + "\n"
    path = tmp_path_factory.mktemp("ecsm_library") / "uvula_ladder__tt_025C_1v80.lib"
    path.write_text(writer.library_text(kit_liberty, corner, {CELL: cell}))
    return path


@pytest.fixture(scope="module")
def text(kit_liberty, corner):
    return _sidecar_text(kit_liberty, corner)


@pytest.fixture
def sidecar(text):
    return parse_sidecar(text)


def _rounded(values):
    return np.vectorize(lambda v: float(writer.number(v)))(values)


def _line(text, fragment, after=0):
    """Number of the first line past line `after` that holds `fragment`."""
    lines = text.split("\n")
    for k in range(after, len(lines)):
        if fragment in lines[k]:
            return k + 1
    raise AssertionError(f"{fragment!r} not in the text")


def _replace_line(text, number, old, new):
    lines = text.split("\n")
    assert old in lines[number - 1], (old, lines[number - 1])
    lines[number - 1] = lines[number - 1].replace(old, new, 1)
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# round trip
# ---------------------------------------------------------------------------

def test_round_trip_keeps_groups_grid_and_times(text):
    sidecar = parse_sidecar(text)
    assert sidecar.cell == CELL and sidecar.library == "uvula_ladder__tt_025C_1v80__ecsm"
    assert sidecar.header == {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": ["1", "pf"]}
    assert [(g.pin, g.related_pin, g.timing_type, g.timing_sense, g.when, g.sdf_cond) for g in sidecar.groups] == [
        ("Y", "A", "combinational", "positive_unate", "B&!C", "B == 1'b1 && C == 1'b0"),
        ("Y", "A", "combinational", "positive_unate", "B&C", "B == 1'b1 && C == 1'b1")]
    for k, group in enumerate(sidecar.groups):
        assert sorted(group.sets) == ["fall", "rise"]
        for edge, waves in group.sets.items():
            assert waves.edge == edge
            assert waves.fractions == list(FRACTIONS)
            assert waves.slews == list(SLEWS) and waves.loads == list(LOADS)
            assert np.array_equal(waves.times, _rounded(_waveforms(_tables(k), edge)))


def test_round_trip_through_a_file(text, tmp_path):
    path = tmp_path / f"{CELL}.ecsm"
    path.write_text(text)
    again = read_sidecar(path)
    first = parse_sidecar(text)
    assert [g.describe() for g in again.groups] == [g.describe() for g in first.groups]
    for ours, theirs in zip(again.groups, first.groups):
        for edge in EDGES:
            assert np.array_equal(ours.sets[edge].times, theirs.sets[edge].times)


def test_writer_refuses_a_waveform_array_off_the_grid(kit_liberty, corner):
    result = _result(_spec())
    result.groups[1].ecsm["fall"] = result.groups[1].ecsm["fall"][:, :2]
    with pytest.raises(EcsmError, match=r"A to Y fall: waveforms are \(3, 2, 13\), the grid is 3 by 3 by 13"):
        ecsm.sidecar_text(CELL, corner, kit_liberty.copied_header(), [result], FRACTIONS)


def test_writer_refuses_a_header_without_thresholds(kit_liberty, corner):
    header = [(name, value) for name, value in kit_liberty.copied_header() if name != "output_threshold_pct_fall"]
    with pytest.raises(EcsmError, match="the kit header has no output_threshold_pct_fall"):
        ecsm.sidecar_text(CELL, corner, header, [_result(_spec())], FRACTIONS)


# ---------------------------------------------------------------------------
# sidecar against the NLDM tables
# ---------------------------------------------------------------------------

def test_synthetic_sidecar_matches_its_tables(sidecar, library_path):
    assert mismatches(sidecar, library_path) == []


def test_swapped_rise_and_fall_are_caught(kit_liberty, corner, library_path):
    found = mismatches(parse_sidecar(_sidecar_text(kit_liberty, corner, swap=True)), library_path)
    # rise and fall differ at every point, in delay and in transition, in both states
    assert len(found) == 2 * 2 * 2 * len(SLEWS) * len(LOADS)
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        for when in ("B&!C", "B&C"):
            assert sum(f"when {when}: {name} at" in line for line in found) == len(SLEWS) * len(LOADS)


def test_transition_off_by_two_is_caught(kit_liberty, corner, library_path):
    found = mismatches(parse_sidecar(_sidecar_text(kit_liberty, corner, span=2.0)), library_path)
    assert len(found) == len(SLEWS) * len(LOADS)
    assert all(line.startswith(f"{CELL} A to Y combinational when B&!C: rise_transition at ") for line in found)
    expected = _tables(0)["rise_transition"][2, 1]
    assert (f"rise_transition at slew 0.5 ns, load 0.01 pF is {expected:.7g} ns, the rise waveform gives "
            f"{2 * expected:.7g} ns") in "\n".join(found)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, caught", [(0.999, False), (1.001, True)])
def test_delay_just_inside_and_past_tolerance(sidecar, library_path, sign, share, caught):
    waves = sidecar.groups[1].sets["fall"]
    k = FRACTIONS.index(0.5)
    library = float(writer.number(_tables(1)["cell_fall"][2, 0]))
    # past the limit the tolerance is taken at the larger value, inside it at the library's
    limit = tolerance(library + 1e-5) if caught else tolerance(library)
    waves.times[2, 0, k] = library + sign * share * limit
    found = mismatches(sidecar, library_path)
    assert found == ([f"{CELL} A to Y combinational when B&C: cell_fall at slew 0.5 ns, load 0.001 pF is "
                      f"{library:.7g} ns, the fall waveform gives {waves.times[2, 0, k]:.7g} ns"] if caught else [])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, caught", [(0.999, False), (1.001, True)])
def test_transition_just_inside_and_past_tolerance(sidecar, library_path, sign, share, caught):
    waves = sidecar.groups[0].sets["rise"]
    low, high = FRACTIONS.index(0.2), FRACTIONS.index(0.8)
    library = float(writer.number(_tables(0)["rise_transition"][1, 2]))
    start = waves.times[1, 2, low]
    end = start + library
    limit = tolerance(start, library, end + 1e-5) if caught else tolerance(start, library, end - 1e-5)
    waves.times[1, 2, high] = end + sign * share * limit
    found = mismatches(sidecar, library_path)
    assert len(found) == int(caught)
    if caught:
        assert found[0].startswith(f"{CELL} A to Y combinational when B&!C: rise_transition at slew 0.1 ns, "
                                   "load 0.05 pF is ")


@pytest.mark.parametrize("share, caught", [(1 + 1.9e-6, False), (1 + 2.1e-6, True), (1 - 2.1e-6, True)])
def test_grid_just_inside_and_past_rounding(sidecar, library_path, share, caught):
    sidecar.groups[0].sets["fall"].slews[2] *= share
    found = mismatches(sidecar, library_path)
    if caught:
        assert found == [f"{CELL} A to Y combinational when B&!C: {name} lies on a grid of 3 slews by 3 loads "
                         "unlike the fall waveforms (3 by 3, or other values)"
                         for name in ("cell_fall", "fall_transition")]
    else:
        assert found == []


def test_group_on_one_side_alone(sidecar, library_path):
    sidecar.groups[1].when = "B&!C&D"
    found = mismatches(sidecar, library_path)
    assert found == [f"{CELL} A to Y combinational when B&!C&D: in the sidecar, not in {library_path}",
                     f"{CELL} A to Y combinational when B&C: in {library_path}, not in the sidecar"]
    assert mismatches(sidecar, library_path, absent={arc_name("Y", "A", "combinational")}) == []
    assert mismatches(sidecar, library_path, absent={("Y", "A", "combinational", "B&!C&D"),
                                                     ("Y", "A", "combinational", "B&C")}) == []
    assert len(mismatches(sidecar, library_path, absent={("Y", "A", "combinational", "B&C")})) == 1


def test_group_given_twice_in_the_sidecar(sidecar, library_path):
    sidecar.groups[1].when = "B&!C"
    found = mismatches(sidecar, library_path)
    assert f"{CELL} A to Y combinational when B&!C: given twice in the sidecar" in found
    assert f"{CELL} A to Y combinational when B&C: in {library_path}, not in the sidecar" in found


def test_missing_edge_and_missing_fraction(sidecar, library_path):
    del sidecar.groups[0].sets["fall"]
    waves = sidecar.groups[1].sets["rise"]
    waves.fractions[FRACTIONS.index(0.5)] = 0.5001
    assert mismatches(sidecar, library_path) == [
        f"{CELL} A to Y combinational when B&!C: the library holds cell_fall and fall_transition, the sidecar no "
        "fall waveforms",
        f"{CELL} A to Y combinational when B&C: the rise waveforms hold no fraction 0.5 for cell_rise"]


# ---------------------------------------------------------------------------
# the library's group without when
# ---------------------------------------------------------------------------

def _default_values(text, name):
    """Line numbers of the value rows of one table in the library's group without when."""
    cell = writer.split_cells(text)[CELL]
    groups = [g for g in default_groups.timing_groups(CELL, cell) if g.when is None]
    assert len(groups) == 1
    offset = text.index(cell)
    first = text.count("\n", 0, offset)
    lines = text.split("\n")
    start = next(k for k in range(first + groups[0].start, first + groups[0].end)
                 if lines[k].strip().startswith(f"{name} ("))
    return [start + 4 + i for i in range(len(SLEWS))]


def _edited(library_path, tmp_path, name, i, j, value):
    text = library_path.read_text()
    lines = text.split("\n")
    row = _default_values(text, name)[i]
    entries = lines[row].strip().rstrip("\\").strip().rstrip(",").strip('"').split(", ")
    # more digits than the writer prints, so that a value can sit just past a limit
    entries[j] = f"{value:.12g}"
    tail = ", \\" if i < len(SLEWS) - 1 else " \\"
    lines[row] = " " * 24 + '"' + ", ".join(entries) + '"' + tail
    path = tmp_path / library_path.name
    path.write_text("\n".join(lines))
    return path


def test_group_without_when_stands_in_the_library_alone(sidecar, library_path):
    groups, _ = delay_groups(library_path, CELL)
    assert sorted(key[3] or "" for key in groups) == ["", "B&!C", "B&C"]
    assert all(group.when is not None for group in sidecar.groups)
    assert mismatches(sidecar, library_path) == []


@pytest.mark.parametrize("share, caught", [(0.999, False), (1.001, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_default_delay_just_inside_and_past_tolerance(sidecar, library_path, tmp_path, sign, share, caught):
    slowest = float(writer.number(_tables(1)["cell_fall"][1, 2]))
    limit = tolerance(slowest + 1e-5) if caught else tolerance(slowest)
    value = slowest + sign * share * limit
    found = mismatches(sidecar, _edited(library_path, tmp_path, "cell_fall", 1, 2, value))
    assert found == ([f"{CELL} A to Y combinational: cell_fall at slew 0.1 ns, load 0.05 pF is {value:.7g} ns, "
                      f"the slowest side state gives {slowest:.7g} ns"] if caught else [])


def test_default_transition_of_another_state_is_caught(sidecar, library_path, tmp_path):
    # the faster state's transition beside the slower state's delay
    other = float(writer.number(_tables(0)["rise_transition"][2, 0]))
    own = float(writer.number(_tables(1)["rise_transition"][2, 0]))
    found = mismatches(sidecar, _edited(library_path, tmp_path, "rise_transition", 2, 0, other))
    assert found == [f"{CELL} A to Y combinational: rise_transition at slew 0.5 ns, load 0.001 pF is {other:.7g} ns, "
                     f"the slowest side state gives {own:.7g} ns when B&C"]


@pytest.mark.parametrize("take", [0, 1])
def test_default_transition_on_a_tie_may_be_either_state(kit_liberty, corner, tmp_path, take):
    spec = _spec()
    result = _result(spec)
    # both states equally slow at one point, with unequal transitions
    result.groups[0].tables["cell_rise"][0, 0] = result.groups[1].tables["cell_rise"][0, 0]
    capacitances = {pin: PinCapacitance(pin, 0.0021, 0.0019, {}, {}) for pin in ("A", "B", "C")}
    cell = "\n".join(writer.cell_lines(spec, 6.25, [result], capacitances)) + "\n"
    path = tmp_path / "tie.lib"
    path.write_text(writer.library_text(kit_liberty, corner, {CELL: cell}))
    groups, _ = delay_groups(path, CELL)
    ours = {key[3]: tables for key, tables in groups.items()}
    assert ours[None]["rise_transition"].values[0, 0] == pytest.approx(_tables(0)["rise_transition"][0, 0], rel=1e-6)

    state = [g for g in groups if g[3] is not None][take]
    chosen = float(ours[state[3]]["rise_transition"].values[0, 0])
    states = {key[3]: tables for key, tables in groups.items() if key[3] is not None}
    plain = dict(ours[None])
    plain["rise_transition"].values[0, 0] = chosen
    assert default_group_mismatches("x", states, plain) == []
    plain["rise_transition"].values[0, 0] = 0.9
    assert len(default_group_mismatches("x", states, plain)) == 1


def test_default_group_lacking_a_transition_is_caught(sidecar, library_path, tmp_path):
    text = library_path.read_text()
    lines = text.split("\n")
    start = _default_values(text, "fall_transition")[0] - 4
    end = lines.index("                }", start)
    path = tmp_path / library_path.name
    path.write_text("\n".join(lines[:start] + lines[end + 1:]))
    assert mismatches(sidecar, path) == [f"{CELL} A to Y combinational: cell_fall stand beside side states that "
                                         "lack fall_transition"]


def test_units_and_cell_are_checked(sidecar, library_path):
    sidecar.header["time_unit"] = "1ps"
    sidecar.header["capacitive_load_unit"] = ["1", "ff"]
    found = mismatches(sidecar, library_path)
    assert found == [f"{CELL}: time_unit is 1ps in the sidecar, 1ns in {library_path}",
                     f"{CELL}: capacitive_load_unit is 1 ff in the sidecar, 1 pf in {library_path}"]
    sidecar.cell = "uvula_test_other"
    assert mismatches(sidecar, library_path)[-1] == f"uvula_test_other: {library_path} holds no such cell"


def test_unreadable_library_names_the_file(sidecar, tmp_path):
    missing = tmp_path / "none.lib"
    with pytest.raises(EcsmError, match=f"^{re.escape(str(missing))}: cannot read"):
        mismatches(sidecar, missing)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n    cell ("y") {\n')
    with pytest.raises(EcsmError, match=f"^{re.escape(str(garbled))}: does not parse as Liberty"):
        mismatches(sidecar, garbled)


def test_library_table_with_a_word_in_its_values(library_path, tmp_path):
    text = library_path.read_text()
    first = re.compile(r'values \( \\\n\s+"([^,]+),').search(text, text.index("cell_rise ("))
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:first.start(1)] + "0.2x" + text[first.end(1):])
    with pytest.raises(EcsmError, match=f"^{re.escape(str(broken))}: {CELL} A to Y combinational when B&!C "
                                        "cell_rise: values holds an entry that is not a number"):
        delay_groups(broken, CELL)


def test_missing_sidecar_file_fails(library_path, tmp_path):
    with pytest.raises(EcsmError, match="none.ecsm: cannot read"):
        mismatches(tmp_path / "none.ecsm", library_path)


# ---------------------------------------------------------------------------
# committed libraries
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", COMMITTED)
def test_committed_sidecars_match_their_tables(corner_name):
    library = ROOT / "lib" / corner_name / f"uvula_ladder__{corner_name}.lib"
    folder = library.parent / "ecsm"
    if not library.is_file():
        pytest.fail(f"committed library {library} is missing")
    cells = list(writer.split_cells(library.read_text()))
    if not cells:
        pytest.fail(f"committed library {library} holds no cell")
    listed = listed_misses(PENDING)

    checked, found = 0, []
    for cell in cells:
        groups, _ = delay_groups(library, cell)
        names = {arc_name(*key[:3]) for key in groups}
        # an arc that missed in playback is cut from the sidecar and must stand in the pending list
        absent = {name for name in names if miss_key(cell, name, "ecsm", corner_name) in listed}
        sidecar = folder / f"{cell}.ecsm"
        if not sidecar.is_file():
            if names and absent == names:
                continue
            pytest.fail(f"committed sidecar {sidecar} is missing")
        found += mismatches(sidecar, library, absent)
        checked += 1
    strays = sorted(path.name for path in folder.glob("*.ecsm") if path.stem not in cells)

    assert checked, f"no sidecar of {library} was checked"
    assert not strays, f"{folder} holds sidecars of cells {library.name} lacks: {', '.join(strays)}"
    assert not found, f"{len(found)} mismatches in {folder}:\n" + "\n".join(found[:20])


# ---------------------------------------------------------------------------
# interpolation
# ---------------------------------------------------------------------------

def _linear(x, x0, x1, y0, y1):
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0)


def _by_hand(times, i, j, slew, load):
    # along the load at both slews, then along the slew
    low = _linear(load, LOADS[j], LOADS[j + 1], times[i, j], times[i, j + 1])
    high = _linear(load, LOADS[j], LOADS[j + 1], times[i + 1, j], times[i + 1, j + 1])
    return _linear(slew, SLEWS[i], SLEWS[i + 1], low, high)


@pytest.mark.parametrize("slew, load, i, j", [(0.037, 0.0043, 0, 0), (0.31, 0.027, 1, 1)],
                         ids=["first_intervals", "last_intervals"])
def test_interpolation_matches_hand_bilinear(sidecar, slew, load, i, j):
    for group in sidecar.groups:
        for waves in group.sets.values():
            found = waveform_at(waves, slew, load)
            assert np.allclose(found, _by_hand(waves.times, i, j, slew, load), rtol=1e-12, atol=0)
            # the point lies strictly inside its cell, so no one corner answers for it
            corners = waves.times[i:i + 2, j:j + 2].reshape(4, -1)
            assert not any(np.allclose(found, corner) for corner in corners)


def test_interpolation_on_grid_points(sidecar):
    waves = sidecar.groups[1].sets["rise"]
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert np.allclose(waveform_at(waves, slew, load), waves.times[i, j], rtol=1e-12, atol=0)


def test_interpolated_waveforms_stay_monotonic(sidecar):
    for group in sidecar.groups:
        for waves in group.sets.values():
            for slew in np.linspace(SLEWS[0], SLEWS[-1], 17):
                for load in np.linspace(LOADS[0], LOADS[-1], 17):
                    assert np.all(np.diff(waveform_at(waves, slew, load)) >= 0), (group.describe(), slew, load)


@pytest.mark.parametrize("slew, load", [
    (SLEWS[0] * (1 - 1e-9), LOADS[1]), (SLEWS[-1] * (1 + 1e-9), LOADS[1]),
    (SLEWS[1], LOADS[0] * (1 - 1e-9)), (SLEWS[1], LOADS[-1] * (1 + 1e-9)),
])
def test_interpolation_outside_the_grid_fails(sidecar, slew, load):
    waves = sidecar.groups[0].sets["fall"]
    with pytest.raises(EcsmError, match="lies outside the waveform grid"):
        waveform_at(waves, slew, load)


def test_interpolation_at_the_grid_edges_holds(sidecar):
    waves = sidecar.groups[0].sets["fall"]
    assert np.allclose(waveform_at(waves, SLEWS[-1], LOADS[-1]), waves.times[-1, -1], rtol=1e-12, atol=0)
    assert np.allclose(waveform_at(waves, SLEWS[0], LOADS[0]), waves.times[0, 0], rtol=1e-12, atol=0)


# ---------------------------------------------------------------------------
# garbled sidecars
# ---------------------------------------------------------------------------

def test_fixture_base_reads():
    sidecar = read_sidecar(CASES / "good.ecsm")
    assert [g.describe() for g in sidecar.groups] == ["CLK to Q rising_edge"]
    assert sorted(sidecar.groups[0].sets) == ["fall", "rise"]


@pytest.mark.parametrize("name, line, message", [
    ("not_a_number.ecsm",      33, "values holds an entry that is not a number"),
    ("missing_semicolon.ecsm", 21, "';' expected after timing_sense : \"non_unate\", found 'timing_type'"),
    ("unknown_group.ecsm",     23, "unexpected group output_current_rise in timing"),
    ("truncated.ecsm",         36, "file ends inside ecsm_waveform opened at line 35"),
])
def test_garbled_fixture_fails_at_its_line(name, line, message):
    path = CASES / name
    assert path.read_text().startswith("/* "), f"{name} opens without a comment saying what is wrong"
    with pytest.raises(EcsmError) as raised:
        read_sidecar(path)
    assert str(raised.value) == f"{path}:{line}: {message}"


def test_missing_sidecar_fails(tmp_path):
    with pytest.raises(EcsmError, match=f"^{re.escape(str(tmp_path / 'none.ecsm'))}: cannot read"):
        read_sidecar(tmp_path / "none.ecsm")


def test_empty_sidecar_fails():
    with pytest.raises(EcsmError, match="^sidecar:1: file ends where 'library' was expected$"):
        parse_sidecar("")


# ---------------------------------------------------------------------------
# reader limits
# ---------------------------------------------------------------------------

INDEX = '"0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98"'


@pytest.mark.parametrize("old, new, caught", [
    ("0.4, 0.5", "0.5, 0.5", True),
    ("0.4, 0.5", "0.5, 0.4", True),
    ("0.4, 0.5", "0.4, 0.400001", False),
    ('"0.02,', '"0,', True),
    ('"0.02,', '"0.000001,', False),
    ('0.98"', '1"', True),
    ('0.98"', '0.999999"', False),
])
def test_fractions_must_rise_inside_zero_to_one(text, old, new, caught):
    number = _line(text, f"index_1 ({INDEX});", _line(text, 'ecsm_waveform_set ("fall")'))
    edited = _replace_line(text, number, old, new)
    if caught:
        with pytest.raises(EcsmError, match=f"^sidecar:{number}: index_1 must rise strictly inside 0 to 1$"):
            parse_sidecar(edited)
    else:
        assert len(parse_sidecar(edited).groups[0].sets["fall"].fractions) == len(FRACTIONS)


@pytest.mark.parametrize("step, caught", [(-1e-6, True), (0.0, False), (1e-6, False)])
def test_crossing_times_must_not_fall(text, step, caught):
    number = _line(text, "values (", _line(text, 'ecsm_waveform ("4")'))
    entries = re.search(r'values \("([^"]+)"\)', text.split("\n")[number - 1])[1].split(", ")
    times = [float(entry) for entry in entries]
    times[6] = times[5] + step
    edited = _replace_line(text, number, ", ".join(entries), ", ".join(writer.number(t) for t in times))
    if caught:
        with pytest.raises(EcsmError, match=f"^sidecar:{number}: crossing times do not increase with the fraction$"):
            parse_sidecar(edited)
    else:
        assert parse_sidecar(edited).groups[0].sets["rise"].times[1, 1, 6] == pytest.approx(times[5] + step)


def test_twelve_values_for_thirteen_fractions_fail(text):
    number = _line(text, "values (")
    edited = re.sub(r', [^,"]+"\);$', '");', text.split("\n")[number - 1])
    with pytest.raises(EcsmError, match=f"^sidecar:{number}: 12 values for 13 fractions$"):
        parse_sidecar(_replace_line(text, number, text.split("\n")[number - 1], edited))


def _swap_points(text, first, second):
    """The text with the slew and load lines of two waveforms of the first set exchanged."""
    lines = text.split("\n")
    a, b = _line(text, f'ecsm_waveform ("{first}")'), _line(text, f'ecsm_waveform ("{second}")')
    lines[a:a + 2], lines[b:b + 2] = lines[b:b + 2], lines[a:a + 2]
    return "\n".join(lines)


def test_waveforms_load_major_fail(text):
    # waveforms 1 and 3 hold the first load at the second slew and the second load at the first
    edited = _swap_points(text, 1, 3)
    number = _line(text, 'ecsm_waveform ("1")')
    with pytest.raises(EcsmError, match=f"^sidecar:{number}: waveform 1 is not at the next point of a full grid "
                                        "in table order$"):
        parse_sidecar(edited)


def test_loads_swapped_at_the_first_slew_fail(text):
    # the first slew row sets the load order, which the second row then breaks
    edited = _swap_points(text, 0, 1)
    number = _line(text, 'ecsm_waveform ("3")')
    with pytest.raises(EcsmError, match=f"^sidecar:{number}: waveform 3 is not at the next point of a full grid "
                                        "in table order$"):
        parse_sidecar(edited)


def test_waveform_given_twice_fails(text):
    lines = text.split("\n")
    last = _line(text, 'ecsm_waveform ("8")')
    # waveform 8 takes the slew and load of waveform 7
    lines[last:last + 2] = lines[last - 5:last - 3]
    with pytest.raises(EcsmError, match=f"^sidecar:{last}: waveform 8 is not at the next point"):
        parse_sidecar("\n".join(lines))


def test_waveform_left_out_fails(text):
    lines = text.split("\n")
    last = _line(text, 'ecsm_waveform ("8")')
    del lines[last - 1:last + 4]
    opened = _line(text, 'ecsm_waveform_set ("rise")')
    with pytest.raises(EcsmError, match=f"^sidecar:{opened}: waveforms of ecsm_waveform_set \\(rise\\) do not "
                                        "form a grid with rising indexes$"):
        parse_sidecar("\n".join(lines))


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_falling_axis_fails(kit_liberty, corner, axis):
    result = _result(_spec())
    setattr(result, axis, getattr(result, axis)[::-1])
    text = ecsm.sidecar_text(CELL, corner, kit_liberty.copied_header(), [result], FRACTIONS)
    opened = _line(text, 'ecsm_waveform_set ("rise")')
    with pytest.raises(EcsmError, match=f"^sidecar:{opened}: waveforms of ecsm_waveform_set \\(rise\\) do not "
                                        "form a grid with rising indexes$"):
        parse_sidecar(text)


def test_second_rise_set_in_one_group_fails(text):
    lines = text.split("\n")
    start, end = _line(text, 'ecsm_waveform_set ("rise")'), _line(text, 'ecsm_waveform_set ("fall")')
    lines[end - 1:end - 1] = lines[start - 1:end - 1]
    with pytest.raises(EcsmError, match=f"^sidecar:{end}: a second rise waveform set in one timing group$"):
        parse_sidecar("\n".join(lines))


def test_unknown_group_in_the_library_fails(text):
    number = _line(text, f'cell ("{CELL}")')
    edited = _replace_line(text, number, "    cell (", '    lu_table_template ("x") {\n    }\n    cell (')
    with pytest.raises(EcsmError, match=f"^sidecar:{number}: unexpected group lu_table_template in library$"):
        parse_sidecar(edited)



# ---------------------------------------------------------------------------
# cutting groups after playback
# ---------------------------------------------------------------------------

def test_cut_groups_leave_the_others_whole(text, sidecar):
    first, rest = sidecar.groups[0], sidecar.groups[1:]
    cut = ecsm.without_groups(text, [first], "ECSM waveforms less one group, which missed in playback")
    left = parse_sidecar(cut)
    assert [g.when for g in left.groups] == [g.when for g in rest]
    for kept, before in zip(left.groups, rest):
        for edge in EDGES:
            assert np.array_equal(kept.sets[edge].times, before.sets[edge].times)
    # the first comment names the step that cut, and the format note stays
    assert cut.startswith("/* ECSM waveforms less one group, which missed in playback\n")
    assert cut.count("Generated by uvula-ladder") == 1 and "index_1 holds shares" in cut


def test_cut_every_group_leaves_a_sidecar_that_fails_to_read(text, sidecar):
    with pytest.raises(EcsmError, match="holds no timing group"):
        parse_sidecar(ecsm.without_groups(text, sidecar.groups, "nothing left"))


def test_cut_of_a_group_from_another_text_fails(text, sidecar):
    stray = ecsm.TimingGroup("Y", "A", "combinational", "positive_unate", line=10_000, end=10_010)
    with pytest.raises(EcsmError, match="no line span"):
        ecsm.without_groups(text, [stray], "stray")


# ---------------------------------------------------------------------------
# cells without waveforms
# ---------------------------------------------------------------------------

def test_a_cell_without_arcs_gets_no_sidecar(kit_liberty, corner):
    with pytest.raises(EcsmError, match="no arc to write waveforms of"):
        ecsm.sidecar_text(CELL, corner, kit_liberty.copied_header(), [], FRACTIONS)


def test_merge_drops_the_old_sidecar_of_a_fresh_cell_without_waveforms(kit_liberty, corner, tmp_path):
    from uvula.char.build import merge

    capacitances = {pin: PinCapacitance(pin, 0.0021, 0.0019, {}, {}) for pin in ("A", "B", "C")}
    fragment = "\n".join(writer.cell_lines(_spec(), 6.25, [], capacitances)) + "\n"
    stale = ecsm.sidecar_path(tmp_path, corner.name, CELL)
    other = ecsm.sidecar_path(tmp_path, corner.name, "sky130_fd_sc_hd__other")
    for path in (stale, other):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from before\n")
    base = tmp_path / "lib" / corner.name / f"uvula_ladder__{corner.name}.lib"
    base.write_text(writer.library_text(kit_liberty, corner, {}))
    merge(corner, kit_liberty, {CELL: fragment}, tmp_path, base, sidecars={})
    # the fresh cell's old waveforms go, a cell the run did not touch keeps its own
    assert not stale.exists() and other.read_text() == "from before\n"
