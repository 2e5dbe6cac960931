# ---------------------------------------------------------------------------
# test_constraint.py: constraint search loop and its pass rules
# ---------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from uvula.char import constraint as C
from uvula.char import constraint_bench as bench
from uvula.char import decks
from uvula.liberty import constraints as groups
from uvula.liberty.table import lookup
from uvula.char.spec import load
from uvula.spice import session as spice
from uvula.spice.session import Session, SpiceError

UNIT  = Path(__file__).resolve().parent / "cases" / "unit"
CELLS = Path(__file__).resolve().parents[1] / "cells"


# ---------------------------------------------------------------------------
# the deck's search on analytic margins
# ---------------------------------------------------------------------------

def _search(tmp_path, margins, guess_ns, x_min_ns=-1.0, x_max_ns=2.0, floor=False):
    """Runs the real constraint template with each point's margin given as an expression of x (seconds)."""
    common = {"cell": "dummy_cell", "table": "analytic", "corner": "none", "models": "", "netlist": UNIT / "dummy_cell.sp",
              "temp": "25", "vdd": "1.8", "sources": "", "connections": "vpwr vgnd", "out": "vpwr", "cload": "1e-15",
              "saved": "v(vpwr)", "first_guess": f"{guess_ns * 1e-9:.6e}", "tolerance": f"{C.TOLERANCE_PS * 1e-12:.3e}",
              "max_runs": str(C.MAX_RUNS), "first_runs": str(C.FIRST_RUNS)}
    blocks, expected, points, scenarios = [], {}, [], []
    for k, margin in enumerate(margins):
        p = f"p{k}"
        blocks.append({"p": p, "relaxed": "1e-9", "relaxed_stimulus": "", "relaxed_measure": "",
                       "relaxed_keep": f"let {p}_relaxed = 1", "stimulus": "", "simulate": "", "discard": "",
                       "margin": f"  let m = {margin}", "x_min": f"{x_min_ns * 1e-9:.6e}", "x_max": f"{x_max_ns * 1e-9:.6e}",
                       "tstop": "1e-9", "tmax": "1e-11", "start_width": f"{C.START_WIDTH_NS * 1e-9:.4e}",
                       "first_width": f"{C.FIRST_WIDTH_NS * 1e-9:.4e}"})
        for name in ("value", "width", "runs", "phase", "relaxed"):
            expected[f"{p}_{name}"] = f"analytic point {k}"
        points.append(C.Point(0.01 * (k + 1), 0.01))
        scenarios.append(SimpleNamespace(cross=True, floor=floor, x_min=x_min_ns))
    deck = decks.expand(decks.template("constraint"), common, blocks, "analytic")
    item = Session("analytic", deck, expected)
    item.points, item.scenarios = points, scenarios
    spice.run(item, tmp_path)
    spec = SimpleNamespace(cell="dummy_cell")
    c = SimpleNamespace(name="analytic")
    return C.table_values(spec, c, "rise_constraint", item), item


def _values(result):
    return [v["rise_constraint"] for v in result.values()]


@pytest.mark.parametrize("guess", [0.0, 0.3], ids=["from below", "from above"])
def test_smooth_margin_converges_from_either_side(tmp_path, guess):
    # boundaries at 123.456 ps and 141.1 ps
    result, item = _search(tmp_path, ["tanh((x - 123.456e-12) / 20e-12)", "tanh((x - 141.1e-12) / 5e-12)"], guess)
    first, second = _values(result)
    assert first == pytest.approx(0.123456, abs=C.TOLERANCE_PS * 1e-3)
    assert second == pytest.approx(0.1411, abs=C.TOLERANCE_PS * 1e-3)
    # the reported value always passes: it lies at or above the boundary
    assert first >= 0.123456 - 1e-9 and second >= 0.1411 - 1e-9
    assert item.values["p1_runs"] <= C.MAX_RUNS


