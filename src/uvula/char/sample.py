# ---------------------------------------------------------------------------
# sample.py: committed grids of the CI sample
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..kit.liberty import subgroup
from .build import miss_key


class SampleError(Exception):
    pass


@dataclass
class Plan:
    """What CI does with each table of a sample cell: simulate on a committed grid, or pass over a listed miss."""
    grids: dict        # ("arc", arc name) or ("con", constraint name, table) -> (index_1, index_2 or None)
    listed: dict       # the same keys -> the pending row that lists them


def read_index(lut, name, where):
    """One index as floats; an empty entry, which liberty-parser would read as -1, is refused."""
    value = lut[name]
    if value is None:
        return None
    parts = value if isinstance(value, (list, tuple)) else [value]
    words = [word.strip() for part in parts for word in str(part).strip('"').split(",")]
    if any(word == "" for word in words):
        raise SampleError(f"{where}: {name} has an empty entry")
    try:
        axis = [float(word) for word in words]
    except ValueError:
        raise SampleError(f"{where}: {name} does not read as numbers") from None
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise SampleError(f"{where}: {name} is not increasing")
    return axis


def committed_grids(path, cell):
    """{(pin, related_pin, timing_type, table): [(index_1, index_2 or None), ...]} of one cell, one entry per group."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: committed library missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise SampleError(f"{path}: does not parse ({str(error).splitlines()[0]})") from None
    group = subgroup(library, "cell", cell)
    if group is None:
        return {}
    found = {}
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"]).strip('"')
            for lut in timing.groups:
                if lut.group_name not in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
                    continue
                where = f"{path}: {cell}/{pin_name} {lut.group_name} from {related} ({kind})"
                grid = (read_index(lut, "index_1", where), read_index(lut, "index_2", where))
                if grid[0] is None:
                    raise SampleError(f"{where}: no index_1")
                found.setdefault((pin_name, related, kind, lut.group_name), []).append(grid)
    return found


def plan(spec, library, listed):
    """The sample's plan for one cell: every table takes its committed grid, or stands as a listed miss.

    A table in neither the committed library nor the pending list is an error, never a reason to refine in CI."""
    grids = committed_grids(library, spec.cell)
    result = Plan({}, {})
    unknown = []
    for arc in spec.arcs:
        key, row = ("arc", arc.name), miss_key(spec.cell, arc.name)
        found = [g for table in ("cell_rise", "cell_fall")
                 for g in grids.get((arc.pin, arc.related_pin, arc.timing_type, table), [])]
        if found:
            # every side-state group of an arc shares one grid
            if any(g != found[0] for g in found):
                raise SampleError(f"{library}: {spec.cell} {arc.name} groups hold different grids")
            result.grids[key] = found[0]
        elif row in listed:
            result.listed[key] = row
        else:
            unknown.append(f"{arc.name} (no committed table and no pending row {row})")
    for c in spec.constraints:
        for table in c.tables:
            key, row = ("con", c.name, table), miss_key(spec.cell, c.name, table)
            found = grids.get((c.pin, c.related_pin, c.timing_type, table), [])
            if found:
                result.grids[key] = found[0]
            elif row in listed:
                result.listed[key] = row
            else:
                unknown.append(f"{c.name} {table} (no committed table and no pending row {row})")
    if unknown:
        raise SampleError(f"{library}: {spec.cell} sample tables in neither lib/ nor signoff/pending: "
                          + "; ".join(unknown))
    return result
