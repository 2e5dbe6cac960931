# ---------------------------------------------------------------------------
# points.py: one searched point of every constraint table
# ---------------------------------------------------------------------------
#
# Writes the value of one point of the kit's grid for every constraint table of every cell at one
# corner (the middle point, or a pulse width's smallest slew), in every state the table is searched
# in, as JSON. expected_points.json was written by
#   PYTHONPATH=<checkout of 071a3d4>/src build/venv/bin/python tests/cases/constraint/points.py \
#       -j 4 --out tests/cases/constraint/expected_points.json
# with the constraint deck before the transients were cut, and the tests hold today's deck to it.

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvula.char import constraint
from uvula.char.spec import load
from uvula.corners import HEADER_TABLE, corner as find_corner
from uvula.kit.liberty import KitLiberty
from uvula.kit.paths import Kit
from uvula.spice.pool import Runner

ROOT  = Path(__file__).resolve().parents[3]
CELLS = ["dfrtp_2", "dlclkp_1", "sdlclkp_4", "edfxtp_1", "dlxtn_1", "sdfxtp_1"]


def middle(values):
    return sorted(float(v) for v in values)[len(values) // 2]


def plan(cells=CELLS, kit=None):
    """(spec, constraint, table, state, point) for every table and search state."""
    kit = kit or Kit()
    specs = [load(ROOT / "cells" / f"{cell}.toml") for cell in cells]
    kitlib = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs])
    items = []
    for spec in specs:
        for c in spec.constraints:
            for table in c.tables:
                index_1, index_2 = kitlib.grid(spec.cell, c.pin, c.related_pin, c.timing_type, table,
                                               one_axis=c.kind == "pulse")
                # a pulse width at the middle slew sits on its ramp floor, so the smallest slew is taken
                point = (constraint.Point(min(float(v) for v in index_1), None) if index_2 is None else
                         constraint.Point(middle(index_1), middle(index_2)))
                for state in constraint.search_states(c):
                    items.append((spec, c, table, state, point))
    return items, kitlib.thresholds


def key(spec, c, table, state):
    return " ".join([spec.short, c.name, table, *(f"{k}={v}" for k, v in sorted(state.items()))])


def search(items, thresholds, corner_name, run_root, workers=None, kit=None):
    """{key: value in ps} of each item, one session per item."""
    kit = kit or Kit()
    corner = find_corner(corner_name)
    runner = Runner(Path(run_root), workers)
    if hasattr(constraint, "setup_for"):
        # today's deck: each search starts from its stored state, so its sessions run where they are prepared
        setups = [constraint.setup_for(spec, c, table, corner, kit, thresholds, state)
                  for spec, c, table, state, _ in items]
        with ThreadPoolExecutor(max_workers=len(items)) as executor:
            futures = [executor.submit(constraint.search, setup, [item[-1]], runner, f"point__{k}")
                       for k, (setup, item) in enumerate(zip(setups, items))]
        errors = [future.exception() for future in futures if future.exception() is not None]
        if errors:
            # the first real failure, not a job that stopped because of it
            raise next((error for error in errors if not isinstance(error, RuntimeError)), errors[0])
        sessions = [future.result() for future in futures]
        values = [constraint.table_values(setup, session) for setup, session in zip(setups, sessions)]
    else:
        # the deck before the cut, as at 071a3d4
        sessions = [constraint.table_session(spec, c, table, corner, kit, thresholds, [point], f"point__{k}",
                                             state=state)
                    for k, (spec, c, table, state, point) in enumerate(items)]
        runner.run_many(sessions)
        values = [constraint.table_values(spec, c, table, session)
                  for (spec, c, table, _, _), session in zip(items, sessions)]
    found = {}
    for (spec, c, table, state, point), session, table_value in zip(items, sessions, values):
        value = table_value[(point.related, point.constrained)][table]
        found[key(spec, c, table, state)] = {"related": point.related, "constrained": point.constrained,
                                             "value_ps": round(value * 1e3, 4),
                                             "runs": int(session.values["p0_runs"])}
    return found, runner.cpu_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("-j", type=int, default=None)
    args = parser.parse_args(argv)
    items, thresholds = plan()
    found, cpu = search(items, thresholds, args.corner, ROOT / "build" / "run" / "points", args.j)
    generator = f"tests/cases/constraint/points.py {' '.join(argv if argv is not None else sys.argv[1:])}"
    Path(args.out).write_text(json.dumps({"generator": generator, "corner": args.corner, "cpu_seconds": round(cpu, 1),
                                          "points": found}, indent=1) + "\n")
    print(f"points: {len(found)} searched, {cpu:.0f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    main()
