# ---------------------------------------------------------------------------
# test_cli.py: bad input stops the command line before it writes
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from uvula import cli
from uvula.kit.paths import Kit, KitError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


def _fails(argv, capsys, *phrases):
    assert cli.main(argv) == 1
    error = capsys.readouterr().err
    for phrase in phrases:
        assert phrase in error, error
    return error


def _fake_kit(root, liberty_text):
    """A kit tree whose files exist; the Liberty file holds the given text."""
    real = Kit()
    top = root / "sky130A"
    models = top / "libs.tech/combined/sky130.lib.spice"
    lef = top / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    liberty = top / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    for path in (models, lef, liberty):
        path.parent.mkdir(parents=True, exist_ok=True)
    models.write_text("* models\n")
    shutil.copy(real.lef, lef)
    liberty.write_text(liberty_text)
    return root


# ---------------------------------------------------------------------------
# sample: the kit and the committed libraries before build/lib
# ---------------------------------------------------------------------------

def test_sample_with_a_missing_kit_writes_nothing(project, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    build = tmp_path / "build"
    _fails(["--build", str(build), "sample"], capsys, "kit missing", "nokit")
    assert not build.exists()


def test_sample_without_pdk_root_writes_nothing(project, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    build = tmp_path / "build"
    _fails(["--build", str(build), "sample"], capsys, "PDK_ROOT is not set")
    assert not build.exists()


def test_sample_with_a_garbled_kit_liberty_writes_nothing(project, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path / "pdk", "library (cut) {\n  time_unit : ")))
    build = tmp_path / "build"
    _fails(["--build", str(build), "sample"], capsys, "sky130_fd_sc_hd__tt_025C_1v80.lib", "not a Liberty library")
    assert not build.exists()


def test_sample_with_empty_models_writes_nothing(project, tmp_path, monkeypatch, capsys):
    root = _fake_kit(tmp_path / "pdk", Kit().liberty("tt_025C_1v80").read_text())
    (root / "sky130A/libs.tech/combined/sky130.lib.spice").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root))
    build = tmp_path / "build"
    _fails(["--build", str(build), "sample"], capsys, "sky130.lib.spice: empty")
    assert not build.exists()


def test_sample_with_a_missing_netlist_writes_nothing(project, tmp_path, monkeypatch, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(Kit().netlist("sky130_fd_sc_hd__dfrtp_2"), extracted)
    monkeypatch.setenv("UVULA_EXTRACTED", str(extracted))
    build = tmp_path / "build"
    _fails(["--build", str(build), "sample"], capsys, "extracted netlist missing",
           "sky130_fd_sc_hd__dlclkp_1.spice")
    assert not build.exists()


def test_sample_inputs_pass_on_the_kit(project):
    groups = {}
    for spec, corner_name in cli.SAMPLE:
        groups.setdefault(corner_name, []).append(spec)
    cli._check_inputs(groups, committed="lib")


def test_sample_without_a_committed_library_fails(project, tmp_path):
    with pytest.raises(cli.SampleError, match="committed library missing"):
        cli._check_inputs({"tt_125C_1v80": ["cells/dlclkp_1.toml"]}, committed=tmp_path / "lib")


def test_cell_with_an_unknown_corner_writes_nothing(project, tmp_path, capsys):
    build = tmp_path / "build"
    _fails(["--build", str(build), "cell", "tt_999C_1v80", "cells/dfrtp_2.toml"], capsys,
           "unknown corner 'tt_999C_1v80'", "tt_025C_1v80, tt_125C_1v80")
    assert not build.exists()


def test_kit_missing_is_a_kit_error(project, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="kit missing"):
        cli._check_inputs({"tt_025C_1v80": ["cells/dfrtp_2.toml"]})


# ---------------------------------------------------------------------------
# merge and playback: the corner before its folder
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", ["tt_999C_1v80", "tt_025C_1v8", ""])
def test_merge_names_an_unknown_corner(project, tmp_path, capsys, corner_name):
    build = tmp_path / "build"
    error = _fails(["--build", str(build), "merge", corner_name], capsys,
                   f"unknown corner {corner_name!r}", "known: tt_025C_1v80, tt_125C_1v80")
    assert "cells" not in error
    assert not build.exists()


@pytest.mark.parametrize("corner_name", ["tt_999C_1v80", "TT_025C_1V80"])
def test_playback_names_an_unknown_corner(project, tmp_path, capsys, corner_name):
    build = tmp_path / "build"
    error = _fails(["--build", str(build), "playback", corner_name, "cells/dfrtp_2.toml"], capsys,
                   f"unknown corner {corner_name!r}", "known: tt_025C_1v80, tt_125C_1v80")
    assert "ecsm" not in error
    assert not build.exists()


def test_merge_of_a_known_corner_without_fragments_names_the_folder(project, tmp_path, capsys):
    build = tmp_path / "build"
    _fails(["--build", str(build), "merge", "tt_125C_1v80"], capsys, "cells/tt_125C_1v80", "no cell fragments")
    assert not build.exists()


def test_playback_of_a_known_corner_without_sidecars_fails(project, tmp_path, capsys):
    build = tmp_path / "build"
    _fails(["--build", str(build), "playback", "tt_025C_1v80", "cells/dfrtp_2.toml"], capsys, "dfrtp_2")
    assert not (build / "cells").exists()


# ---------------------------------------------------------------------------
# rewrite and beside-kit
# ---------------------------------------------------------------------------

COMMITTED = ROOT / "lib" / "tt_025C_1v80" / "uvula_ladder__tt_025C_1v80.lib"
VARIANT   = ROOT / "lib" / "tt_025C_1v80" / "beside_kit" / "uvula_ladder__tt_025C_1v80.lib"


@pytest.mark.parametrize("command", ["rewrite", "beside-kit"])
def test_library_commands_need_a_library(command, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main([command])
    assert stopped.value.code == 2
    assert "the following arguments are required: libraries" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["rewrite", "beside-kit"])
def test_library_commands_with_a_missing_library_fail(command, tmp_path, capsys):
    _fails([command, str(tmp_path / "nokit.lib")], capsys, "nokit.lib: cannot read")


def test_rewrite_writes_the_library_and_its_variant(tmp_path, capsys):
    path = tmp_path / COMMITTED.name
    path.write_text(COMMITTED.read_text())
    assert cli.main(["rewrite", str(path)]) == 0
    variant = tmp_path / "beside_kit" / COMMITTED.name
    assert capsys.readouterr().out == f"wrote {path}\nwrote {variant}\n"
    assert variant.read_text().split("*/", 1)[1] == VARIANT.read_text().split("*/", 1)[1]


def test_rewrite_refuses_a_variant(tmp_path, capsys):
    variant = tmp_path / "beside_kit" / COMMITTED.name
    variant.parent.mkdir()
    variant.write_text(VARIANT.read_text())
    _fails(["rewrite", str(variant)], capsys, "the variant for reading after the kit's own library")
    assert variant.read_text() == VARIANT.read_text()


def test_rewrite_takes_a_library_named_like_an_option(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _fails(["rewrite", "--", "--nokit.lib"], capsys, "--nokit.lib: cannot read")


def test_beside_kit_passes_the_committed_variant(capsys):
    assert cli.main(["beside-kit", str(VARIANT)]) == 0
    assert capsys.readouterr().out.splitlines()[0].endswith(": 124 values of the six cells, 0 warnings, 0 failures")


def test_beside_kit_fails_the_main_library(capsys):
    assert cli.main(["beside-kit", str(COMMITTED)]) == 1
    assert "22 warnings, 0 failures" in capsys.readouterr().out
