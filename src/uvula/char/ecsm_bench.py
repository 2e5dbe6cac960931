# ---------------------------------------------------------------------------
# ecsm_bench.py: ECSM waveforms played back against ngspice off grid
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.extract import pending_keys
from ..kit.paths import Kit, KitError
from ..liberty import ecsm
from ..liberty.writer import write_atomic
from ..spice.pool import Runner
from ..spice.session import SpiceError
from . import delay
from .build import miss_key
from .refine import bound
from .spec import SpecError, load

# where in its intervals each played-back point lies, on the slew and the load axis; refinement
# midpoints sit at 0.5, and unequal shares catch an interpolation that swaps the axes
POINTS = ((0.37, 0.63, "middle"), (0.63, 0.37, "last"))


PENDING = Path("signoff/pending")


class PlaybackError(Exception):
    pass


@dataclass
class Row:
    cell: str
    arc: str
    group: str                # the timing group's when, or ""
    edge: str
    slew: float               # ns
    load: float               # pF
    fraction: float           # the worst fraction
    stored: float             # interpolated crossing time, ns
    direct: float             # ngspice crossing time, ns
    delay: float              # ngspice delay at the point, ns
    ratio: float              # worst error over max(5% of the delay, 2 ps)

    @property
    def error_ps(self):
        return abs(self.stored - self.direct) * 1e3


def off_grid(axis, where):
    """A point inside the middle interval of an axis, or inside its last one."""
    if len(axis) < 2:
        raise PlaybackError(f"{axis}: an axis needs two points")
    k = (len(axis) - 2) // 2 if where == "middle" else len(axis) - 2
    return k


def playback_points(slews, loads):
    """Two points per waveform set, off the grid in both axes: one in the middle intervals, one in the last."""
    found = []
    for along_slew, along_load, where in POINTS:
        i, j = off_grid(slews, where), off_grid(loads, where)
        found.append((slews[i] + along_slew * (slews[i + 1] - slews[i]),
                      loads[j] + along_load * (loads[j + 1] - loads[j])))
    return found


def arc_key(arc):
    return (arc.pin, arc.related_pin, arc.timing_type)


def ecsm_key(cell, arc_name, corner_name):
    """The signoff/pending key under which an arc left out of a sidecar stands."""
    return miss_key(cell, arc_name, "ecsm", corner_name)


def _match(spec, group, where):
    for arc in spec.arcs:
        if arc_key(arc) != (group.pin, group.related_pin, group.timing_type):
            continue
        if len(arc.states) == 1:
            if group.when is not None:
                raise PlaybackError(f"{where}: {group.describe()} has a when, but the arc has one side state")
            return arc, arc.states[0]
        for state in arc.states:
            if state.when == group.when:
                return arc, state
        raise PlaybackError(f"{where}: no side state of {arc.name} has when {group.when!r}")
    raise PlaybackError(f"{where}: {spec.cell} has no arc {group.related_pin} to {group.pin} {group.timing_type}")


def playback(sidecars, corner_name, folder, header=None, netlist=None, workers=None, kit=None):
    """Rows of every timing group, edge and point; `sidecars` maps a cell specification path to its sidecar.

    `header` and `netlist` replace the kit's model library and cell netlist, as a bench run by signoff needs."""
    corner = find_corner(corner_name)
    kit = kit or Kit()
    specs = {path: load(path) for path in sidecars}
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs.values()]).thresholds
    runner = Runner(Path(folder), workers)
    jobs = []
    for path, sidecar in sidecars.items():
        spec = specs[path]
        if sidecar.cell != spec.cell:
            raise PlaybackError(f"{path}: describes {spec.cell}, but its sidecar holds {sidecar.cell}")
        for n, group in enumerate(sidecar.groups):
            arc, state = _match(spec, group, path)
            edges = sorted(group.sets)
            if set(edges) != set(arc.edges):
                raise PlaybackError(f"{spec.cell} {arc.name}: sidecar holds edges {edges}, the arc {list(arc.edges)}")
            grids = {(tuple(w.slews), tuple(w.loads)) for w in group.sets.values()}
            if len(grids) != 1:
                raise PlaybackError(f"{spec.cell} {arc.name}: its rise and fall waveforms lie on different grids")
            slews, loads = map(list, grids.pop())
            points = playback_points(slews, loads)
            models = None if header is None else f'.include "{header}"'
            session = delay.point_session(spec, arc, state, corner, kit, thresholds, points,
                                          f"playback__{corner.name}__{spec.short}__{arc.name}__{n}",
                                          models=models, netlist=netlist)
            jobs.append((spec, arc, state, group, session))
    if not jobs:
        raise PlaybackError("no timing group to play back")
    runner.run_many([job[-1] for job in jobs])

    rows = []
    for spec, arc, state, group, session in jobs:
        values, _ = delay.point_values(spec, arc, state, corner, session, thresholds)
        for edge, waves in sorted(group.sets.items()):
            if list(waves.fractions) != list(delay.FRACTIONS):
                raise PlaybackError(f"{spec.cell} {arc.name}: the sidecar's fractions are not the method's")
            for point in session.points:
                stored = ecsm.waveform_at(waves, *point)
                direct = np.array([values[point][delay.ecsm_name(edge, k)] for k in range(len(delay.FRACTIONS))])
                measured = values[point][f"cell_{edge}"]
                errors = np.abs(stored - direct) / bound(measured)
                k = int(np.argmax(errors))
                rows.append(Row(spec.cell, arc.name, group.when or "", edge, point[0], point[1],
                                delay.FRACTIONS[k], float(stored[k]), float(direct[k]), measured, float(errors[k])))
    return rows


