# ---------------------------------------------------------------------------
# test_drive_path_sdf.py: the timed path's SDF read by OpenSTA
# ---------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from uvula.corners import HEADER_TABLE, corner as find_corner
from uvula.drive import baseline, cases, model, path as timed, sdf
from uvula.kit.liberty import KitLiberty

PATH   = Path("trees/path_spine.toml")


@pytest.fixture(scope="module")
def timed_path(kit, tmp_path_factory):
    """{corner: (path case, model path, Setup, written SDF, Liberty)} with the real driver model."""
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
    path_case = timed.read(PATH)
    found = {}
    for corner_name in ("tt_025C_1v80", "tt_125C_1v80"):
        corner = find_corner(corner_name)
        folder = tmp_path_factory.mktemp(corner_name)
        built = timed.trees(path_case, corner_name, "lib", kit)
        modelled = timed.model_path(path_case, built, corner_name, "lib", thresholds, model)
        library = cases.library_path(corner_name, "lib")
        setup = baseline.setup(built["rise"], library, path_case.q_load, folder)
        written = sdf.write(folder / "path_spine.sdf", timed.sdf_path(path_case, modelled, setup.top),
                            voltage=corner.vdd, temperature=corner.temp, process=corner.process)
        found[corner_name] = (path_case, modelled, setup, written, library)
    return found


def test_the_sdf_sums_are_the_model_path(timed_path):
    path_case, modelled, setup, _, library = timed_path["tt_025C_1v80"]
    sums = sdf.arrivals(timed.sdf_path(path_case, modelled, setup.top))
    prediction = modelled.predictions["rise"]
    for sink in ("ff1", "ff8"):
        # by hand: the reduced model's arrival at the clock pin plus the flop's table at its slew and load
        arrival, slew = prediction.sinks[sink]
        flop = next(f for f in path_case.flops if f.sink == sink)
        for edge in ("rise", "fall"):
            stage = timed.flop_value(library, flop, f"cell_{edge}", slew, 0.015, PATH)
            assert sums[f"{sink}/Q"][edge] == pytest.approx(arrival + stage, abs=2e-6)
            assert modelled.flops[sink].q[edge] == pytest.approx(arrival + stage, abs=1e-12)
        assert sums[f"{sink}/CLK"]["rise"] == pytest.approx(arrival, abs=2e-6)


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_125C_1v80"])
def test_opensta_with_the_sdf_gives_the_model_path_within_1_ps(timed_path, corner_name):
    path_case, modelled, setup, written, library = timed_path[corner_name]
    result = timed.check_sdf(path_case, modelled, setup, written, library)
    assert result.passed, result.problems
    timed_by = result.arrivals(sdf.CALCULATOR)
    assert len(timed_by) == 17
    for pin, edges in timed.model_arrivals(path_case, modelled).items():
        for edge, value in edges.items():
            assert abs(timed_by[pin][edge] - value) <= 1e-3


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_125C_1v80"])
def test_every_view_of_the_path_is_read_without_warning(timed_path, corner_name):
    _, _, setup, written, library = timed_path[corner_name]
    result = baseline.check_views(library, setup.verilog, setup.top, [setup.spef], [written])
    assert result.passed, result.problems
    assert "read_views.tcl: done" in result.output


def test_a_swapped_flop_edge_is_caught(timed_path, tmp_path):
    path_case, modelled, setup, written, library = timed_path["tt_025C_1v80"]
    swapped = replace(modelled, flops=dict(modelled.flops))
    timing = swapped.flops["ff5"]
    swapped.flops["ff5"] = replace(timing, clock_to_q={"rise": timing.clock_to_q["fall"],
                                                       "fall": timing.clock_to_q["rise"]})
    bad = sdf.write(tmp_path / "swapped.sdf", timed.sdf_path(path_case, swapped, setup.top))
    result = timed.check_sdf(path_case, modelled, setup, bad, library)
    assert not result.passed
    assert {problem.split()[2] for problem in result.problems if problem.startswith("model path:")} == {"ff5/Q"}


def test_a_gate_delay_from_the_table_at_ceff_misses_the_model_path(timed_path, tmp_path):
    # the table at the settled Ceff lies a few ps from the model's own arrival at GCLK, which is why the SDF
    # carries the latter
    path_case, modelled, setup, written, library = timed_path["tt_025C_1v80"]
    own = timed.sdf_path(path_case, modelled, setup.top)
    gate = replace(own.gate, rise=modelled.gate_table["rise"], fall=modelled.gate_table["fall"])
    assert abs(gate.rise - own.gate.rise) > 1e-3 and abs(gate.fall - own.gate.fall) > 1e-3
    bad = sdf.write(tmp_path / "tabled.sdf", sdf.ClockPath(own.design, gate, own.sinks))
    result = timed.check_sdf(path_case, modelled, setup, bad, library)
    assert any(problem.startswith("model path: ff8/Q rise") for problem in result.problems)


def test_a_truncated_sdf_fails_the_view_check(timed_path, tmp_path):
    _, _, setup, written, library = timed_path["tt_025C_1v80"]
    cut = tmp_path / "cut.sdf"
    cut.write_text(written.read_text()[: len(written.read_text()) // 2])
    result = baseline.check_views(library, setup.verilog, setup.top, [setup.spef], [cut])
    assert not result.passed
