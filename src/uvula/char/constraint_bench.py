# ---------------------------------------------------------------------------
# constraint_bench.py: constraint tables against direct searches off grid
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty, subgroup
from ..kit.paths import Kit, KitError
from ..liberty.table import lookup
from ..spice.pool import Runner
from ..spice.session import SpiceError
from ..wires.trees import load_toml
from . import constraint as C
from .build import miss_key
from .refine import bound
from .spec import SpecError, load

SHARE = 0.37        # where in its interval the bench point lies; no refinement midpoint falls there


class BenchError(Exception):
    pass


def off_grid(axis):
    """A point inside the widest interval of an axis, away from its midpoint."""
    widths = [(b - a, a, b) for a, b in zip(axis, axis[1:])]
    _, a, b = max(widths)
    return a + SHARE * (b - a)


def _numbers(lut, name, where):
    """Rows of one table attribute; get_array would read an empty entry as -1, so it is refused here."""
    raw = lut[name]
    if raw is None:
        raise BenchError(f"{where}: no {name}")
    rows = []
    for line in (raw if isinstance(raw, list) else [raw]):
        text = str(line).replace("\\\n", "").strip().strip('"')
        entries = [entry.strip() for entry in text.split(",")]
        if not all(entries):
            raise BenchError(f"{where}: {name} has an empty entry (\"{text}\")")
        try:
            rows.append([float(entry) for entry in entries])
        except ValueError:
            raise BenchError(f"{where}: {name} has an entry that is not a number (\"{text}\")") from None
    if len({len(row) for row in rows}) != 1:
        raise BenchError(f"{where}: {name} has rows of unequal length")
    return np.array(rows)