@pytest.mark.parametrize("guess", [-0.2, 0.5], ids=["from below", "from above"])
def test_step_margin_converges_from_either_side(tmp_path, guess):
    result, _ = _search(tmp_path, ["0.5 * tanh((x - 57.3e-12) / 1e-16) - 0.4"], guess)
    assert _values(result)[0] == pytest.approx(0.0573, abs=C.TOLERANCE_PS * 1e-3)


def test_boundary_outside_range_fails(tmp_path):
    with pytest.raises(SpiceError, match="unresolved"):
        _search(tmp_path, ["tanh((x - 2.5e-9) / 20e-12)"], 0.0, x_max_ns=2.0)


def test_margin_that_never_passes_fails(tmp_path):
    with pytest.raises(SpiceError, match="unresolved"):
        _search(tmp_path, ["-1 + 0 * x"], 0.0)


def test_count_limit_fails(tmp_path):
    # a boundary this far from the guess needs more transients than the first point may use
    with pytest.raises(SpiceError, match="unresolved after"):
        _search(tmp_path, ["0.5 * tanh((x - 800e-9) / 1e-16) - 0.4"], -0.9, x_min_ns=-1.0, x_max_ns=1000.0)


def test_pulse_working_at_its_floor_is_the_floor(tmp_path):
    result, _ = _search(tmp_path, ["1 + 0 * x"], 0.1, x_min_ns=0.0183, x_max_ns=2.0, floor=True)
    assert _values(result)[0] == pytest.approx(0.0183, abs=1e-9)


def test_floor_does_not_excuse_other_constraints(tmp_path):
    with pytest.raises(SpiceError, match="unresolved"):
        _search(tmp_path, ["1 + 0 * x"], 0.1, x_min_ns=0.0183, x_max_ns=2.0, floor=False)


# ---------------------------------------------------------------------------
# pass rules written into the deck
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def dfrtp(request):
    return load(CELLS / "dfrtp_2.toml")


def _blocks(spec, name, table, thresholds):
    c = next(c for c in spec.constraints if c.name == name)
    s = C.scenario(spec, c, table, 0.1224745, 0.0531329, thresholds)
    return s, C.point_blocks(s, thresholds, 1.8, "q", "p0", 1e-3)


def test_pushout_limit_is_ten_percent(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "D_setup_rising", "rise_constraint", kit_liberty.thresholds)
    assert "+ 1.1 * p0_relaxed" in block["stimulus"]
    # the output must be past its 50% point at the check time, in the direction of its edge
    assert "let m = ({$tp}.vchk - 0.9) / 1.8" in block["margin"]


def test_glitch_limit_is_ten_percent_of_the_swing(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "RESET_B_removal_rising", "rise_constraint", kit_liberty.thresholds)
    assert s.cross is None and s.stay[0] == 0
    assert "meas tran vstay max v(q)" in block["simulate"]
    assert "let m = 0.1 - {$tp}.vstay / 1.8" in block["margin"]
    # 0.181 V is just over 10% of 1.8 V: m < 0; 0.179 V just under: m > 0
    assert 0.1 - 0.181 / 1.8 < 0 < 0.1 - 0.179 / 1.8


def test_hold_guards_the_captured_level(dfrtp, kit_liberty):
    s, block = _blocks(dfrtp, "D_hold_rising", "rise_constraint", kit_liberty.thresholds)
    # a late rising D must leave the low captured: the output falls and then stays low
    assert s.cross[0] == "fall" and "vheld max v(q)" in block["simulate"]
    assert "if (m0 < 0) & (m0 < m)" in block["margin"]


def test_setup_data_moves_before_the_clock(dfrtp, kit_liberty):
    s, _ = _blocks(dfrtp, "D_setup_rising", "rise_constraint", kit_liberty.thresholds)
    ramp = kit_liberty.thresholds.ramp_time(0.0531329)
    (a0, b0, l0), (a1, b1, l1) = s.waves["D"][-2:]
    tc50 = s.cross[3]
    x = 0.05
    # the data ramp's 50% point lies x before the clock's, and the ramp lasts slew / 0.6
    assert ((a0 + b0 * x) + (a1 + b1 * x)) / 2 == pytest.approx(tc50 - x)
    assert (a1 - a0) == pytest.approx(ramp) and (l0, l1) == (0, 1)


