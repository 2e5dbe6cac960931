# ---------------------------------------------------------------------------
# trees.py: tree descriptions and the RLC network they build
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.paths import Kit, KitError
from . import inductance, layers
from .network import LumpedTree

UM, PS, FF = 1e-6, 1e-12, 1e-15
SECTIONS = 50                     # sections per segment of the lumped tree
LIBRARY  = "lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib"


class TreeError(Exception):
    pass


@dataclass
class Segment:
    name: str
    parent: str                   # "driver" or a segment's name
    layer: str
    width: float                  # um
    length: float                 # um
    r: float = 0.0                # ohm/m, signal and return together
    l: float = 0.0                # H/m, loop
    c: float = 0.0                # F/m to ground


@dataclass
class Sink:
    name: str
    at: str                       # segment whose far end it sits on
    capacitance: float            # F
    cell: str | None = None
    pin: str | None = None


@dataclass
class Driver:
    resistance: float             # ohm
    rise: float                   # s, the input ramp from rail to rail
    cell: str | None = None       # a cell and arc stand behind the resistance and ramp
    arc: str | None = None


@dataclass
class Coupling:
    first: str
    second: str
    c: float                      # F/m between the two
    m: float                      # H/m, loop mutual inductance


@dataclass
class WireTree:
    name: str
    source: str                   # file it was read from
    driver: Driver
    segments: list                # parents before children
    sinks: list
    couplings: list = field(default_factory=list)
    temperature: float = 25.0
    variant: str = "nom"
    inductance: str = "high"
    coupled: list = field(default_factory=list)     # [[coupled]] tables as read

    def segment(self, name):
        for segment in self.segments:
            if segment.name == name:
                return segment
        raise TreeError(f"{self.source}: no segment {name!r}")


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def _field(table, key, where, kind=float, positive=True, required=True):
    if key not in table:
        if required:
            raise TreeError(f"{where}: field {key} missing")
        return None
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TreeError(f"{where}: field {key} = {value!r} is not a number")
        value = float(value)
        if positive and value <= 0:
            raise TreeError(f"{where}: field {key} = {value:g} must be above zero")
        if value < 0:
            raise TreeError(f"{where}: field {key} = {value:g} is negative")
    elif not isinstance(value, kind):
        raise TreeError(f"{where}: field {key} = {value!r} is not a {kind.__name__}")
    return value


def _order(segments, source):
    """Segments with every parent before its children; an unknown parent or a loop is refused."""
    names = [s.name for s in segments]
    if len(set(names)) != len(names):
        raise TreeError(f"{source}: segment names repeat")
    known = {"driver"}
    ordered, left = [], list(segments)
    while left:
        ready = [s for s in left if s.parent in known]
        if not ready:
            unknown = [s for s in left if s.parent not in names and s.parent != "driver"]
            if unknown:
                s = unknown[0]
                raise TreeError(f"{source}: segment {s.name}: field parent names {s.parent!r}, "
                                "which is no segment")
            raise TreeError(f"{source}: segments {', '.join(s.name for s in left)} form a loop of parents")
        for s in ready:
            ordered.append(s)
            known.add(s.name)
            left.remove(s)
    return ordered


def _driver(table, source, library):
    where = f"{source}: [driver]"
    if not isinstance(table, dict):
        raise TreeError(f"{source}: [driver] missing")
    cell = _field(table, "cell", where, str, required=False)
    if cell is None:
        return Driver(_field(table, "resistance", where, positive=False), _field(table, "rise", where) * PS)
    related, pin = _field(table, "related_pin", where, str), _field(table, "pin", where, str)
    slew = _field(table, "slew", where)
    resistance, rise = cell_driver(library, cell, related, pin, slew, where)
    return Driver(resistance, rise, cell, f"{related} to {pin} at an input slew of {slew:g} ns")


# ---------------------------------------------------------------------------
# cells from the written library
# ---------------------------------------------------------------------------