def read_tables(path, cells):
    """{(cell, pin, related_pin, timing_type, table): (index_1, index_2 or None, values)} of the constraints."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    except Exception as error:
        raise BenchError(f"{path}: does not parse ({str(error).splitlines()[0]})") from None
    found = {}
    for cell in cells:
        group = subgroup(library, "cell", cell)
        if group is None:
            raise BenchError(f"{path}: no cell {cell}")
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = str(timing["timing_type"]).strip('"')
                if kind not in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                "min_pulse_width"):
                    continue
                for name in ("rise_constraint", "fall_constraint"):
                    lut = subgroup(timing, name)
                    if lut is None:
                        continue
                    key = (cell, str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'), kind, name)
                    where = f"{path}: {cell} pin {key[1]} {kind} {name}"
                    index_1 = [float(v) for v in _numbers(lut, "index_1", where).ravel()]
                    two = lut["index_2"] is not None
                    index_2 = [float(v) for v in _numbers(lut, "index_2", where).ravel()] if two else None
                    values = _numbers(lut, "values", where)
                    found[key] = (index_1, index_2, values if two else values.ravel())
    return found


POINT_KEYS = {"cell", "constraint", "table", "corner", "related", "constrained", "about"}


def fixed_points(path, corner_name):
    """[(cell, constraint, table, related, constrained or None)] of a points file, at one corner."""
    data = load_toml(path, BenchError)
    entries = data.get("point")
    if set(data) != {"point"} or not isinstance(entries, list) or not entries:
        raise BenchError(f"{path}: holds no [[point]] entries, or keys beside them")
    found = []
    for n, entry in enumerate(entries, 1):
        where = f"{path}: point {n}"
        unknown = set(entry) - POINT_KEYS
        missing = POINT_KEYS - {"constrained"} - set(entry)
        if unknown or missing:
            raise BenchError(f"{where}: " + "; ".join(
                part for part in (f"unknown {', '.join(sorted(unknown))}" if unknown else "",
                                  f"missing {', '.join(sorted(missing))}" if missing else "") if part))
        try:
            find_corner(entry["corner"])
        except ValueError as error:
            raise BenchError(f"{where}: {error}") from None
        slews = [entry["related"]] + ([entry["constrained"]] if "constrained" in entry else [])
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0
                   for x in slews):
            raise BenchError(f"{where}: slews must be positive numbers in ns")
        if entry["corner"] == corner_name:
            found.append((entry["cell"], entry["constraint"], entry["table"], float(entry["related"]),
                          float(entry["constrained"]) if "constrained" in entry else None))
    return found


def _inside(axis, x):
    return axis[0] <= x <= axis[-1]


def listed_misses(pending=Path("signoff/pending")):
    """Keys of the pending list's rows, which name the tables left out of the library."""
    if not pending.is_file():
        return set()
    return {line.split()[0] for line in pending.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def run_bench(library, spec_paths, corner_name, folder, header, netlist, workers=None, points=()):
    """Worst error of every constraint table at one off-grid point, and at the fixed `points` of this corner,
    as (ratio, percent, ps, rows, left out); each row ends with its ratio and whether its point was fixed."""
    corner = find_corner(corner_name)
    specs = [load(path) for path in spec_paths]
    specs = [spec for spec in specs if spec.constraints]
    if not specs:
        raise BenchError("no cell specification lists a constraint")
    kit = Kit()
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs]).thresholds
    tables = read_tables(library, [spec.cell for spec in specs])
    runner = Runner(Path(folder), workers)
    jobs, left_out, listed = [], [], listed_misses()

    def judge(spec, c, table, point=None, fixed=False):
        key = (spec.cell, c.pin, c.related_pin, c.timing_type, table)
        if key not in tables:
            # a table left out of the library must stand in the pending list by name
            miss = miss_key(spec.cell, c.name, table)
            if miss not in listed:
                raise BenchError(f"{library}: {spec.cell} has no {table} of {c.name}, and signoff/pending "
                                 f"has no row {miss}")
            left_out.append(miss)
            return
        index_1, index_2, values = tables[key]
        if point is None:
            point = C.Point(off_grid(index_1), off_grid(index_2) if index_2 is not None else None)
        elif (point.constrained is None) != (index_2 is None) or not _inside(index_1, point.related) or \
                (index_2 is not None and not _inside(index_2, point.constrained)):
            at = f"related {point.related:g} ns" + ("" if point.constrained is None else
                                                    f", constrained {point.constrained:g} ns")
            raise BenchError(f"{library}: {spec.cell} {c.name} {table}: the fixed point at {at} lies off the "
                             "written grid, or names an axis the table lacks")
        stated = lookup(index_1, index_2, values, point.related, point.constrained) if index_2 else \
            lookup(index_1, [0.0, 1.0], [[v, v] for v in values], point.related, 0.0)
        # every state the table must serve, as the characteriser searches them
        setups = [C.setup_for(spec, c, table, corner, kit, thresholds, state, models=f'.include "{header}"',
                              netlist=netlist) for state in C.search_states(c)]
        jobs.append((spec, c, table, point, stated, setups, fixed))

    # fixed points first, so that a bad one stops the bench before anything else is set up
    for cell, name, table, related, constrained in points:
        spec = next((spec for spec in specs if spec.cell == cell), None)
        c = None if spec is None else next((c for c in spec.constraints if c.name == name), None)
        if c is None or table not in c.tables:
            raise BenchError(f"fixed point: no cell specification given holds {cell} {name} {table}")
        judge(spec, c, table, C.Point(related, constrained), fixed=True)
    for spec in specs:
        for c in spec.constraints:
            for table in c.tables:
                judge(spec, c, table)
    if not jobs:
        raise BenchError(f"{library}: no constraint table to judge")
    searches = [(setup, f"bench__{spec.short}__{c.name}__{table}__{f'fixed{n}__' if fixed else ''}{k}", point)
                for n, (spec, c, table, point, _, setups, fixed) in enumerate(jobs) for k, setup in enumerate(setups)]
    C.settle_ahead([(setup, [point]) for setup, _, point in searches], runner, "bench")
    with ThreadPoolExecutor(max_workers=len(searches)) as executor:
        futures = [executor.submit(C.search, setup, [point], runner, label) for setup, label, point in searches]
    errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise next((e for e in errors if not isinstance(e, RuntimeError)), errors[0])
    sessions = iter(f.result() for f in futures)
    rows = []
    for spec, c, table, point, stated, setups, fixed in jobs:
        direct = max(C.table_values(setup, next(sessions))[(point.related, point.constrained)][table]
                     for setup in setups)
        error = abs(stated - direct)
        rows.append((spec.cell, c.name, table, point, stated, direct, error / bound(direct), fixed))
    worst = max(rows, key=lambda row: row[6])
    _, _, _, _, stated, direct, ratio, _ = worst
    percent = abs(stated - direct) / abs(direct) * 100 if direct else float("inf")
    return ratio, percent, abs(stated - direct) * 1e3, rows, list(dict.fromkeys(left_out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.char.constraint_bench",
                                     description="constraint tables against direct ngspice searches off grid")
    parser.add_argument("specs", nargs="+", help="cell specifications")
    parser.add_argument("--library", help="Liberty file (default: build/lib/CORNER/uvula_ladder__CORNER.lib)")
    parser.add_argument("--points", type=Path, help="TOML file of fixed points judged beside the off-grid ones")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"constraint bench: error: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    library = args.library or f"build/lib/{corner_name}/uvula_ladder__{corner_name}.lib"
    try:
        points = fixed_points(args.points, corner_name) if args.points else []
        ratio, percent, picoseconds, rows, left_out = run_bench(library, args.specs, corner_name, folder, header,
                                                                netlist, args.jobs, points)
    except (BenchError, KitError, SpecError, SpiceError, C.ConstraintError, ValueError) as error:
        print(f"constraint bench: error: {error}", file=sys.stderr)
        return 1
    for cell, name, table, point, stated, direct, row_ratio, fixed in rows:
        at = f"related {point.related:.4g} ns" + (f", constrained {point.constrained:.4g} ns"
                                                  if point.constrained is not None else "")
        # a fixed point's line differs at its start, so that a report reads it apart from the off-grid row
        print(f"{'fixed point' if fixed else '*'} {cell} {name} {table} at {at}: table {stated * 1e3:.2f} ps, "
              f"ngspice {direct * 1e3:.2f} ps, ratio {row_ratio:.3f}")
    for miss in left_out:
        print(f"* {miss} left out of the library and listed in signoff/pending; not judged here")
    print(f"worst_ratio = {ratio:.6g}")
    print(f"worst_pct = {percent:.6g}")
    print(f"worst_ps = {picoseconds:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
