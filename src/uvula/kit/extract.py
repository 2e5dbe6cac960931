# ---------------------------------------------------------------------------
# extract.py: cell netlists from the kit's layouts
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from .paths import EXTRACTED, KitError

CONFIG  = "signoff/uvula.toml"
LOGS    = "build/signoff/extract"


def pending_keys(pending=Path("signoff/pending")):
    if not Path(pending).is_file():
        return set()
    return {line.split()[0] for line in Path(pending).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def extract_key(cell):
    """The signoff/pending row under which a cell that Magic cannot match is listed."""
    return f"extract:{cell.removeprefix('sky130_fd_sc_hd__')}"


def extract(cells, to=EXTRACTED, config=CONFIG, logs=LOGS, command="signoff"):
    """Runs `signoff extract` one cell at a time; returns {cell: reason} of the cells that failed."""
    if shutil.which(command) is None:
        raise KitError(f"{command} not found on PATH; it writes the extracted netlists")
    failed = {}
    for cell in cells:
        target = Path(to) / f"{cell}.spice"
        # a stale file must not pass for this run's
        target.unlink(missing_ok=True)
        run = subprocess.run([command, "extract", config, cell, "--out", str(Path(logs) / cell), "--to", str(to)],
                             capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        said = (run.stdout + run.stderr).strip().splitlines()
        if run.returncode != 0 or not target.is_file():
            failed[cell] = said[-1] if said else f"exit status {run.returncode}"
            print(f"extract: {cell} failed: {failed[cell]}", flush=True)
        else:
            print(f"extract: wrote {target}", flush=True)
    return failed