def _cell_group(library, cell, where):
    from ..kit.liberty import parsed_library, subgroup
    path = Path(library)
    if not path.is_file():
        raise TreeError(f"{where}: library {path} missing")
    group = subgroup(parsed_library(path), "cell", cell)
    if group is None:
        raise TreeError(f"{where}: {path} has no cell {cell}")
    return {str(p.args[0]).strip('"'): p for p in group.get_groups("pin")}


def cell_driver(library, cell, related, pin, slew, where):
    """Source resistance (ohm) and ramp (s) of a cell arc: the slope of cell_rise against load over the
    table's two largest loads, and the rail-to-rail ramp of its rise transition at the smallest load."""
    from ..liberty.table import lookup
    pins = _cell_group(library, cell, where)
    if pin not in pins:
        raise TreeError(f"{where}: {cell} has no pin {pin}")
    for timing in pins[pin].get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != related:
            continue
        tables = {}
        for name in ("cell_rise", "rise_transition"):
            lut = timing.get_groups(name)[0]
            tables[name] = (lut.get_array("index_1")[0].tolist(), lut.get_array("index_2")[0].tolist(),
                            lut.get_array("values"))
        index_1, index_2, values = tables["cell_rise"]
        if not index_1[0] <= slew <= index_1[-1]:
            raise TreeError(f"{where}: slew {slew:g} ns lies off {cell} {related} to {pin}'s index")
        a, b = index_2[-2], index_2[-1]
        slope = (lookup(index_1, index_2, values, slew, b) - lookup(index_1, index_2, values, slew, a)) / (b - a)
        index_1, index_2, values = tables["rise_transition"]
        transition = lookup(index_1, index_2, values, slew, index_2[0])
        return slope * 1e3, transition * 1e-9 / 0.6
    raise TreeError(f"{where}: {cell} has no arc {related} to {pin}")


def pin_capacitance(library, cell, pin, where="tree"):
    pins = _cell_group(library, cell, where)
    if pin not in pins or pins[pin]["capacitance"] is None:
        raise TreeError(f"{where}: {cell} has no capacitance on pin {pin}")
    return float(pins[pin]["capacitance"]) * 1e-12


def load_toml(path, error=TreeError):
    """The table of a TOML description; a file that cannot be read or parsed raises `error` naming it."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as caught:
        raise error(f"{path}: {caught.strerror}") from None
    except tomllib.TOMLDecodeError as caught:
        raise error(f"{path}: {caught}") from None


def read(path, library=None, temperature=None, inductance_choice=None):
    """A tree description; each garbled field stops with the file and field named. `library` and
    `temperature` replace the description's, as a bench run at another corner needs."""
    path = Path(path)
    data = load_toml(path)
    source = str(path)
    name = _field(data, "name", source, str)
    temperature_field = _field(data, "temperature", source, positive=False, required=False)
    variant = _field(data, "variant", source, str, required=False) or "nom"
    choice = data.get("inductance", "high") if inductance_choice is None else inductance_choice
    if isinstance(choice, float):
        if not math.isfinite(choice) or choice <= 0:
            raise TreeError(f"{source}: field inductance = {choice!r} pH/um must be above zero")
    elif choice not in ("low", "high") and choice not in range(inductance.STEPS):
        raise TreeError(f"{source}: field inductance = {choice!r} is not low, high, a step "
                        f"0 to {inductance.STEPS - 1} or a value in pH/um (with a decimal point)")
    library = library or _field(data, "library", source, str, required=False) or LIBRARY
    driver = _driver(data.get("driver"), source, library)
    segments = []
    for n, table in enumerate(data.get("segment", [])):
        where = f"{source}: segment {n + 1}"
        layer = _field(table, "layer", where, str)
        try:
            layers.check_layer(layer)
        except KitError as error:
            raise TreeError(f"{where}: field layer: {error}") from None
        segments.append(Segment(_field(table, "name", where, str), _field(table, "parent", where, str),
                                layer, _field(table, "width", where), _field(table, "length", where)))
    if not segments:
        raise TreeError(f"{source}: no [[segment]]")
    segments = _order(segments, source)
    names = {s.name for s in segments}
    sinks = []
    for n, table in enumerate(data.get("sink", [])):
        where = f"{source}: sink {n + 1}"
        at = _field(table, "at", where, str)
        if at not in names:
            raise TreeError(f"{where}: field at names {at!r}, which is no segment")
        cell = _field(table, "cell", where, str, required=False)
        if cell is None:
            capacitance = _field(table, "capacitance", where) * FF
            sinks.append(Sink(_field(table, "name", where, str), at, capacitance))
        else:
            pin = _field(table, "pin", where, str)
            sinks.append(Sink(_field(table, "name", where, str), at, pin_capacitance(library, cell, pin, where),
                              cell, pin))
    if not sinks:
        raise TreeError(f"{source}: no [[sink]]")
    given = temperature
    if given is None:
        given = 25.0 if temperature_field is None else temperature_field
    return WireTree(name, source, driver, segments, sinks, [], given, variant, choice, data.get("coupled", []))


