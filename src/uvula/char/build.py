# ---------------------------------------------------------------------------
# build.py: characterise cells at a corner and write Liberty
# ---------------------------------------------------------------------------

import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import count
from pathlib import Path

import numpy as np

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.lef import cell_size
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit
from ..liberty import ecsm, writer
from ..spice.pool import Runner
from ..spice.session import SpiceError
from . import capacitance, constraint, delay, energy, leakage
from .refine import refine
from .spec import load

CHUNK = 40       # table points per session, so that one arc can use several cores


def _chunks(points, size=CHUNK):
    parts = max(1, -(-len(points) // size))
    step = -(-len(points) // parts)
    return [points[i:i + step] for i in range(0, len(points), step)]


def arc_flow(spec, arc, corner, kit, thresholds, index_1, index_2, runner, fixed=False):
    """Every side state of one arc over the kit grid and its refinement; one table group per state."""
    base = f"{corner.name}__{spec.short}__{arc.name}"
    numbers = count()
    flags, runs = [], [0]

    # one grid for all states: a midpoint joins its axis where any state's table misses
    def simulate(points):
        chunks = _chunks(list(points))
        sessions = [(k, delay.point_session(spec, arc, state, corner, kit, thresholds, chunk,
                                            f"{base}__s{k}__{next(numbers)}"))
                    for k, state in enumerate(arc.states) for chunk in chunks]
        runner.run_many([session for _, session in sessions])
        runs[0] += len(points) * len(arc.states)
        merged = {p: {} for p in points}
        for k, session in sessions:
            values, found = delay.point_values(spec, arc, arc.states[k], corner, session, thresholds)
            flags.extend(found)
            for p, tables in values.items():
                merged[p].update({(k, table): value for table, value in tables.items()})
        return merged

    checked = [(k, table) for k in range(len(arc.states)) for table in arc.tables]
    refined = refine(index_1, index_2, simulate, checked, fixed=fixed)

    # energy follows the grid that the delay and transition tables decided
    groups = [delay.StateGroup(state, {t: refined.table((k, t)) for t in arc.tables},
                               {edge: refined.table((k, f"energy_{edge}")) for edge in arc.edges},
                               {edge: refined.table((k, f"window_{edge}")) for edge in arc.edges},
                               {edge: np.stack([refined.table((k, delay.ecsm_name(edge, j)))
                                                for j in range(len(delay.FRACTIONS))], axis=-1)
                                for edge in arc.edges})
              for k, state in enumerate(arc.states)]
    result = delay.ArcResult(spec.cell, arc, refined.index_1, refined.index_2, groups, flags)
    several = len(arc.states) > 1
    result.refinement = {
        "kit_points": [len(index_1), len(index_2)], "points": [len(refined.index_1), len(refined.index_2)],
        "added_slews": refined.added_1, "added_loads": refined.added_2, "simulated": refined.simulated,
        "runs": runs[0],
        "passed": refined.passed,
        "groups": [
            {"state": state.describe(), "when": state.when if several else None,
             "sdf_cond": state.sdf_cond if several else None,
             "passed": all(m.ratio <= 1.0 for (n, _), m in refined.worst.items() if n == k),
             "worst": {t: {"ratio": m.ratio, "error_ps": m.error_ns * 1e3, "slew": m.point[0], "load": m.point[1]}
                       for (n, t), m in refined.worst.items() if n == k}}
            for k, state in enumerate(arc.states)],
    }
    return result


def miss_key(cell, *items):
    """The signoff/pending key a miss must stand under."""
    return ":".join(["miss", cell.removeprefix("sky130_fd_sc_hd__"), *items])


def miss_of(result, corner_name):
    """None for an arc whose refined grid holds its bound, else the line that lists it as a miss.

    An arc with several side states is left out whole when any group misses, because a partial set of
    when groups would let a timing tool miss the slow state; the line names the worst group."""
    groups = result.refinement["groups"]
    if result.refinement["passed"] and all(group["passed"] for group in groups):
        return None
    misses = [(worst["ratio"], -k, table, worst, group) for k, group in enumerate(groups)
              for table, worst in group["worst"].items()]
    if not misses:
        return (f"{miss_key(result.cell, result.arc.name)}  {result.cell} {result.arc.name} at {corner_name}: "
                "no midpoint was checked; left out of the library")
    _, _, table, worst, group = max(misses, key=lambda miss: miss[:2])
    which = table if group["when"] is None else f"{table} of the group when {group['when']}"
    tail = "left out of the library" if len(groups) == 1 else \
        f"left out of the library with all {len(groups)} groups of the arc"
    return (f"{miss_key(result.cell, result.arc.name)}  "
            f"{result.cell} {result.arc.name} at {corner_name}: {which} misses its bound by {worst['ratio']:.2f} "
            f"times ({worst['error_ps']:.2f} ps at slew {worst['slew']:g} ns, load {worst['load']:g} pF) after "
            f"refinement; {tail}")


def characterise(spec_paths, corner_name, build="build", workers=None, kit=None, out=None, plans=None):
    """Characterises each cell at one corner; writes one fragment per cell under build/cells/CORNER.

    `plans` ({cell: sample.Plan}) puts each table on its committed grid without refinement, and passes
    over the tables that the pending list names as misses."""
    corner = find_corner(corner_name)
    kit = kit or Kit()
    specs = [load(path) for path in spec_paths]
    kitlib = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs])
    thresholds = kitlib.thresholds
    build = Path(build)
    runner = Runner(build / "run", workers, **({"out": out} if out else {}))
    tasks = []
    for spec in specs:
        plan = None if plans is None else plans[spec.cell]
        grids = []
        for arc in spec.arcs:
            index_1, index_2 = kitlib.grid(spec.cell, arc.pin, arc.related_pin, arc.timing_type, arc.tables[0])
            grids.append(index_1)
            if plan is None:
                tasks.append(("arc", spec, arc, index_1, index_2))
            elif ("arc", arc.name) in plan.grids:
                tasks.append(("arc", spec, arc, *plan.grids[("arc", arc.name)]))
        middle = grids[0][len(grids[0]) // 2]
        for s in capacitance.capacitance_sessions(spec, corner, kit, thresholds, middle):
            tasks.append(("cap", spec, s, None, None))
        tasks.append(("leak", spec, leakage.leakage_session(spec, corner, kit, thresholds), None, None))
        slews = {pin: next((g for arc, g in zip(spec.arcs, grids) if arc.related_pin == pin), grids[0])
                 for pin in spec.inputs()}
        tasks.append(("pins", spec, energy.pin_energy_session(spec, corner, kit, thresholds, slews), None, None))
        for c in spec.constraints:
            for table in c.tables:
                if plan is not None:
                    if ("con", c.name, table) in plan.grids:
                        tasks.append(("con", spec, (c, table), *plan.grids[("con", c.name, table)]))
                    continue
                index_1, index_2 = kitlib.grid(spec.cell, c.pin, c.related_pin, c.timing_type, table,
                                               one_axis=c.kind == "pulse")
                tasks.append(("con", spec, (c, table), index_1, index_2))
    unit_watts = leakage.power_unit(kitlib.value("leakage_power_unit"))

    def run(task):
        kind, spec, item, index_1, index_2 = task
        fixed = plans is not None
        if kind == "arc":
            return arc_flow(spec, item, corner, kit, thresholds, index_1, index_2, runner, fixed=fixed)
        if kind == "con":
            # an unresolved search leaves its table out and is listed, so the other tables still finish
            try:
                return constraint.constraint_flow(spec, *item, corner, kit, thresholds, index_1, index_2, runner,
                                                  fixed=fixed)
            except SpiceError as error:
                if runner.failed.is_set():
                    raise
                return constraint.Unresolved(spec.cell, *item, str(error))
        runner.run_many([item])
        if kind == "leak":
            return leakage.leakage_result(spec, corner, item, unit_watts)
        if kind == "pins":
            return item
        return capacitance.capacitance_result(spec, corner, item)

    started = time.monotonic()
    # arcs first, since they take longest
    with ThreadPoolExecutor(max_workers=len(tasks)) as executor:
        futures = [executor.submit(run, task) for task in tasks]
        errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        real = [e for e in errors if not isinstance(e, RuntimeError)]
        raise (real or errors)[0]
    results = [f.result() for f in futures]
    wall = time.monotonic() - started

    fragments, sidecars, misses = {}, {}, []
    summary = {"corner": corner.name, "wall_seconds": round(wall, 1),
               "cpu_seconds": round(runner.cpu_seconds, 1), "sessions": len(runner.sessions), "arcs": []}
    folder = build / "cells" / corner.name
    for spec in specs:
        arcs, caps, found, constraints = [], {}, {}, []
        for task, result in zip(tasks, results):
            if task[1] is not spec:
                continue
            if task[0] == "con" and isinstance(result, constraint.Unresolved):
                misses.append(f"{miss_key(spec.cell, result.constraint.name, result.table)}  {result.reason}; "
                              "left out of the library")
                continue
            if task[0] == "con":
                summary.setdefault("constraints", []).append(
                    {"cell": spec.cell, "constraint": result.constraint.name, "table": result.table,
                     "index_1": list(result.index_1), "index_2": None if result.index_2 is None else list(result.index_2),
                     **result.refinement})
                if result.refinement["passed"]:
                    constraints.append(result)
                else:
                    table, worst = max(result.refinement["worst"].items(), key=lambda item: item[1]["ratio"])
                    misses.append(f"{miss_key(spec.cell, result.constraint.name, result.table)}  "
                                  f"{spec.cell} {result.constraint.name} {result.table} at {corner.name}: misses its "
                                  f"bound by {worst['ratio']:.2f} times ({worst['error_ps']:.2f} ps) after "
                                  "refinement; left out of the library")
                continue
            if task[0] in ("leak", "pins"):
                found[task[0]] = result
                continue
            if task[0] == "cap":
                caps[result.pin] = result
                continue
            summary["arcs"].append({"cell": spec.cell, "arc": result.arc.name, **result.refinement})
            miss = miss_of(result, corner.name)
            if miss is None:
                arcs.append(result)
            else:
                misses.append(miss)
        # leakage over each energy window is taken off at the cell's mean leakage
        leaking = found["leak"].mean * unit_watts
        power = energy.CellPower(found["leak"], energy.pin_energy_result(spec, corner, found["pins"], thresholds,
                                                                         leaking),
                                 {r.arc.name: energy.arc_energy(r, leaking) for r in arcs})
        summary.setdefault("leakage", {})[spec.cell] = dict(found["leak"].states)
        width, height = cell_size(kit.lef, spec.cell)
        text = "\n".join(writer.cell_lines(spec, width * height, arcs, caps, power, constraints)) + "\n"
        writer.write_atomic(folder / f"{spec.cell}.lib", text)
        # a cell whose every arc is left out has no waveforms, so no sidecar
        (folder / f"{spec.cell}.ecsm").unlink(missing_ok=True)
        if arcs:
            waves = ecsm.sidecar_text(spec.cell, corner, kitlib.copied_header(), arcs, delay.FRACTIONS)
            writer.write_atomic(folder / f"{spec.cell}.ecsm", waves)
            sidecars[spec.cell] = waves
        flags = [flag for result in arcs for flag in result.flags]
        writer.write_atomic(folder / f"{spec.cell}.flags", "\n".join(flags) + ("\n" if flags else ""))
        for flag in flags:
            print(f"flag: {flag}")
        fragments[spec.cell] = text
    for miss in misses:
        print(f"miss: {miss}")
    writer.write_atomic(folder / "misses.txt", "\n".join(misses) + ("\n" if misses else ""))
    summary["jobs"] = [{"label": s.label, "cpu_seconds": round(s.cpu_seconds, 2),
                        "points": len(s.points) if hasattr(s, "points") else
                        len({name.split("_", 1)[0] for name in s.expected}),
                        **({"kind": s.kind, "transients": s.transients} if hasattr(s, "transients") else {})}
                       for s in runner.sessions]
    writer.write_atomic(folder / "summary.json", json.dumps(summary, indent=1) + "\n")
    return fragments, sidecars, kitlib, corner


def merge(corner, kitlib, fragments, build="build", base=None, sidecars=None):
    """Writes the corner's library: cells of `base` (if given) with fresh fragments in their place, and
    each fresh cell's ECSM sidecar beside it."""
    target = Path(build) / "lib" / corner.name / f"uvula_ladder__{corner.name}.lib"
    cells = {}
    if base is not None and Path(base).is_file():
        cells.update(writer.split_cells(Path(base).read_text()))
    cells.update(fragments)
    # the variant for reading after the kit's library is derived before either file is written
    for path, text in writer.library_files(target, writer.library_text(kitlib, corner, cells)):
        writer.write_atomic(path, text)
    if base is None:
        # a full build leaves no sidecar of a cell it did not characterise
        shutil.rmtree(target.parent / "ecsm", ignore_errors=True)
    sidecars = sidecars or {}
    for cell in fragments:
        # a fresh cell without waveforms keeps no sidecar from before
        if cell not in sidecars:
            ecsm.sidecar_path(build, corner.name, cell).unlink(missing_ok=True)
    for cell, text in sidecars.items():
        writer.write_atomic(ecsm.sidecar_path(build, corner.name, cell), text)
    return target


def copy_committed(committed="lib", build="build"):
    """Starts build/lib from the committed libraries."""
    source, target = Path(committed), Path(build) / "lib"
    if target.exists():
        shutil.rmtree(target)
    if source.is_dir():
        shutil.copytree(source, target)
