# ---------------------------------------------------------------------------
# conftest.py: shared fixtures of the unit tests
# ---------------------------------------------------------------------------

import stat
from pathlib import Path

import pytest

from uvula.corners import CORNERS
from uvula.kit.liberty import KitLiberty, Thresholds
from uvula.kit.paths import Kit

UNIT  = Path(__file__).resolve().parent / "cases" / "unit"
CELLS = ("sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dlclkp_1")


# ---------------------------------------------------------------------------
# kit
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit():
    # no fallback root: a run without PDK_ROOT must fail, not skip
    return Kit()


@pytest.fixture(scope="session")
def kit_liberty(kit):
    return KitLiberty(kit.liberty("tt_025C_1v80"), CELLS)


@pytest.fixture(scope="session")
def corner():
    return CORNERS["tt_025C_1v80"]


@pytest.fixture
def thresholds():
    """Thresholds with 50% delay points and the given slew points and derate."""
    def make(lower_rise=20.0, upper_rise=80.0, lower_fall=20.0, upper_fall=80.0, derate=1.0):
        return Thresholds(50.0, 50.0, 50.0, 50.0, lower_rise, lower_fall, upper_rise, upper_fall, derate)
    return make


# ---------------------------------------------------------------------------
# hand inputs
# ---------------------------------------------------------------------------

@pytest.fixture
def variant(tmp_path):
    """A copy of a tests/cases/unit file with one exact text swapped."""
    def make(name, old, new):
        text = (UNIT / name).read_text()
        assert old in text, f"{old!r} not in {name}"
        path = tmp_path / name
        path.write_text(text.replace(old, new, 1))
        return path
    return make


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A shell script standing in for ngspice, found through UVULA_NGSPICE."""
    def make(body):
        path = tmp_path / "fake_ngspice"
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
        monkeypatch.setenv("UVULA_NGSPICE", str(path))
        return path
    return make


@pytest.fixture
def real_ngspice(monkeypatch):
    # the tests that run ngspice itself must not pick up a caller's stand-in
    monkeypatch.delenv("UVULA_NGSPICE", raising=False)