# ---------------------------------------------------------------------------
# building
# ---------------------------------------------------------------------------

def _per_metre(tree, segment, kit, grid):
    """Loop R, loop L and ground C of one segment per metre."""
    where = f"{tree.source}: segment {segment.name}"
    try:
        c = layers.ground_capacitance(segment.layer, segment.width, tree.variant, kit) / UM
        found = inductance.bracket(segment.layer, segment.width, tree.temperature, tree.variant, grid, kit)
    except KitError as error:
        raise TreeError(f"{where}: {error}") from None
    low_r, high_r = found.loop_resistance
    if isinstance(tree.inductance, float):
        # a value given outright returns through the strap, as at the top of the bracket
        return high_r / UM, tree.inductance * 1e-6, c        # pH/um is 1e-6 H/m
    step = {"low": 0, "high": inductance.STEPS - 1}.get(tree.inductance, tree.inductance)
    share = step / (inductance.STEPS - 1)
    # between the ends the return's geometry is not defined; its resistance follows the inductance's step
    r = low_r * (high_r / low_r) ** share / UM
    return r, found.values[step] / UM, c


def line(name, layer, width, length, driver, sink, step, temperature=25.0, variant="nom", kit=None, grid=None):
    """A single line built without a description: `driver` a Driver, `sink` its far-end capacitance (F),
    `step` the bracket step of its inductance."""
    tree = WireTree(name, f"line {name}", driver, [Segment(name, "driver", layer, width, length)],
                    [Sink("end", name, sink)], [], temperature, variant, step)
    segment = tree.segments[0]
    segment.r, segment.l, segment.c = _per_metre(tree, segment, kit or Kit(), grid)
    return tree


def build(path, kit=None, grid=None, library=None, temperature=None, inductance_choice=None):
    """The tree of a description with every segment's R, L and C per metre filled in; `inductance_choice`
    replaces the description's inductance (low, high, a bracket step or a value in pH/um)."""
    tree = read(path, library, temperature, inductance_choice)
    kit = kit or Kit()
    for segment in tree.segments:
        segment.r, segment.l, segment.c = _per_metre(tree, segment, kit, grid)
    tree.couplings = _couplings(tree, kit)
    return tree


