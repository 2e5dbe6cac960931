# ---------------------------------------------------------------------------
# test_generator_paths.py: paths in a generated file's command line
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

from uvula.liberty import writer

TOP = Path(subprocess.run(["git", "rev-parse", "--show-toplevel"], capture_output=True, text=True,
                          cwd=Path(__file__).parent, check=True).stdout.strip())
MODULE = str(TOP / "src/uvula/__main__.py")


def _command(monkeypatch, *words):
    monkeypatch.setattr(sys, "argv", [MODULE, *words])
    line = next(line for line in writer.generator_comment("x").splitlines() if "command:" in line)
    return line.split("command:", 1)[1].strip()


def test_build_folder_inside_the_project_is_relative(monkeypatch):
    command = _command(monkeypatch, "-j", "6", "--build", str(TOP / "build"), "merge", "tt_125C_1v80")
    assert command == "python -m uvula -j 6 --build build merge tt_125C_1v80"


def test_option_with_equals_is_relative(monkeypatch):
    assert _command(monkeypatch, f"--build={TOP}/build/deep", "sample") == "python -m uvula --build=build/deep sample"


def test_path_outside_the_project_is_relative_to_it(monkeypatch):
    outside = TOP.parent / "elsewhere" / "build"
    command = _command(monkeypatch, "--build", str(outside), "sample")
    assert command == "python -m uvula --build ../elsewhere/build sample"
    assert str(TOP) not in command


def test_relative_words_are_kept(monkeypatch):
    command = _command(monkeypatch, "--build", "build", "cell", "tt_025C_1v80", "cells/dfrtp_2.toml")
    assert command == "python -m uvula --build build cell tt_025C_1v80 cells/dfrtp_2.toml"