def test_gate_setup_of_a_falling_enable_uses_the_glitch_rule(kit_liberty):
    spec = load(CELLS / "dlclkp_1.toml")
    c = next(c for c in spec.constraints if c.name == "GATE_setup_rising")
    s = C.scenario(spec, c, "fall_constraint", 0.01, 0.01, kit_liberty.thresholds)
    assert s.cross is None and s.stay[0] == 0
    s = C.scenario(spec, c, "rise_constraint", 0.01, 0.01, kit_liberty.thresholds)
    assert s.cross[0] == "rise" and s.hold_until is not None


@pytest.mark.parametrize("table, late_edge, captured", [("rise_constraint", (0, 1), "fall"),
                                                        ("fall_constraint", (1, 0), "rise")])
def test_hold_table_moves_the_data_the_named_way(dfrtp, kit_liberty, table, late_edge, captured):
    c = next(c for c in dfrtp.constraints if c.name == "D_hold_rising")
    s = C.scenario(dfrtp, c, table, 0.01, 0.01, kit_liberty.thresholds)
    (_, _, before), (_, _, after) = s.waves["D"][-2:]
    assert (before, after) == late_edge and s.cross[0] == captured


def test_margin_that_cannot_be_computed_fails(tmp_path):
    # an undefined vector leaves m at its sentinel and ngspice prints an error, which stops the job
    with pytest.raises(SpiceError, match="ngspice reported"):
        _search(tmp_path, ["nosuchvector + 0 * x"], 0.0)


# ---------------------------------------------------------------------------
# Liberty groups and the off-grid bench
# ---------------------------------------------------------------------------



def _result(dfrtp, name, table, index_2=True):
    c = next(c for c in dfrtp.constraints if c.name == name)
    values = [[0.011, 0.012, 0.013], [0.021, 0.022, 0.024]] if index_2 else [0.31, 0.42, 0.55]
    return C.ConstraintResult(dfrtp.cell, c, table, [0.01, 0.5], [0.01, 0.5, 1.5] if index_2 else None, values) \
        if index_2 else C.ConstraintResult(dfrtp.cell, c, table, [0.01, 0.5, 1.5], None, values)


def test_groups_parse_and_keep_their_axes(dfrtp):
    results = [_result(dfrtp, "D_setup_rising", "fall_constraint"), _result(dfrtp, "D_setup_rising", "rise_constraint"),
               _result(dfrtp, "CLK_min_pulse_width", "rise_constraint", index_2=False)]
    text = "\n".join(groups.pin_lines("D", results) + groups.pin_lines("CLK", results))
    header = "\n".join(groups.template_lines(text))
    library = parse_liberty(f"library (x) {{\n{header}\ncell (c) {{\npin (D) {{\n{text}\n}}\n}}\n}}\n")
    timing = library.get_group("cell", "c").get_group("pin", "D").get_groups("timing")
    assert [str(t["timing_type"]).strip('"') for t in timing] == ["setup_rising", "min_pulse_width"]
    rise = timing[0].get_group("rise_constraint")
    assert rise.get_array("values").tolist() == [[0.011, 0.012, 0.013], [0.021, 0.022, 0.024]]
    assert rise.get_array("index_1").ravel().tolist() == [0.01, 0.5]
    # rise before fall inside one group, and the pulse table has one axis
    assert [g.group_name for g in timing[0].groups] == ["rise_constraint", "fall_constraint"]
    assert timing[1].get_group("rise_constraint").get_array("values").ravel().tolist() == [0.31, 0.42, 0.55]
    assert 'related_output_pin : "Q"' in text
    assert "constraint_template_2x3" in header and "pulse_template_3" in header


def test_off_grid_point_lies_inside_the_widest_interval():
    assert bench.off_grid([0.01, 0.5, 1.5]) == pytest.approx(0.5 + 0.37)
    assert bench.off_grid([0.01, 1.0, 1.5]) == pytest.approx(0.01 + 0.37 * 0.99)
    # never a refinement midpoint
    assert bench.off_grid([0.0, 1.0]) != 0.5


