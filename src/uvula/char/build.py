# ---------------------------------------------------------------------------
# build.py: characterise cells at a corner and write Liberty
# ---------------------------------------------------------------------------

import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import count
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.lef import cell_size
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit
from ..liberty import writer
from ..spice.pool import Runner
from ..spice.session import SpiceError
from . import capacitance, constraint, delay, energy, leakage
from .refine import refine
from .spec import load
from .states import probe_points, slowest

CHUNK = 40       # table points per session, so that one arc can use several cores


def _chunks(points, size=CHUNK):
    parts = max(1, -(-len(points) // size))
    step = -(-len(points) // parts)
    return [points[i:i + step] for i in range(0, len(points), step)]


def _edge(table):
    return "rise" if "rise" in table else "fall"


def arc_flow(spec, arc, corner, kit, thresholds, index_1, index_2, runner):
    """Side-state choice, the kit grid and its refinement for one arc."""
    base = f"{corner.name}__{spec.short}__{arc.name}"
    numbers = count()
    flags, scores, seed, runs = [], {}, {}, [0]
    if len(arc.states) > 1:
        probes = probe_points(index_1, index_2)
        sessions = [delay.point_session(spec, arc, state, corner, kit, thresholds, probes, f"{base}__state{k}")
                    for k, state in enumerate(arc.states)]
        runner.run_many(sessions)
        runs[0] += len(probes) * len(sessions)
        results = [delay.point_values(spec, arc, state, corner, s, thresholds)[0]
                   for state, s in zip(arc.states, sessions)]
        choice, scores = slowest(results, arc.edges, probes)
        # the probe points of the chosen states start the grid, energies included
        seed = {p: {t: results[choice[_edge(t)]][p][t] for t in results[0][p]} for p in probes}
    else:
        choice = {edge: 0 for edge in arc.edges}

    def simulate(points):
        merged = {p: {} for p in points}
        for k in sorted(set(choice.values())):
            state = arc.states[k]
            sessions = [delay.point_session(spec, arc, state, corner, kit, thresholds, chunk,
                                            f"{base}__s{k}__{next(numbers)}") for chunk in _chunks(list(points))]
            runner.run_many(sessions)
            runs[0] += len(points)
            for s in sessions:
                values, found = delay.point_values(spec, arc, state, corner, s, thresholds)
                flags.extend(found)
                for p, tables in values.items():
                    for table, value in tables.items():
                        if choice[_edge(table)] == k:
                            merged[p][table] = value
        return merged

    refined = refine(index_1, index_2, simulate, arc.tables, known=seed)
    result = delay.ArcResult(spec.cell, arc, refined.index_1, refined.index_2,
                             {t: refined.table(t) for t in arc.tables}, flags)
    result.states = {edge: arc.states[k] for edge, k in choice.items()}
    # energy follows the grid that the delay and transition tables decided
    result.energy = {edge: refined.table(f"energy_{edge}") for edge in arc.edges}
    result.windows = {edge: refined.table(f"window_{edge}") for edge in arc.edges}
    result.refinement = {
        "kit_points": [len(index_1), len(index_2)], "points": [len(refined.index_1), len(refined.index_2)],
        "added_slews": refined.added_1, "added_loads": refined.added_2, "simulated": refined.simulated, "probes": [list(p) for p in seed],
        "runs": runs[0],
        "passed": refined.passed,
        "worst": {t: {"ratio": m.ratio, "error_ps": m.error_ns * 1e3, "slew": m.point[0], "load": m.point[1]}
                  for t, m in refined.worst.items()},
        "state_scores_ns": scores, "states": [s.describe() for s in arc.states],
        "chosen": {edge: arc.states[k].describe() for edge, k in choice.items()},
    }
    return result


def miss_key(cell, *items):
    """The signoff/pending key a miss must stand under."""
    return ":".join(["miss", cell.removeprefix("sky130_fd_sc_hd__"), *items])


def miss_of(result, corner_name):
    """None for an arc whose refined grid holds its bound, else the line that lists it as a miss."""
    if result.refinement["passed"]:
        return None
    table, worst = max(result.refinement["worst"].items(), key=lambda item: item[1]["ratio"])
    return (f"{miss_key(result.cell, result.arc.name)}  "
            f"{result.cell} {result.arc.name} at {corner_name}: {table} misses its bound by {worst['ratio']:.2f} "
            f"times ({worst['error_ps']:.2f} ps at slew {worst['slew']:g} ns, load {worst['load']:g} pF) after "
            "refinement; left out of the library")


def characterise(spec_paths, corner_name, build="build", workers=None, kit=None, out=None):
    """Characterises each cell at one corner; writes one fragment per cell under build/cells/CORNER."""
    corner = find_corner(corner_name)
    kit = kit or Kit()
    specs = [load(path) for path in spec_paths]
    kitlib = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs])
    thresholds = kitlib.thresholds
    build = Path(build)
    runner = Runner(build / "run", workers, **({"out": out} if out else {}))
    tasks = []
    for spec in specs:
        grids = []
        for arc in spec.arcs:
            index_1, index_2 = kitlib.grid(spec.cell, arc.pin, arc.related_pin, arc.timing_type, arc.tables[0])
            grids.append(index_1)
            tasks.append(("arc", spec, arc, index_1, index_2))
        middle = grids[0][len(grids[0]) // 2]
        for s in capacitance.capacitance_sessions(spec, corner, kit, thresholds, middle):
            tasks.append(("cap", spec, s, None, None))
        tasks.append(("leak", spec, leakage.leakage_session(spec, corner, kit, thresholds), None, None))
        slews = {pin: next((g for arc, g in zip(spec.arcs, grids) if arc.related_pin == pin), grids[0])
                 for pin in spec.inputs()}
        tasks.append(("pins", spec, energy.pin_energy_session(spec, corner, kit, thresholds, slews), None, None))
        for c in spec.constraints:
            for table in c.tables:
                index_1, index_2 = kitlib.grid(spec.cell, c.pin, c.related_pin, c.timing_type, table,
                                               one_axis=c.kind == "pulse")
                tasks.append(("con", spec, (c, table), index_1, index_2))
    unit_watts = leakage.power_unit(kitlib.value("leakage_power_unit"))

    def run(task):
        kind, spec, item, index_1, index_2 = task
        if kind == "arc":
            return arc_flow(spec, item, corner, kit, thresholds, index_1, index_2, runner)
        if kind == "con":
            # an unresolved search leaves its table out and is listed, so the other tables still finish
            try:
                return constraint.constraint_flow(spec, *item, corner, kit, thresholds, index_1, index_2, runner)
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

    fragments, misses = {}, []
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
        flags = [flag for result in arcs for flag in result.flags]
        writer.write_atomic(folder / f"{spec.cell}.flags", "\n".join(flags) + ("\n" if flags else ""))
        for flag in flags:
            print(f"flag: {flag}")
        fragments[spec.cell] = text
    for miss in misses:
        print(f"miss: {miss}")
    writer.write_atomic(folder / "misses.txt", "\n".join(misses) + ("\n" if misses else ""))
    summary["jobs"] = [{"label": s.label, "cpu_seconds": round(s.cpu_seconds, 2),
                        "points": len({name.split("_", 1)[0] for name in s.expected})} for s in runner.sessions]
    writer.write_atomic(folder / "summary.json", json.dumps(summary, indent=1) + "\n")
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
