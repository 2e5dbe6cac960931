# ---------------------------------------------------------------------------
# centre_probe.py: committed constraint tables at every cell centre
# ---------------------------------------------------------------------------

# Searches every constraint table of lib/CORNER at the centre of each cell of its written grid, in every
# state the table serves, and prints the table's lookup beside the larger search with the ratio of the
# error to the bound (5% or 2 ps). Refinement checks these centres since it was extended to them; a table
# refined before then was checked on its grid lines only, and this measures it where it was not.
#   PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1 build/venv/bin/python tests/cases/probes/centre_probe.py \
#       tt_125C_1v80 build/centre_probe 8 > centre_probe_tt_125C_1v80.txt

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvula.char import constraint as C
from uvula.char.constraint_bench import read_tables
from uvula.char.refine import bound
from uvula.char.spec import load
from uvula.cli import CELL_SPECS
from uvula.corners import HEADER_TABLE, corner as find_corner
from uvula.kit.liberty import KitLiberty
from uvula.kit.paths import Kit
from uvula.liberty.table import lookup
from uvula.spice.pool import Runner

SIZE = 40      # points per session, as the build's


def centres(axis_1, axis_2):
    return [C.Point(0.5 * (a + b), 0.5 * (c + d)) for a, b in zip(axis_1, axis_1[1:])
            for c, d in zip(axis_2, axis_2[1:])]


def main(corner_name, folder, workers):
    corner = find_corner(corner_name)
    specs = [load(path) for path in CELL_SPECS]
    kit = Kit()
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), [spec.cell for spec in specs]).thresholds
    tables = read_tables(Path("lib") / corner.name / f"uvula_ladder__{corner.name}.lib", [s.cell for s in specs])
    runner = Runner(Path(folder), workers, out=sys.stderr)
    jobs, searches = [], []
    for spec in specs:
        for c in spec.constraints:
            for table in c.tables:
                key = (spec.cell, c.pin, c.related_pin, c.timing_type, table)
                if key not in tables or tables[key][1] is None:
                    continue
                index_1, index_2, values = tables[key]
                points = C.snake([(p.related, p.constrained) for p in centres(index_1, index_2)])
                stated = {p: lookup(index_1, index_2, values, *p) for p in points}
                setups = [C.setup_for(spec, c, table, corner, kit, thresholds, state) for state in C.search_states(c)]
                chunks = []
                for k, setup in enumerate(setups):
                    times = [C.point_time(C.scenario(spec, c, table, *p, thresholds, setup.state), stated[p])
                             for p in points]
                    for n, chunk in enumerate(C.bands(points, times, SIZE)):
                        label = f"probe__{spec.short}__{c.name}__{table}__{k}__{n}"
                        chunks.append((setup, [C.Point(*p) for p in chunk], [stated[p] for p in chunk], label))
                searches += chunks
                jobs.append((spec, c, table, points, stated, chunks))
    C.settle_ahead([(setup, chunk, guesses) for setup, chunk, guesses, _ in searches], runner, "probe")
    with ThreadPoolExecutor(max_workers=len(searches)) as executor:
        futures = {label: executor.submit(C.search, setup, chunk, runner, label, guesses)
                   for setup, chunk, guesses, label in searches}
    errors = [f.exception() for f in futures.values() if f.exception() is not None]
    if errors:
        raise errors[0]
    worst_all = None
    for spec, c, table, points, stated, chunks in jobs:
        direct = {}
        for setup, chunk, _, label in chunks:
            for point, value in C.table_values(setup, futures[label].result()).items():
                direct[point] = max(direct.get(point, value[table]), value[table])
        rows = [(abs(stated[p] - direct[p]) / bound(direct[p]), p) for p in points]
        ratio, p = max(rows, key=lambda row: row[0])
        over = sum(1 for r, _ in rows if r > 1.0)
        print(f"{spec.cell} {c.name} {table}: {len(points)} centres, worst ratio {ratio:.3f} at related "
              f"{p[0]:.4g} ns, constrained {p[1]:.4g} ns (table {stated[p] * 1e3:.2f} ps, ngspice "
              f"{direct[p] * 1e3:.2f} ps), {over} past the bound", flush=True)
        if worst_all is None or ratio > worst_all[0]:
            worst_all = (ratio, spec.cell, c.name, table)
    print(f"worst: {worst_all[0]:.3f} ({' '.join(worst_all[1:])}); CPU {runner.cpu_seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2], int(sys.argv[3])))
