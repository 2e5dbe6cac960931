# ---------------------------------------------------------------------------
# cases.py: unseen driver-into-line points and their trees
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from pathlib import Path

from ..corners import corner as find_corner
from ..kit.liberty import parsed_library
from ..kit.paths import Kit, KitError
from ..wires import inductance, trees
from ..wires.trees import FF, UM, TreeError

EDGES        = ("rise", "fall")
LIBRARIES    = "lib"                          # folder holding CORNER/uvula_ladder__CORNER.lib
CELL_SPECS   = "cells"                        # folder of the cell specifications
PREFIX       = "sky130_fd_sc_hd__"
TOP_KEYS     = {"name", "why", "inductance", "driver", "segment", "sink", "expect"}
DRIVER_KEYS  = {"cell", "related_pin", "pin", "when", "slew"}
EXPECT_KEYS  = {"fails"}


class CaseError(TreeError):
    pass


@dataclass
class Case:
    path: Path
    name: str
    why: str
    cell: str
    related_pin: str
    pin: str
    when: str | None           # the timing group's when, None where the arc has a single group
    slew: float                # ns at the driver's input
    inductance: float | None   # pH/um, every segment; None for a tree described otherwise
    fails: str | None = None   # why the model must refuse the point, for a case that must fail

    @property
    def short(self):
        return self.cell.removeprefix(PREFIX)

    def describe(self):
        group = f" when {self.when}" if self.when else ""
        return f"{self.name} ({self.short} {self.related_pin} to {self.pin}{group}, slew {self.slew:g} ns)"


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def _text(table, key, where, required=True):
    if key not in table:
        if required:
            raise CaseError(f"{where}: field {key} missing")
        return None
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise CaseError(f"{where}: field {key} = {value!r} is not a non-empty string")
    return value.strip()


def _unknown(table, known, where):
    extra = sorted(set(table) - known)
    if extra:
        raise CaseError(f"{where}: field {extra[0]} is not a field of a drive case")


def read(path):
    """A drive case: its own fields, checked here; the tree's fields are checked as `tree` builds it."""
    path = Path(path)
    data = trees.load_toml(path, CaseError)
    where = str(path)
    _unknown(data, TOP_KEYS, where)
    name, why = _text(data, "name", where), _text(data, "why", where)

    # a value outright, so that it can lie between the bracket's steps
    if "inductance" not in data:
        raise CaseError(f"{where}: field inductance missing")
    value = data["inductance"]
    if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
        raise CaseError(f"{where}: field inductance = {value!r} is not a value in pH/um above zero "
                        "(written with a decimal point)")

    driver = data.get("driver")
    if not isinstance(driver, dict):
        raise CaseError(f"{where}: [driver] missing")
    at = f"{where}: [driver]"
    _unknown(driver, DRIVER_KEYS, at)
    cell, related, pin = (_text(driver, key, at) for key in ("cell", "related_pin", "pin"))
    when = _text(driver, "when", at, required=False)
    slew = driver.get("slew")
    if slew is None:
        raise CaseError(f"{at}: field slew missing")
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
        raise CaseError(f"{at}: field slew = {slew!r} is not a time in ns above zero")

    fails = None
    if "expect" in data:
        expect = data["expect"]
        if not isinstance(expect, dict):
            raise CaseError(f"{where}: field expect is not a table")
        _unknown(expect, EXPECT_KEYS, f"{where}: [expect]")
        fails = _text(expect, "fails", f"{where}: [expect]")
    for n, sink in enumerate(data.get("sink", [])):
        if isinstance(sink, dict) and ("cell" not in sink or "pin" not in sink):
            raise CaseError(f"{where}: sink {n + 1}: field cell or pin missing; a drive case's sinks are "
                            "cell pins, so that each edge takes its own pin capacitance")
    return Case(path, name, why, cell, related, pin, when, float(slew), value, fails)


# ---------------------------------------------------------------------------
# the written library
# ---------------------------------------------------------------------------

def library_path(corner_name, folder=LIBRARIES):
    corner = find_corner(corner_name)
    return Path(folder) / corner.name / f"uvula_ladder__{corner.name}.lib"