def worst(rows):
    """The row of the largest ratio; the first such row on a tie."""
    if not rows:
        raise PlaybackError("nothing was played back")
    return max(rows, key=lambda row: row.ratio)


def arc_misses(rows):
    """{(cell, arc): worst row} of every arc whose worst fraction lies past its bound."""
    found = {}
    for row in rows:
        key = (row.cell, row.arc)
        if key not in found or row.ratio > found[key].ratio:
            found[key] = row
    return {key: row for key, row in found.items() if row.ratio > 1.0}


def describe(row):
    group = f" when {row.group}" if row.group else ""
    return (f"{row.cell} {row.arc}{group} {row.edge} at slew {row.slew:.4g} ns, load {row.load:.4g} pF: "
            f"fraction {row.fraction:g} at {row.stored * 1e3:.2f} ps stored, {row.direct * 1e3:.2f} ps in ngspice, "
            f"delay {row.delay * 1e3:.2f} ps, ratio {row.ratio:.3f}")


# ---------------------------------------------------------------------------
# pruning the build's sidecars
# ---------------------------------------------------------------------------

def prune(build, corner_name, spec_paths, folder, workers=None, kit=None):
    """Plays back the sidecars of a build and removes each arc that misses; returns the miss lines."""
    sidecars = {}
    for path in spec_paths:
        cell = load(path).cell
        sidecars[path] = ecsm.read_sidecar(ecsm.sidecar_path(build, corner_name, cell))
    rows = playback(sidecars, corner_name, folder, workers=workers, kit=kit)
    misses = arc_misses(rows)
    lines = []
    for path, sidecar in sidecars.items():
        spec = load(path)
        left = {arc for (cell, arc) in misses if cell == spec.cell}
        if not left:
            continue
        target = ecsm.sidecar_path(build, corner_name, spec.cell)
        names = {arc_key(arc): arc.name for arc in spec.arcs}
        dropped = [g for g in sidecar.groups if names.get((g.pin, g.related_pin, g.timing_type)) in left]
        if len(dropped) == len(sidecar.groups):
            target.unlink()
        else:
            note = (f"ECSM waveforms of {spec.cell} at {corner_name}, less {', '.join(sorted(left))}, "
                    "which missed in playback")
            write_atomic(target, ecsm.without_groups(target.read_text(), dropped, note))
        for arc in sorted(left):
            row = misses[(spec.cell, arc)]
            lines.append(f"{ecsm_key(spec.cell, arc, corner_name)}  ECSM playback of {describe(row)} "
                         f"at {corner_name}, {row.error_ps:.2f} ps off; left out of the sidecar")
    return rows, lines


# ---------------------------------------------------------------------------
# signoff bench
# ---------------------------------------------------------------------------

def bench_sidecars(spec_paths, corner_name, build="build"):
    """Each cell's sidecar; an arc missing from it, or a missing sidecar, must stand in the pending list."""
    keys = pending_keys(PENDING)
    sidecars, left_out = {}, []
    for path in spec_paths:
        spec = load(path)
        target = ecsm.sidecar_path(build, corner_name, spec.cell)
        present = set()
        if target.is_file():
            sidecars[path] = ecsm.read_sidecar(target)
            present = {(g.pin, g.related_pin, g.timing_type) for g in sidecars[path].groups}
        for arc in spec.arcs:
            if arc_key(arc) in present:
                continue
            ours, delays = ecsm_key(spec.cell, arc.name, corner_name), miss_key(spec.cell, arc.name)
            if ours not in keys and delays not in keys:
                raise PlaybackError(f"{target}: no waveforms of {spec.cell} {arc.name}, and signoff/pending has "
                                    f"no row {ours}")
            left_out.append(ours if ours in keys else delays)
    if not sidecars:
        raise PlaybackError(f"no sidecar to play back at {corner_name}")
    return sidecars, left_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.char.ecsm_bench",
                                     description="ECSM sidecars played back against ngspice off grid")
    parser.add_argument("specs", nargs="+", help="cell specifications")
    parser.add_argument("--build", default="build", help="build folder holding lib/CORNER/ecsm (default: build)")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"ecsm bench: error: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        sidecars, left_out = bench_sidecars(args.specs, corner_name, args.build)
        rows = playback(sidecars, corner_name, folder, header, netlist, args.jobs)
        top = worst(rows)
    except (PlaybackError, ecsm.EcsmError, KitError, SpecError, SpiceError, OSError, ValueError) as error:
        print(f"ecsm bench: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"* {describe(row)}")
    for key in left_out:
        print(f"* {key} left out of the sidecar and listed in signoff/pending; not judged here")
    print(f"worst_ratio = {top.ratio:.6g}")
    print(f"worst_pct = {abs(top.stored - top.direct) / abs(top.delay) * 100:.6g}")
    print(f"worst_ps = {top.error_ps:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
