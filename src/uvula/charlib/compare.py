# ---------------------------------------------------------------------------
# compare.py: CharLib's tables against the project's, entry by entry
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..char.sample import SampleError, read_index
from ..kit.liberty import subgroup
from .plan import TABLES

INDEX_TOLERANCE = 1e-6        # relative, on CharLib's printed index after the ramp share is taken off


class CompareError(Exception):
    pass


@dataclass
class Table:
    index_1: list
    index_2: list
    values: np.ndarray        # [index_1][index_2], ns


@dataclass
class Entry:
    cell: str
    table: str
    slew: float               # ns
    load: float               # pF
    project: float            # ns
    charlib: float            # ns

    @property
    def difference_ps(self):
        return (self.charlib - self.project) * 1e3

    @property
    def difference_pct(self):
        return (self.charlib - self.project) / abs(self.project) * 100


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def _parse(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: Liberty missing")
    text = path.read_text(errors="replace")
    if not text.rstrip().endswith("}"):
        raise CompareError(f"{path}: ends before the library group closes (cut short)")
    try:
        return parse_liberty(text)
    except Exception as error:
        raise CompareError(f"{path}: does not parse ({str(error).splitlines()[0]})") from None


def _table(group, name, where):
    found = [g for g in group.groups if g.group_name == name]
    if len(found) != 1:
        raise CompareError(f"{where}: {len(found)} {name} tables, expected one")
    lut = found[0]
    try:
        index_1 = read_index(lut, "index_1", f"{where} {name}")
        index_2 = read_index(lut, "index_2", f"{where} {name}")
    except SampleError as error:
        raise CompareError(str(error)) from None
    if index_1 is None or index_2 is None:
        raise CompareError(f"{where}: {name} lacks an index")
    values = np.atleast_2d(np.array(lut.get_array("values"), dtype=float))
    if values.shape != (len(index_1), len(index_2)):
        raise CompareError(f"{where}: {name} holds {values.shape[0]} by {values.shape[1]} values for a "
                           f"{len(index_1)} by {len(index_2)} index")
    return Table(index_1, index_2, values)


def _timing(pin, timing_type, where, related=None, when=None):
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != timing_type:
            continue
        if related is not None and str(timing["related_pin"]).strip('"') != related:
            continue
        found_when = timing["when"]
        if when is not None and (found_when is None or str(found_when).strip('"') != when):
            continue
        return timing
    raise CompareError(f"{where}: no {timing_type} timing group" + (f" when {when}" if when else ""))


def read_charlib(path, cell, data_pin):
    """CharLib's delay, transition and applied setup tables of one cell, and its pin capacitances.

    CharLib 1.0.0 writes the output pin's own name as related_pin, so its groups are found by timing_type."""
    library = _parse(path)
    where = f"{path}: {cell}"
    group = subgroup(library, "cell", cell.upper())
    if group is None:
        raise CompareError(f"{path}: no cell {cell.upper()}")
    pins = {str(p.args[0]).strip('"'): p for p in group.get_groups("pin")}
    if "Q" not in pins or data_pin not in pins:
        raise CompareError(f"{where}: pins {sorted(pins)} lack Q or {data_pin}")
    delay = _timing(pins["Q"], "rising_edge", f"{where}/Q")
    tables = {name: _table(delay, name, f"{where}/Q") for name in TABLES}
    setup = _timing(pins[data_pin], "setup_rising", f"{where}/{data_pin}")
    for edge in ("rise", "fall"):
        tables[f"setup_{edge}"] = _table(setup, f"{edge}_constraint", f"{where}/{data_pin} setup_rising")
    capacitance = {}
    for name, pin in pins.items():
        if pin["capacitance"] is not None:
            capacitance[name] = float(pin["capacitance"])
    return tables, capacitance


def read_project(path, cell, when=None):
    """The project's CLK to Q tables of one cell, from the timing group of the given side state."""
    library = _parse(path)
    group = subgroup(library, "cell", cell)
    if group is None:
        raise CompareError(f"{path}: no cell {cell}")
    pins = {str(p.args[0]).strip('"'): p for p in group.get_groups("pin")}
    where = f"{path}: {cell}/Q"
    timing = _timing(pins["Q"], "rising_edge", where, related="CLK", when=when)
    capacitance = {name: float(pin["capacitance"]) for name, pin in pins.items() if pin["capacitance"] is not None}
    return {name: _table(timing, name, where) for name in TABLES}, capacitance


# ---------------------------------------------------------------------------
# matching
# ---------------------------------------------------------------------------

def charlib_point(tables, share, where):
    """The one (slew, load) point a CharLib run defines, in the project's terms.

    CharLib's index_1 is its rail-to-rail ramp; `share` (0.6 for 20% to 80%) turns it into the project's slew."""
    points = set()
    for name, table in tables.items():
        if len(table.index_1) != 1 or len(table.index_2) != 1:
            raise CompareError(f"{where}: {name} is {len(table.index_1)} by {len(table.index_2)}; "
                               "each CharLib run here defines one point")
        points.add((table.index_1[0] * share, table.index_2[0]))
    if len(points) != 1:
        raise CompareError(f"{where}: CharLib's tables hold different points {sorted(points)}")
    return points.pop()


def _same(a, b):
    return abs(a - b) <= INDEX_TOLERANCE * max(abs(a), abs(b), 1e-3)


def grid_position(table, slew, load, where):
    """Row and column of an exact grid point; a point off the project's index is refused."""
    rows = [i for i, x in enumerate(table.index_1) if _same(x, slew)]
    columns = [j for j, x in enumerate(table.index_2) if _same(x, load)]
    if len(rows) != 1 or len(columns) != 1:
        raise CompareError(f"{where}: CharLib's point (slew {slew:g} ns, load {load:g} pF) is not on the "
                           f"project's index ({table.index_1} by {table.index_2})")
    return rows[0], columns[0]


def clock_to_q(charlib, edge):
    """CharLib times its delay from the data edge; its applied setup, measured in the same run from the
    same data crossing to the clock's crossing, is taken off to give CLK to Q."""
    return float(charlib[f"cell_{edge}"].values[0, 0] - charlib[f"setup_{edge}"].values[0, 0])


def entries(cell, charlib, project, share, where):
    """One entry per table that both tools define at CharLib's point."""
    slew, load = charlib_point(charlib, share, where)
    found = []
    for name in TABLES:
        i, j = grid_position(project[name], slew, load, f"{where} {name}")
        if name.startswith("cell_"):
            theirs = clock_to_q(charlib, name.removeprefix("cell_"))
        else:
            theirs = float(charlib[name].values[0, 0])
        found.append(Entry(cell, name, project[name].index_1[i], project[name].index_2[j],
                           float(project[name].values[i, j]), theirs))
    return found


# ---------------------------------------------------------------------------
# summaries
# ---------------------------------------------------------------------------

def worst(found):
    """The entry of the largest difference in percent, the first one on a tie."""
    if not found:
        raise CompareError("no entry to pick the worst of")
    return max(found, key=lambda entry: abs(entry.difference_pct))


def median_pct(found):
    """Median of the absolute differences in percent."""
    if not found:
        raise CompareError("no entry to take the median of")
    return float(np.median([abs(entry.difference_pct) for entry in found]))


def per_table(found):
    """{(cell, table): [entries]} in the order first met."""
    groups = {}
    for entry in found:
        groups.setdefault((entry.cell, entry.table), []).append(entry)
    return groups