def _cell(library, cell, where):
    path = Path(library)
    if not path.is_file():
        raise CaseError(f"{where}: library {path} missing")
    for group in parsed_library(path).get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            return group
    raise CaseError(f"{where}: {path} has no cell {cell}")


def _pin(library, cell, pin, where):
    for group in _cell(library, cell, where).get_groups("pin"):
        if str(group.args[0]).strip('"') == pin:
            return group
    raise CaseError(f"{where}: {library} has no pin {pin} on {cell}")


def pin_capacitance(library, cell, pin, edge, where="case"):
    """rise_capacitance or fall_capacitance of an input pin, in F."""
    if edge not in EDGES:
        raise CaseError(f"{where}: edge {edge!r} is neither rise nor fall")
    value = _pin(library, cell, pin, where)[f"{edge}_capacitance"]
    if value is None:
        raise CaseError(f"{where}: {library} gives {cell} pin {pin} no {edge}_capacitance")
    value = float(value)
    if not value > 0:
        raise CaseError(f"{where}: {library} gives {cell} pin {pin} a {edge}_capacitance of {value:g} pF")
    return value * 1e3 * FF


def groups(library, cell, related, pin, where="case"):
    """The when of every timing group of an arc in the library, None for a group without one."""
    found = []
    for timing in _pin(library, cell, pin, where).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != related:
            continue
        when = timing["when"]
        found.append(None if when is None else str(when).strip('"'))
    if not found:
        raise CaseError(f"{where}: {library} has no arc {related} to {pin} on {cell}")
    return found


def timing_group(library, case):
    """The case's timing group in the library."""
    where = f"{case.path}: [driver]"
    for timing in _pin(library, case.cell, case.pin, where).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != case.related_pin:
            continue
        when = timing["when"]
        if (None if when is None else str(when).strip('"')) == case.when:
            return timing
    raise CaseError(f"{where}: {library} has no timing group {case.related_pin} to {case.pin}"
                    + (f" when {case.when}" if case.when else " without a when") + f" on {case.cell}")


def table_value(library, case, name, load):
    """A table of the case's group (cell_rise, fall_transition, ...) at its slew and `load` (pF), in ns;
    a load past the table's last is taken at the last."""
    from ..liberty.table import lookup
    found = timing_group(library, case).get_groups(name)
    if not found:
        raise CaseError(f"{case.path}: {library} has no {name} table for {case.describe()}")
    table = found[0]
    index_1, index_2 = table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist()
    if not index_1[0] <= case.slew <= index_1[-1]:
        raise CaseError(f"{case.path}: [driver] field slew = {case.slew:g} ns lies off {name}'s index "
                        f"({index_1[0]:g} to {index_1[-1]:g} ns) in {library}")
    return lookup(index_1, index_2, table.get_array("values"), case.slew, min(max(load, index_2[0]), index_2[-1]))


def check_group(case, library):
    """The case's when must name one timing group of the arc; it may be left out only where the arc has
    exactly one group and that group has no when."""
    found = groups(library, case.cell, case.related_pin, case.pin, f"{case.path}: [driver]")
    named = [when for when in found if when is not None]
    if case.when is None:
        if named:
            raise CaseError(f"{case.path}: [driver] field when missing; {case.cell} {case.related_pin} to "
                            f"{case.pin} has the groups {', '.join(named)}")
        return
    if case.when not in named:
        raise CaseError(f"{case.path}: [driver] field when = {case.when!r} names no timing group of {case.cell} "
                        f"{case.related_pin} to {case.pin} in {library}"
                        + (f" (it has {', '.join(named)})" if named else " (its one group has no when)"))


# ---------------------------------------------------------------------------
# trees
# ---------------------------------------------------------------------------

def check_inductance(case, tree, kit=None, grid=None):
    """The case's inductance must lie inside the bracket of every segment."""
    for segment in tree.segments:
        found = inductance.bracket(segment.layer, segment.width, tree.temperature, tree.variant, grid, kit or Kit())
        low, high = found.low * 1e12, found.high * 1e12
        if not low <= case.inductance <= high:
            raise CaseError(f"{case.path}: field inductance = {case.inductance:g} pH/um lies outside segment "
                            f"{segment.name}'s bracket of {low:.4f} to {high:.4f} pH/um")