def test_bench_reads_every_constraint_table(tmp_path, dfrtp):
    results = [_result(dfrtp, "D_setup_rising", "rise_constraint"),
               _result(dfrtp, "CLK_min_pulse_width", "rise_constraint", index_2=False)]
    text = "\n".join(groups.pin_lines("D", results[:1]) + groups.pin_lines("CLK", results[1:]))
    path = tmp_path / "small.lib"
    path.write_text(f"library (x) {{\n{chr(10).join(groups.template_lines(text))}\n"
                    f'cell ("{dfrtp.cell}") {{\npin (D) {{\n{text}\n}}\n}}\n}}\n')
    tables = bench.read_tables(path, [dfrtp.cell])
    index_1, index_2, values = tables[(dfrtp.cell, "D", "CLK", "setup_rising", "rise_constraint")]
    assert index_2 == [0.01, 0.5, 1.5] and values.tolist()[1] == [0.021, 0.022, 0.024]
    index_1, index_2, values = tables[(dfrtp.cell, "D", "CLK", "min_pulse_width", "rise_constraint")]
    assert index_2 is None and values.tolist() == [0.31, 0.42, 0.55]


def test_bench_refuses_a_garbled_library(tmp_path, dfrtp):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (")
    with pytest.raises(bench.BenchError, match="does not parse"):
        bench.read_tables(path, [dfrtp.cell])


def test_bench_refuses_a_missing_library(tmp_path, dfrtp):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_tables(tmp_path / "none.lib", [dfrtp.cell])


def test_bench_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["cells/dfrtp_2.toml"]) == 2
    assert "signoff runs this bench" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# select pins and the latch
# ---------------------------------------------------------------------------

def _levels_at(wave, t):
    """Level of a wave's corners at time t (ns), for x = 0."""
    level = wave[0][2]
    for a, b, value in wave:
        if a <= t:
            level = value
    return level


@pytest.mark.parametrize("table, captured, stays", [("rise_constraint", 1, False), ("rise_constraint", 0, False),
                                                    ("fall_constraint", 1, True), ("fall_constraint", 0, True)])
