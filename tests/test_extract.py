# ---------------------------------------------------------------------------
# test_extract.py: extraction one cell at a time, and the kit reader
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uvula.kit.paths import Kit, KitError

ROOT  = Path(__file__).resolve().parents[1]
GATE  = "sky130_fd_sc_hd__dlclkp_1"
WRONG = "sky130_fd_sc_hd__nokit"


def project_copy(tmp_path, pending_rows=()):
    """A folder holding the signoff configuration and a pending list, as the project root."""
    (tmp_path / "signoff").mkdir()
    for name in ("uvula.toml", "uvula.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    (tmp_path / "signoff" / "pending").write_text("".join(f"{row}\n" for row in pending_rows))
    return tmp_path


def run_extract(folder, *cells):
    return subprocess.run([sys.executable, "-m", "uvula", "extract", "--to", "out", *cells], cwd=folder,
                          capture_output=True, text=True, timeout=600)


def test_unknown_cell_fails_alone(tmp_path):
    folder = project_copy(tmp_path)
    run = run_extract(folder, WRONG, GATE)
    assert run.returncode == 1
    assert f"{WRONG} was not extracted" in run.stderr
    assert "extract:nokit" in run.stderr
    # the good cell after it is still written
    written = (folder / "out" / f"{GATE}.spice").read_text()
    assert f".subckt {GATE} " in written
    assert not (folder / "out" / f"{WRONG}.spice").exists()


def test_listed_cell_is_left_out(tmp_path):
    folder = project_copy(tmp_path, ["extract:nokit   Magic cannot match it"])
    run = run_extract(folder, WRONG)
    assert run.returncode == 0, run.stderr
    assert f"extract: {WRONG} failed" in run.stdout


def test_stale_netlist_is_removed_on_failure(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "out").mkdir()
    (folder / "out" / f"{WRONG}.spice").write_text(f".subckt {WRONG} A Y\n.ends\n")
    assert run_extract(folder, WRONG).returncode == 1
    assert not (folder / "out" / f"{WRONG}.spice").exists()


def test_missing_extracted_netlist_fails(tmp_path):
    kit = Kit(extracted=tmp_path)
    with pytest.raises(KitError, match=r"extracted netlist missing: .*sky130_fd_sc_hd__dfrtp_2\.spice"):
        kit.netlist("sky130_fd_sc_hd__dfrtp_2")


def test_extracted_netlist_is_the_build_folder(kit):
    path = kit.netlist(GATE)
    # pytest runs from the project root, where make extract writes
    assert path == (Path("build") / "extracted" / f"{GATE}.spice").resolve()
    assert "extracted by Magic" in path.read_text().splitlines()[0]
