# ---------------------------------------------------------------------------
# session.py: one ngspice batch run and its strict parser
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

# "name = value" as meas, print and echo write it
_LINE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|-?inf)(?![\w.+-])", re.I)


class SpiceError(Exception):
    pass


@dataclass
class Session:
    """One deck, the names it must print, and what each name means for messages."""
    label: str                      # run folder name under the run root
    deck: str                       # whole deck text
    expected: dict                  # name -> context ("cell arc point")
    cpu_seconds: float = 0.0
    values: dict = field(default_factory=dict)
    folder: Path | None = None
    precheck: object = None         # called with the log text and deck path before the names are read


def ngspice_command():
    command = os.environ.get("UVULA_NGSPICE", "ngspice")
    found = shutil.which(command)
    if found is None:
        raise SpiceError(f"ngspice not found (looked for {command!r} on PATH)")
    return found


def parse_output(text, expected, deck_path):
    """Values of every expected name; any missing or non-finite one stops the job."""
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            values.setdefault(match[1].lower(), match[2])
    result = {}
    for name, context in expected.items():
        raw = values.get(name.lower())
        if raw is None:
            reason = _error_for(text, name)
            raise SpiceError(f"{context}: measurement {name} missing{reason} (deck {deck_path})")
        number = float(raw)
        if not math.isfinite(number):
            raise SpiceError(f"{context}: measurement {name} = {raw} is not finite (deck {deck_path})")
        result[name.lower()] = number
    return result


def _error_for(text, name):
    for line in text.splitlines():
        if name.lower() in line.lower() and "error" in line.lower():
            return f" ({line.strip()})"
    for line in text.splitlines():
        if "error" in line.lower() or "timestep too small" in line.lower():
            return f" (first ngspice error: {line.strip()})"
    return ""


def run(session, run_root):
    """Runs one session in its own folder and fills session.values."""
    folder = Path(run_root) / session.label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(session.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    command = [ngspice_command(), "-b", "deck.sp"]
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    session.cpu_seconds = usage.ru_utime + usage.ru_stime
    session.folder = folder
    text = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{session.label}: ngspice exited with status {process.returncode}"
                         f"{_error_for(text, '#')} (deck {deck_path})")
    if session.precheck is not None:
        session.precheck(text, deck_path)
    session.values = parse_output(text, session.expected, deck_path)
    return session