def _couplings(tree, kit):
    """Couplings of each [[coupled]] group; the group's lines take the ground capacitance of a shielded line."""
    found, taken = [], {}
    for n, table in enumerate(tree.coupled):
        where = f"{tree.source}: coupled {n + 1}"
        names = _field(table, "segments", where, list)
        spacing = _field(table, "spacing", where)
        if len(names) != 3:
            raise TreeError(f"{where}: field segments holds {len(names)} lines; coupled lines come in threes")
        for name in names:
            if name in taken:
                raise TreeError(f"{where}: segment {name} is already a line of coupled {taken[name]}")
            taken[name] = n + 1
        lines = [tree.segment(name) for name in names]
        if len({(s.layer, s.width, s.length) for s in lines}) != 1:
            raise TreeError(f"{where}: coupled lines must share layer, width and length")
        line = lines[0]
        try:
            c = layers.coupling_capacitance(line.layer, spacing, tree.variant, kit=kit) / UM
            record = layers.layer(line.layer, tree.variant, kit)
            # the outer lines have one neighbour, the middle line two
            ground = [layers.ground_capacitance(line.layer, line.width, tree.variant, kit, neighbours, spacing) / UM
                      for neighbours in (1, 2, 1)]
        except KitError as error:
            raise TreeError(f"{where}: {error}") from None
        for segment, value in zip(lines, ground):
            segment.c = value
        pitch = line.width + spacing
        bar = (line.width, record.thickness)
        # one return bar for all three loops, a pitch beyond the third line
        places = (0.0, pitch, 2 * pitch, 3 * pitch)
        # the shared return sets how strongly the loops couple; the coupling coefficient it gives scales the
        # line's own loop inductance at the tree's step of the bracket, so that no step couples past 1
        own = [_loop_mutual(bar, places[k], places[k], places[3]) for k in range(3)]
        for a, b in ((0, 1), (1, 2), (0, 2)):
            coefficient = _loop_mutual(bar, places[a], places[b], places[3]) / math.sqrt(own[a] * own[b])
            found.append(Coupling(names[a], names[b], c if b - a == 1 else 0.0, coefficient * line.l))
    return found


def _loop_mutual(bar, first, second, ret):
    """Mutual inductance per um of two signal bars at `first` and `second` (um) whose loops share the return
    bar at `ret`, M12 - M1r - M2r + Lr, in the long-line limit; with first equal to second it is the loop's
    self inductance."""
    def at(length):
        pair = (inductance.self_inductance(length, *bar) if first == second else
                inductance.mutual_inductance(length, bar, bar, abs(second - first)))
        return (pair
                - inductance.mutual_inductance(length, bar, bar, abs(ret - first))
                - inductance.mutual_inductance(length, bar, bar, abs(ret - second))
                + inductance.self_inductance(length, *bar))
    length = 50 * abs(ret - first)
    return (at(2 * length) - at(length)) / length


# ---------------------------------------------------------------------------
# lumped tree
# ---------------------------------------------------------------------------

def lumped(tree, sections=SECTIONS):
    """The tree as a LumpedTree: the source resistance, then `sections` equal sections per segment, each a
    series R-L into a node holding the section's ground and coupling capacitance; sinks at segment ends."""
    names, parent, r, l, c = ["source", "driver"], [-1, 0], [0.0, tree.driver.resistance], [0.0, 0.0], [0.0, 0.0]
    ends, starts = {"driver": 1}, {}
    coupling_c = {}
    for k in tree.couplings:
        coupling_c[k.first] = coupling_c.get(k.first, 0.0) + k.c
        coupling_c[k.second] = coupling_c.get(k.second, 0.0) + k.c
    quiet = set()
    for table in tree.coupled:
        quiet |= {table["segments"][0], table["segments"][2]}
    for segment in tree.segments:
        dl = segment.length * UM / sections
        node = ends[segment.parent]
        if segment.name in quiet:
            # a quiet neighbour has a source branch of its own
            names.append(f"source.{segment.name}")
            parent.append(0)
            r.append(tree.driver.resistance)
            l.append(0.0)
            c.append(0.0)
            node = len(names) - 1
        starts[segment.name] = len(names)
        for k in range(sections):
            names.append(f"{segment.name}.{k + 1}")
            parent.append(node)
            r.append(segment.r * dl)
            l.append(segment.l * dl)
            c.append((segment.c + coupling_c.get(segment.name, 0.0)) * dl)
            node = len(names) - 1
        ends[segment.name] = node
    c = np.array(c)
    sinks = {}
    for sink in tree.sinks:
        c[ends[sink.at]] += sink.capacitance
        sinks[sink.name] = ends[sink.at]
    mutual = []
    for k in tree.couplings:
        dl = tree.segment(k.first).length * UM / sections
        for n in range(sections):
            mutual.append((starts[k.first] + n, starts[k.second] + n, k.m * dl))
    return LumpedTree(names, np.array(parent), np.array(r), np.array(l), c, sinks, mutual)