def tree(case, edge, corner_name, folder=LIBRARIES, kit=None, grid=None):
    """The built tree of a case at one corner, its sinks holding the pin capacitance of `edge`."""
    return trees_by_edge(case, corner_name, folder, kit, grid, (edge,))[edge]


def trees_by_edge(case, corner_name, folder=LIBRARIES, kit=None, grid=None, edges=EDGES):
    """{edge: built tree} of a case at one corner, built once and copied for the other edge."""
    for edge in edges:
        if edge not in EDGES:
            raise CaseError(f"{case.path}: edge {edge!r} is neither rise nor fall")
    corner = find_corner(corner_name)
    library = library_path(corner.name, folder)
    kit = kit or Kit()
    check_group(case, library)
    try:
        built = trees.build(case.path, kit, grid, library=library, temperature=corner.temp)
    except KitError as error:
        raise CaseError(f"{case.path}: {error}") from None
    if built.couplings or built.coupled:
        raise CaseError(f"{case.path}: field coupled: a drive case holds no coupled lines")
    if built.driver.cell != case.cell:
        raise CaseError(f"{case.path}: [driver] names {case.cell}, the tree reader {built.driver.cell}")
    if case.inductance is not None:
        check_inductance(case, built, kit, grid)
    found = {}
    for edge in edges:
        copy = replace(built, sinks=[replace(sink) for sink in built.sinks])
        for n, sink in enumerate(copy.sinks):
            if sink.cell is not None:
                sink.capacitance = pin_capacitance(library, sink.cell, sink.pin, edge, f"{case.path}: sink {n + 1}")
        found[edge] = copy
    return found


def from_tree(path, slew):
    """A case of any tree description whose driver is a cell, at an input slew of `slew` ns; its inductance
    and sinks stay as the description gives them."""
    path = Path(path)
    data = trees.load_toml(path, CaseError)
    driver = data.get("driver")
    if not isinstance(driver, dict):
        raise CaseError(f"{path}: [driver] missing")
    at = f"{path}: [driver]"
    if "cell" not in driver:
        raise CaseError(f"{at}: field cell missing; the driver model needs a cell behind the tree")
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
        raise CaseError(f"{path}: slew {slew!r} is not a time in ns above zero")
    name = _text(data, "name", str(path))
    cell, related, pin = (_text(driver, key, at) for key in ("cell", "related_pin", "pin"))
    return Case(path, name, "", cell, related, pin, _text(driver, "when", at, required=False), float(slew), None)


def summary(tree):
    """The tree in a few words: its spine's layer, width and length, and its taps and sinks."""
    spine = [s for s in tree.segments if s.name.startswith("spine")] or tree.segments[:1]
    taps = [s for s in tree.segments if s not in spine]
    first = spine[0]
    shape = "line" if not taps else "fishbone spine"
    words = [f"{first.layer} {first.width:g} um {shape} of {sum(s.length for s in spine):g} um"]
    if taps:
        widths = sorted({s.width for s in taps})
        words.append(f"{len(taps)} taps of {'/'.join(f'{w:g}' for w in widths)} um, "
                     f"{min(s.length for s in taps):g} to {max(s.length for s in taps):g} um")
    words.append(f"{len(tree.sinks)} sinks")
    return ", ".join(words)


def total_capacitance(tree):
    """Wires and sink pins together, in F."""
    return sum(s.c * s.length * UM for s in tree.segments) + sum(k.capacitance for k in tree.sinks)


def load(paths):
    """Cases of several files; two cases of one name are refused."""
    found, seen = [], {}
    for path in paths:
        case = read(path)
        if case.name in seen:
            raise CaseError(f"{path}: field name = {case.name!r} repeats that of {seen[case.name]}")
        seen[case.name] = path
        found.append(case)
    if not found:
        raise CaseError("no drive case given")
    return found
