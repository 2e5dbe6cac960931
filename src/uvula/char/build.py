# ---------------------------------------------------------------------------
# build.py: characterise cells at a corner and write Liberty
# ---------------------------------------------------------------------------

import json
import re
import shutil
import time
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.lef import cell_size
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit
from ..liberty import writer
from ..spice import pool, session as spice
from . import capacitance, delay
from .spec import load


def _job(item, run_root):
    def job():
        return spice.run(item, run_root)
    job.label = item.label
    return job


def characterise(spec_paths, corner_name, build="build", workers=None, kit=None, out=None):
    """Characterises each cell at one corner; writes one fragment per cell under build/cells/CORNER."""
    corner = find_corner(corner_name)
    kit = kit or Kit()
    specs = [load(path) for path in spec_paths]
    kitlib = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs])
    thresholds = kitlib.thresholds
    build = Path(build)
    run_root = build / "run"
    sessions, plans = [], []
    for spec in specs:
        grids = []
        for arc in spec.arcs:
            index_1, index_2 = kitlib.grid(spec.cell, arc.pin, arc.related_pin, arc.timing_type, arc.tables[0])
            session = delay.arc_session(spec, arc, corner, kit, thresholds, index_1, index_2)
            sessions.append(session)
            plans.append(("arc", spec, arc, index_1, index_2, session))
            grids.append(index_1)
        middle = grids[0][len(grids[0]) // 2]
        for session in capacitance.capacitance_sessions(spec, corner, kit, thresholds, middle):
            sessions.append(session)
            plans.append(("cap", spec, None, None, None, session))
    started = time.monotonic()
    pool.run_all([_job(s, run_root) for s in sessions], workers, **({"out": out} if out else {}))
    wall = time.monotonic() - started
    fragments = {}
    summary = {"corner": corner.name, "wall_seconds": wall, "jobs": []}
    for spec in specs:
        arcs = [delay.arc_result(spec, arc, corner, i1, i2, s, thresholds)
                for kind, sp, arc, i1, i2, s in plans if kind == "arc" and sp is spec]
        caps = {}
        for kind, sp, _, _, _, s in plans:
            if kind == "cap" and sp is spec:
                result = capacitance.capacitance_result(spec, corner, s)
                caps[result.pin] = result
        width, height = cell_size(kit.lef, spec.cell)
        text = "\n".join(writer.cell_lines(spec, width * height, arcs, caps)) + "\n"
        folder = build / "cells" / corner.name
        writer.write_atomic(folder / f"{spec.cell}.lib", text)
        flags = [flag for result in arcs for flag in result.flags]
        writer.write_atomic(folder / f"{spec.cell}.flags", "\n".join(flags) + ("\n" if flags else ""))
        for flag in flags:
            print(f"flag: {flag}")
        fragments[spec.cell] = text
    for s in sessions:
        points = len({re.match(r"(p\d+_\d+|s\d+)_", name)[1] for name in s.expected})
        summary["jobs"].append({"label": s.label, "cpu_seconds": round(s.cpu_seconds, 2), "points": points})
    summary["cpu_seconds"] = round(sum(s.cpu_seconds for s in sessions), 2)
    writer.write_atomic(build / "cells" / corner.name / "summary.json", json.dumps(summary, indent=1) + "\n")
    return fragments, kitlib, corner


def merge(corner, kitlib, fragments, build="build", base=None):
    """Writes the corner's library: cells of `base` (if given) with fresh fragments in their place."""
    target = Path(build) / "lib" / corner.name / f"uvula_ladder__{corner.name}.lib"
    cells = {}
    if base is not None and Path(base).is_file():
        cells.update(writer.split_cells(Path(base).read_text()))
    cells.update(fragments)
    writer.write_atomic(target, writer.library_text(kitlib, corner, cells))
    return target


def copy_committed(committed="lib", build="build"):
    """Starts build/lib from the committed libraries."""
    source, target = Path(committed), Path(build) / "lib"
    if target.exists():
        shutil.rmtree(target)
    if source.is_dir():
        shutil.copytree(source, target)