def test_data_enable_setup_states(kit_liberty, table, captured, stays):
    spec = load(CELLS / "edfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "DE_setup_rising")
    s = C.scenario(spec, c, table, 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
    clock_edge = s.waves["CLK"][-1][0]
    # at the measured edge D holds the captured level only where DE then picks it
    d_at_edge = _levels_at(s.waves["D"], clock_edge)
    if stays:
        assert s.stay[0] == captured and d_at_edge == 1 - captured
    else:
        assert s.cross[0] == ("rise" if captured else "fall") and d_at_edge == captured


def test_data_enable_flows_search_both_captured_levels():
    spec = load(CELLS / "edfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "DE_hold_rising")
    assert [state["captured"] for state in c.states] == [0, 1]


@pytest.mark.parametrize("table, captured", [("rise_constraint", 1), ("fall_constraint", 0)])
def test_scan_enable_setup_picks_scan_data_when_rising(kit_liberty, table, captured):
    spec = load(CELLS / "sdfxtp_1.toml")
    c = next(c for c in spec.constraints if c.name == "SCE_setup_rising")
    s = C.scenario(spec, c, table, 0.01, 0.01, kit_liberty.thresholds, {"captured": captured})
    edge = s.waves["CLK"][-1][0]
    picked = "SCD" if table == "rise_constraint" else "D"
    other = "D" if picked == "SCD" else "SCD"
    assert _levels_at(s.waves[picked], edge) == captured and _levels_at(s.waves[other], edge) == 1 - captured


@pytest.mark.parametrize("kind, table, rule", [("setup", "rise_constraint", "cross"), ("hold", "fall_constraint", "stay")])
def test_latch_data_against_the_closing_enable(kit_liberty, kind, table, rule):
    spec = load(CELLS / "dlxtn_1.toml")
    c = next(c for c in spec.constraints if c.name == f"D_{kind}_rising")
    s = C.scenario(spec, c, table, 0.01, 0.01, kit_liberty.thresholds)
    # GATE_N rises to close the latch
    assert [level for _, _, level in s.waves["GATE_N"]][-2:] == [0, 1]
    if rule == "cross":
        assert s.cross[1] == "D" and s.cross[4] == -1
    else:
        assert s.stay[0] == 1


def test_bracket_widens_downwards_when_both_ends_pass(tmp_path):
    # the guess lies 400 ps above the boundary, so both first ends pass and the bracket must widen down
    result, item = _search(tmp_path, ["tanh((x + 250e-12) / 20e-12)"], 0.15)
    assert _values(result)[0] == pytest.approx(-0.25, abs=C.TOLERANCE_PS * 1e-3)


def test_bracket_widens_upwards_when_both_ends_fail(tmp_path):
    result, item = _search(tmp_path, ["tanh((x - 450e-12) / 20e-12)"], 0.0)
    assert _values(result)[0] == pytest.approx(0.45, abs=C.TOLERANCE_PS * 1e-3)


# ---------------------------------------------------------------------------
# the design review's R1 case against the committed library
# ---------------------------------------------------------------------------

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "tt_025C_1v80" / "uvula_ladder__tt_025C_1v80.lib"


@pytest.mark.xfail(strict=True, raises=KeyError,
                   reason="the table misses its refinement bound and is left out of the library; listed in "
                          "signoff/pending as miss:dfrtp_2:D_setup_rising:rise_constraint")
def test_r1_setup_between_grid_points(tmp_path, dfrtp, kit, kit_liberty, corner):
    """dfrtp_2 D setup at CLK slew 0.255 ns and D slew 0.01 ns: the written table against a direct search."""
    index_1, index_2, values = bench.read_tables(LIBRARY, [dfrtp.cell])[
        (dfrtp.cell, "D", "CLK", "setup_rising", "rise_constraint")]
    stated = lookup(index_1, index_2, values, 0.255, 0.01)
    c = next(c for c in dfrtp.constraints if c.name == "D_setup_rising")
    point = C.Point(0.255, 0.01)
    item = C.table_session(dfrtp, c, "rise_constraint", corner, kit, kit_liberty.thresholds, [point], "r1")
    spice.run(item, tmp_path)
    direct = C.table_values(dfrtp, c, "rise_constraint", item)[(0.255, 0.01)]["rise_constraint"]
    # the 3 by 3 kit grid alone misses here by about 12 ps (design review R1)
    assert abs(stated - direct) <= max(0.05 * abs(direct), 0.002), (stated, direct)


def test_points_snake_through_the_grid():
    points = {(0.5, 0.01), (0.01, 0.5), (0.01, 0.01), (0.5, 0.5), (1.5, 0.01), (1.5, 0.5)}
    assert C.snake(points) == [(0.01, 0.01), (0.01, 0.5), (0.5, 0.5), (0.5, 0.01), (1.5, 0.01), (1.5, 0.5)]
    assert C.snake({(0.5, None), (0.01, None)}) == [(0.01, None), (0.5, None)]


def test_pulse_floor_reached_after_widening(tmp_path):
    # the guess lies above the floor, so the bracket widens below it and the floor itself must be simulated
    result, item = _search(tmp_path, ["1 + 0 * x"], 0.35, x_min_ns=0.2227, x_max_ns=3.0, floor=True)
    assert _values(result)[0] == pytest.approx(0.2227, abs=1e-9)
    # one run above the floor, then the floor itself
    assert item.values["p0_runs"] == 2


def test_listed_misses_read_the_pending_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# key reason\nmiss:dfrtp_2:D_setup_rising:rise_constraint  misses its bound\n\n"
                       "cells:x  not built\n")
    assert bench.listed_misses(pending) == {"miss:dfrtp_2:D_setup_rising:rise_constraint", "cells:x"}
    assert bench.listed_misses(tmp_path / "none") == set()
