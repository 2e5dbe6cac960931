# ---------------------------------------------------------------------------
# test_drive_cases.py: the unseen drive points and their reader
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvula.corners import CORNERS
from uvula.drive import cases
from uvula.drive.cases import CaseError
from uvula.wires import inductance, study
from uvula.wires.trees import TreeError

DRIVE   = Path("tests/cases/drive")
PATHS   = sorted(DRIVE.glob("*.toml"))
LINE    = DRIVE / "dlclkp_1_met4_line_0p35mm.toml"
GATED   = DRIVE / "sdlclkp_4_met5_fishbone_0p6mm.toml"
DRIVERS = {"sky130_fd_sc_hd__sdlclkp_4": ("CLK", "GCLK", "GATE&!SCE"),
           "sky130_fd_sc_hd__dlclkp_1": ("CLK", "GCLK", None),
           "sky130_fd_sc_hd__dfrtp_2": ("CLK", "Q", None)}
LAST_LOAD = {"sky130_fd_sc_hd__dlclkp_1": 0.1529, "sky130_fd_sc_hd__dfrtp_2": 0.3223,
             "sky130_fd_sc_hd__sdlclkp_4": 0.5328}


def _variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, f"{old!r} not in {source}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def loaded():
    return cases.load(PATHS)


@pytest.fixture(scope="module")
def built(loaded):
    """Every case's tree at both corners and edges, from the committed libraries."""
    found = {}
    for case in loaded:
        for corner in CORNERS:
            for edge, tree in cases.trees_by_edge(case, corner).items():
                found[(case.name, corner, edge)] = tree
    return found


# ---------------------------------------------------------------------------
# the list
# ---------------------------------------------------------------------------

def test_the_list_holds_the_three_drivers_each_with_one_case_that_must_fail(loaded):
    assert 10 <= len(loaded) <= 13
    for cell, (related, pin, when) in DRIVERS.items():
        own = [case for case in loaded if case.cell == cell]
        assert len(own) >= 3, cell
        assert {(case.related_pin, case.pin, case.when) for case in own} == {(related, pin, when)}
        assert len([case for case in own if case.fails]) == 1, cell
    assert all(case.why for case in loaded)


def test_cases_cover_lines_and_fishbones_on_both_layers(built, loaded):
    shapes = set()
    for case in loaded:
        tree = built[(case.name, "tt_025C_1v80", "rise")]
        shape = "line" if len(tree.segments) == 1 else "fishbone"
        shapes |= {(shape, segment.layer) for segment in tree.segments if segment.parent == "driver"}
    assert shapes == {(shape, layer) for shape in ("line", "fishbone") for layer in ("met4", "met5")}


def test_points_lie_off_the_study_sweep_and_the_bracket_steps(built, loaded):
    for case in loaded:
        tree = built[(case.name, "tt_025C_1v80", "rise")]
        spine = sum(s.length for s in tree.segments if s.name.startswith("spine"))
        assert spine not in study.LENGTHS, case.name
        for segment in tree.segments:
            assert segment.width not in study.WIDTHS, (case.name, segment.name)
            steps = [value * 1e12 for value in inductance.bracket(segment.layer, segment.width).values]
            assert steps[0] < case.inductance < steps[-1], (case.name, segment.name)
            # at least 10% of the neighbouring interval from either step
            k = max(i for i, step in enumerate(steps) if step < case.inductance)
            share = (case.inductance - steps[k]) / (steps[k + 1] - steps[k])
            assert 0.1 <= share <= 0.9, (case.name, segment.name, share)


def test_slews_lie_off_every_index_of_the_written_libraries(loaded):
    for case in loaded:
        for corner in CORNERS:
            library = cases.library_path(corner)
            table = cases.timing_group(library, case).get_groups("cell_rise")[0]
            index = table.get_array("index_1")[0].tolist()
            assert index[0] < case.slew < index[-1], (case.name, corner)
            k = max(i for i, x in enumerate(index) if x < case.slew)
            share = (case.slew - index[k]) / (index[k + 1] - index[k])
            assert 0.05 <= share <= 0.95, (case.name, corner, index)


def test_cases_that_must_fail_lie_past_their_grid_and_the_others_under_it(built, loaded):
    for case in loaded:
        for corner in CORNERS:
            for edge in cases.EDGES:
                total = cases.total_capacitance(built[(case.name, corner, edge)]) * 1e12
                if case.fails:
                    assert total > 1.02 * LAST_LOAD[case.cell], (case.name, corner, edge, total)
                else:
                    assert 0.015 < total < 0.98 * LAST_LOAD[case.cell], (case.name, corner, edge, total)


