# ---------------------------------------------------------------------------
# table.py: constraint tables characterised again into a library
# ---------------------------------------------------------------------------

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty, _block_end
from ..kit.paths import Kit
from ..liberty import constraints as constraint_groups
from ..liberty.rewrite import RewriteError, library_cells
from ..liberty.writer import _project, library_files, library_text, write_atomic
from ..spice.pool import Runner
from .constraint import constraint_flow
from .spec import load


class TableError(Exception):
    pass


def parse_key(key, cells="cells"):
    """(spec, constraint, table) of a key CELL:CONSTRAINT:TABLE, as signoff/pending names a table."""
    parts = key.split(":")
    if len(parts) != 3 or not all(parts):
        raise TableError(f"{key}: not CELL:CONSTRAINT:TABLE (for example edfxtp_1:DE_setup_rising:rise_constraint)")
    short, name, table = parts
    path = Path(cells) / f"{short.removeprefix('sky130_fd_sc_hd__')}.toml"
    if not path.is_file():
        raise TableError(f"{key}: no cell specification {path}")
    spec = load(path)
    c = next((c for c in spec.constraints if c.name == name), None)
    if c is None or table not in c.tables:
        raise TableError(f"{key}: {spec.cell} has no {table} of {name}")
    return spec, c, table


def _blocks(text, pattern, start=0, end=None):
    """(start, end) of every group in text[start:end] whose opening line matches `pattern`."""
    end = len(text) if end is None else end
    found = []
    for match in re.compile(pattern, re.M).finditer(text, start, end):
        found.append((match.start(), _block_end(text, match.start())))
    return found


def splice(cell_text, c, table, lines):
    """The cell group with the one constraint table of `c` replaced by `lines`."""
    places = []
    for pin_start, pin_end in _blocks(cell_text, rf'^ {{8}}pin \("{re.escape(c.pin)}"\) \{{', 0):
        for start, end in _blocks(cell_text, r"^ {12}timing \(\) \{", pin_start, pin_end):
            group = cell_text[start:end]
            if f'related_pin : "{c.related_pin}";' not in group or f'timing_type : "{c.timing_type}";' not in group:
                continue
            for begin, finish in _blocks(cell_text, rf"^ {{16}}{table} \(", start, end):
                places.append((begin, finish))
    if len(places) != 1:
        raise TableError(f"{c.name} {table}: {len(places)} such tables in the cell group, not one")
    begin, finish = places[0]
    return cell_text[:begin] + "\n".join(lines) + cell_text[finish:]


def library_with(path, replaced, command):
    """[(path, text)] of the library at `path` and its variant, with each (cell, constraint, table, result)
    of `replaced` written again.

    The header carries the run that characterised the rest and names `command` for these tables."""
    try:
        corner, cells, before = library_cells(path)
    except RewriteError as error:
        raise TableError(str(error)) from None
    for cell, c, table, result in replaced:
        if cell not in cells:
            raise TableError(f"{path}: no cell {cell}")
        cells[cell] = splice(cells[cell], c, table, constraint_groups.table_lines(result, 16))
    names = ", ".join(f"{cell} {c.name} {table}" for cell, c, table, _ in replaced)
    record = f"{before}; {names} again by {command} at {_project()[1]}"
    kitlib = KitLiberty(Kit().liberty(HEADER_TABLE), list(cells))
    return library_files(path, library_text(kitlib, corner, cells, record))


def characterise_tables(keys, corner_name, committed="lib", build="build", workers=None, command="", out=None):
    """Characterises each named table at one corner from the kit's grid with refinement, and writes the
    committed library with those tables in place; nothing is written unless every table holds its bound."""
    corner = find_corner(corner_name)
    library = Path(committed) / corner.name / f"uvula_ladder__{corner.name}.lib"
    if not library.is_file():
        raise TableError(f"{library}: committed library missing")
    chosen = [parse_key(key) for key in keys]
    kit = Kit()
    kitlib = KitLiberty(kit.liberty(HEADER_TABLE), sorted({spec.cell for spec, _, _ in chosen}))
    runner = Runner(Path(build) / "run", workers, **({"out": out} if out else {}))
    grids = [kitlib.grid(spec.cell, c.pin, c.related_pin, c.timing_type, table, one_axis=c.kind == "pulse")
             for spec, c, table in chosen]
    for (spec, c, table), (index_1, index_2) in zip(chosen, grids):
        print(f"characterising {spec.cell} {c.name} {table} at {corner.name} from the kit's "
              f"{len(index_1)}{'' if index_2 is None else f'x{len(index_2)}'} grid", flush=True)

    # the tables share the runner's workers, as the build's tasks do
    with ThreadPoolExecutor(max_workers=len(chosen)) as executor:
        futures = [executor.submit(constraint_flow, spec, c, table, corner, kit, kitlib.thresholds, *grid, runner)
                   for (spec, c, table), grid in zip(chosen, grids)]
    errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise next((e for e in errors if not isinstance(e, RuntimeError)), errors[0])
    results = [f.result() for f in futures]
    entries = [{"cell": r.cell, "constraint": r.constraint.name, "table": r.table, "index_1": list(r.index_1),
                "index_2": None if r.index_2 is None else list(r.index_2), **r.refinement} for r in results]
    summary = {"corner": corner.name, "cpu_seconds": round(runner.cpu_seconds, 1), "constraints": entries,
               "jobs": [{"label": s.label, "cpu_seconds": round(s.cpu_seconds, 2)} for s in runner.sessions]}
    write_atomic(Path(build) / "cells" / corner.name / "tables.json", json.dumps(summary, indent=1) + "\n")
    misses = [r for r in results if not r.refinement["passed"]]
    for r in misses:
        worst = max(r.refinement["worst"].values(), key=lambda m: m["ratio"])
        print(f"miss: {r.cell} {r.constraint.name} {r.table} at {corner.name} misses its bound by "
              f"{worst['ratio']:.2f} times ({worst['error_ps']:.2f} ps) after refinement", flush=True)
    if misses:
        raise TableError(f"{len(misses)} table(s) miss their bound; {library} is left as it was")
    files = library_with(library, [(spec.cell, c, table, result) for (spec, c, table), result in zip(chosen, results)],
                         command)
    for path, text in files:
        write_atomic(path, text)
        print(f"wrote {path}", flush=True)
    return results