# ---------------------------------------------------------------------------
# sinks by edge
# ---------------------------------------------------------------------------

def test_each_edge_takes_its_own_pin_capacitance(built):
    library = cases.library_path("tt_025C_1v80")
    rise, fall = (built[("sdlclkp_4_met5_fishbone_0p6mm", "tt_025C_1v80", edge)] for edge in cases.EDGES)
    for up, down in zip(rise.sinks, fall.sinks):
        assert up.capacitance == pytest.approx(cases.pin_capacitance(library, up.cell, up.pin, "rise"), rel=1e-12)
        assert down.capacitance == pytest.approx(cases.pin_capacitance(library, up.cell, up.pin, "fall"), rel=1e-12)
    # the written values differ in the fifth digit, and in both senses among these sinks
    assert {up.capacitance > down.capacitance for up, down in zip(rise.sinks, fall.sinks)} == {True, False}


def test_pin_capacitance_reads_the_written_library():
    library = cases.library_path("tt_025C_1v80")
    rise = cases.pin_capacitance(library, "sky130_fd_sc_hd__dlclkp_1", "CLK", "rise")
    fall = cases.pin_capacitance(library, "sky130_fd_sc_hd__dlclkp_1", "CLK", "fall")
    assert 4.0e-15 < fall < rise < 5.0e-15
    with pytest.raises(CaseError, match="neither rise nor fall"):
        cases.pin_capacitance(library, "sky130_fd_sc_hd__dlclkp_1", "CLK", "high")
    with pytest.raises(CaseError, match="no pin NOPE"):
        cases.pin_capacitance(library, "sky130_fd_sc_hd__dlclkp_1", "NOPE", "rise")


def test_corner_sets_temperature_and_library(built):
    cold = built[("sdlclkp_4_met4_line_5p4mm", "tt_025C_1v80", "rise")]
    hot = built[("sdlclkp_4_met4_line_5p4mm", "tt_125C_1v80", "rise")]
    assert hot.temperature == 125.0 and cold.temperature == 25.0
    assert hot.segments[0].r > 1.2 * cold.segments[0].r
    assert hot.sinks[0].capacitance != cold.sinks[0].capacitance


# ---------------------------------------------------------------------------
# garbled and missing input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ('why        = "', 'wy         = "', "field wy is not a field of a drive case"),
    ('name       = "dlclkp_1_met4_line_0p35mm"', "", "field name missing"),
    ('why        = "the short', 'why        = ""  # "the short', "field why = '' is not a non-empty string"),
    ("inductance = 0.75", "inductance = 1", "field inductance = 1 is not a value in pH/um"),
    ("inductance = 0.75", 'inductance = "high"', "field inductance = 'high' is not a value in pH/um"),
    ("inductance = 0.75", "inductance = -0.75", "field inductance = -0.75 is not a value in pH/um"),
    ("inductance = 0.75", "", "field inductance missing"),
    ("slew        = 0.095", "slew        = -0.095", r"\[driver\]: field slew = -0.095 is not a time"),
    ("slew        = 0.095", "slew        = true", r"\[driver\]: field slew = True is not a time"),
    ("slew        = 0.095", "", r"\[driver\]: field slew missing"),
    ('pin         = "GCLK"', 'pin         = ""', r"\[driver\]: field pin = '' is not a non-empty string"),
    ('cell        = "sky130_fd_sc_hd__dlclkp_1"', "resistance = 100.0",
     r"\[driver\]: field resistance is not a field of a drive case"),
    ("[driver]", "[drivers]", r"field drivers is not a field of a drive case"),
    ('pin  = "CLK"\n', "capacitance = 2.0\n", r"sink 1: field cell or pin missing"),
    ("[[sink]]", '[expect]\nfail = "x"\n\n[[sink]]', r"\[expect\]: field fail is not a field"),
    ("[[sink]]", '[expect]\nfails = ""\n\n[[sink]]', r"\[expect\]: field fails = '' is not a non-empty string"),
    ("[[segment]]", "[[segment]\n", "line"),
])
def test_garbled_case_stops_with_file_and_field(tmp_path, old, new, message):
    path = _variant(tmp_path, LINE, old, new)
    with pytest.raises(CaseError, match=message) as caught:
        cases.read(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("width  = 2.2", "width  = -2.2", r"segment 1: field width = -2.2 must be above zero"),
    ('layer  = "met4"', 'layer  = "met9x"', r"segment 1: field layer: unknown layer"),
    ('at   = "spine"', 'at   = "trunk"', r"sink 1: field at names 'trunk', which is no segment"),
    ('pin  = "CLK"', 'pin  = "NOPE"', r"sink 1: .* has no capacitance on pin NOPE"),
    ('parent = "driver"', 'parent = "trunk"', r"field parent names 'trunk'"),
])
def test_garbled_tree_stops_with_file_and_field(tmp_path, old, new, message):
    path = _variant(tmp_path, LINE, old, new)
    with pytest.raises(TreeError, match=message) as caught:
        cases.tree(cases.read(path), "rise", "tt_025C_1v80")
    assert str(path) in str(caught.value)


def test_missing_case_and_library_fail(tmp_path):
    with pytest.raises(CaseError, match="No such file"):
        cases.read(tmp_path / "none.toml")
    with pytest.raises(CaseError, match="library .* missing"):
        cases.tree(cases.read(LINE), "rise", "tt_025C_1v80", folder=tmp_path)
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        cases.tree(cases.read(LINE), "rise", "nokit")
    with pytest.raises(CaseError, match="neither rise nor fall"):
        cases.tree(cases.read(LINE), "up", "tt_025C_1v80")


def test_repeated_names_and_an_empty_list_are_refused(tmp_path):
    copy = tmp_path / "copy.toml"
    copy.write_text(LINE.read_text())
    with pytest.raises(CaseError, match="repeats that of"):
        cases.load([LINE, copy])
    with pytest.raises(CaseError, match="no drive case"):
        cases.load([])


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

def test_when_must_name_a_group_of_the_arc(tmp_path):
    missing = _variant(tmp_path, GATED, 'when        = "GATE&!SCE"\n', "")
    with pytest.raises(CaseError, match="field when missing; .* has the groups GATE&!SCE"):
        cases.tree(cases.read(missing), "rise", "tt_025C_1v80")
    other = _variant(tmp_path, GATED, 'when        = "GATE&!SCE"', 'when        = "GATE&SCD"')
    with pytest.raises(CaseError, match="when = 'GATE&SCD' names no timing group"):
        cases.tree(cases.read(other), "rise", "tt_025C_1v80")
    single = _variant(tmp_path, LINE, 'pin         = "GCLK"', 'pin         = "GCLK"\nwhen        = "GATE"')
    with pytest.raises(CaseError, match="its one group has no when"):
        cases.tree(cases.read(single), "rise", "tt_025C_1v80")


def test_inductance_just_past_the_bracket_is_refused(tmp_path):
    high = inductance.bracket("met4", 2.2).high * 1e12
    low = inductance.bracket("met4", 2.2).low * 1e12
    for value, fails in ((high * 0.999, False), (high * 1.001, True), (low * 1.001, False), (low * 0.999, True)):
        path = _variant(tmp_path, LINE, "inductance = 0.75", f"inductance = {value:.6f}")
        if fails:
            with pytest.raises(CaseError, match="lies outside segment spine's bracket"):
                cases.tree(cases.read(path), "rise", "tt_025C_1v80")
        else:
            cases.tree(cases.read(path), "rise", "tt_025C_1v80")


def test_slew_just_past_the_index_is_refused(tmp_path):
    library = cases.library_path("tt_025C_1v80")
    case = cases.read(LINE)
    table = cases.timing_group(library, case).get_groups("cell_rise")[0]
    last = table.get_array("index_1")[0].tolist()[-1]
    inside = _variant(tmp_path, LINE, "slew        = 0.095", f"slew        = {last * 0.999:.6g}")
    cases.tree(cases.read(inside), "rise", "tt_025C_1v80")
    past = _variant(tmp_path, LINE, "slew        = 0.095", f"slew        = {last * 1.001:.6g}")
    with pytest.raises(TreeError, match="lies off"):
        cases.tree(cases.read(past), "rise", "tt_025C_1v80")
    with pytest.raises(CaseError, match="lies off cell_rise's index"):
        cases.table_value(library, cases.read(past), "cell_rise", 0.01)


def test_a_tree_description_serves_with_a_slew_given(tmp_path):
    case = cases.from_tree("tests/cases/trees/cell_driven_line.toml", 0.2)
    assert case.slew == 0.2 and case.inductance is None
    with pytest.raises(CaseError, match="field cell missing"):
        cases.from_tree("tests/cases/trees/good_line.toml", 0.2)
    with pytest.raises(CaseError, match="slew 0 is not a time"):
        cases.from_tree("tests/cases/trees/cell_driven_line.toml", 0)
