# ---------------------------------------------------------------------------
# spec.py: cell specification files
# ---------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DECKS = ("flop_delay", "unate_delay", "clear_delay")
TABLES = {
    "flop_delay": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "unate_delay": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "clear_delay": ("cell_fall", "fall_transition"),
}
ACTIVE = ("rise", "fall")
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class SpecError(Exception):
    pass


@dataclass
class State:
    """Levels of the pins an arc does not drive, and the data pin where it changes."""
    levels: dict
    data: str | None = None

    def describe(self):
        words = [f"{pin}={level}" for pin, level in sorted(self.levels.items())]
        if self.data:
            words.append(f"data {self.data}")
        return " ".join(words) or "no side pins"

    @property
    def when(self):
        """Liberty condition of the side levels, in the order the specification gives them."""
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels.items())

    @property
    def sdf_cond(self):
        """The same condition in SDF syntax."""
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.levels.items())


@dataclass
class Arc:
    deck: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    states: list
    data: str | None = None
    clock: str | None = None
    active: str = "rise"

    @property
    def tables(self):
        return TABLES[self.deck]

    @property
    def edges(self):
        return [edge for edge in ("rise", "fall") if f"cell_{edge}" in self.tables]

    @property
    def name(self):
        return f"{self.related_pin}_{self.pin}_{self.timing_type}"


KINDS = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
         "removal": "removal_rising", "pulse": "min_pulse_width"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass
class Constraint:
    scenario: str
    kind: str
    pin: str
    related_pin: str
    output: str
    tables: list
    side: dict
    data: str | None = None
    clock: str | None = None
    select_high: str | None = None     # what a select pin picks when high: a pin, or "state" for the stored level
    select_low: str | None = None
    states: list = field(default_factory=lambda: [{}])   # searched in turn; the largest requirement is kept

    @property
    def timing_type(self):
        return KINDS[self.kind]

    @property
    def name(self):
        return f"{self.pin}_{self.timing_type}" if self.kind != "pulse" else f"{self.pin}_min_pulse_width"


@dataclass
class CapacitanceSpec:
    pin: str
    states: list


@dataclass
class SetState:
    """Input levels applied in steps, and the output levels they must leave.

    The first step gives every input; each later step changes some of them."""
    steps: list
    expect: dict
    pin: str | None = None      # the input a pin-energy entry toggles

    @property
    def levels(self):
        merged = {}
        for step in self.steps:
            merged.update(step)
        return merged

    @property
    def when(self):
        """Liberty condition of the final levels: inputs in the first step's order, then outputs."""
        levels = self.levels
        words = [name if levels[name] else f"!{name}" for name in self.steps[0]]
        words += [name if level else f"!{name}" for name, level in self.expect.items()]
        return "&".join(words)

    @property
    def pin_when(self):
        """The condition of a pin-energy entry: its state without the toggled pin."""
        return "&".join(word for word in self.when.split("&") if word.lstrip("!") != self.pin)


@dataclass
class CellSpec:
    path: Path
    cell: str
    short: str
    drive_kohm: float
    setup_ns: float
    pins: dict
    arcs: list
    capacitance: list
    ff: dict | None = None
    latch: dict | None = None
    statetable: dict | None = None
    attributes: dict = field(default_factory=dict)
    test_cell: dict | None = None
    leakage: list = field(default_factory=list)       # SetState per leakage state
    pin_energy: list = field(default_factory=list)    # SetState per input pin, with its pin
    constraints: list = field(default_factory=list)

    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]


def _need(table, key, where, kind=None):
    if key not in table:
        raise SpecError(f"{where}: missing field {key}")
    value = table[key]
    if kind is not None and not isinstance(value, kind):
        raise SpecError(f"{where}: field {key} has the wrong type")
    return value


def _positive(table, key, where, default):
    value = table.get(key, default) if default is not None else _need(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SpecError(f"{where}: field {key} must be a positive number")
    return float(value)


def _levels(states, where, pins):
    for state in states:
        for name, level in state.items():
            if name not in pins or pins[name]["direction"] != "input":
                raise SpecError(f"{where}: {name} is not an input pin")
            if level not in (0, 1):
                raise SpecError(f"{where}: level of {name} must be 0 or 1")


def _test_cell(table, where, pins):
    if table is None:
        return None
    if not isinstance(table.get("ff"), dict) or not isinstance(table.get("pins"), dict):
        raise SpecError(f"{where}: test_cell needs ff and pins")
    _storage(table["ff"], f"{where}: test_cell ff")
    for name in table["pins"]:
        if name not in pins:
            raise SpecError(f"{where}: test_cell pin {name} not declared")
    return table


def _storage(group, where):
    state = group.get("state")
    if not isinstance(state, list) or len(state) != 2 or not all(isinstance(s, str) for s in state):
        raise SpecError(f"{where}: field state must name two variables")


def _set_state(table, where, pins, toggled=None):
    steps = _need(table, "steps", where, list)
    expect = _need(table, "expect", where, dict)
    if not steps or not all(isinstance(step, dict) and step for step in steps):
        raise SpecError(f"{where}: field steps must list tables of levels, none empty")
    _levels(steps, where, pins)
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    missing = set(inputs) - set(steps[0])
    if missing:
        raise SpecError(f"{where}: the first step leaves {', '.join(sorted(missing))} without a level")
    outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
    if sorted(expect) != sorted(outputs):
        raise SpecError(f"{where}: field expect must give the level of every output ({', '.join(outputs)})")
    for level in expect.values():
        if level not in (0, 1):
            raise SpecError(f"{where}: expected output levels must be 0 or 1")
    if toggled is not None and (toggled not in pins or pins[toggled]["direction"] != "input"):
        raise SpecError(f"{where}: {toggled} is not an input pin")
    return SetState(steps, dict(expect), toggled)


def _power_states(data, where, pins):
    leakage = [_set_state(table, f"{where}: leakage {i + 1}", pins) for i, table in enumerate(data.get("leakage", []))]
    if not leakage:
        raise SpecError(f"{where}: no leakage state")
    seen = {}
    for i, state in enumerate(leakage):
        if state.when in seen:
            raise SpecError(f"{where}: leakage {i + 1} repeats the state {state.when} of leakage {seen[state.when]}")
        seen[state.when] = i + 1
    energy = []
    for i, table in enumerate(data.get("pin_energy", [])):
        at = f"{where}: pin_energy {i + 1}"
        energy.append(_set_state(table, at, pins, _need(table, "pin", at, str)))
    seen = {}
    for i, entry in enumerate(energy):
        key = (entry.pin, frozenset(entry.pin_when.split("&")))
        if key in seen:
            raise SpecError(f"{where}: pin_energy {i + 1} repeats the state {entry.pin_when} of {entry.pin} in "
                            f"pin_energy {seen[key]}")
        seen[key] = i + 1
    counted = {entry.pin for entry in energy}
    for name, pin in pins.items():
        if pin["direction"] == "input" and name not in counted:
            raise SpecError(f"{where}: input {name} needs at least one pin_energy entry")
    return leakage, energy


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: cell specification missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    where = str(path)
    cell = _need(data, "cell", where, str)
    pins = _need(data, "pins", where, dict)
    for name, pin in pins.items():
        if not isinstance(pin, dict) or pin.get("direction") not in ("input", "output", "internal"):
            raise SpecError(f"{where}: pin {name} needs direction input, output or internal")
    arcs = []
    for i, table in enumerate(data.get("arc", [])):
        at = f"{where}: arc {i + 1}"
        deck = _need(table, "deck", at, str)
        if deck not in DECKS:
            raise SpecError(f"{at}: deck {deck} unknown (known: {', '.join(DECKS)})")
        if "side" in table and "states" in table:
            raise SpecError(f"{at}: give side or states, not both")
        raw = table.get("states", [table.get("side", {})])
        if not isinstance(raw, list) or not raw or not all(isinstance(s, dict) for s in raw):
            raise SpecError(f"{at}: field states must list at least one table of levels")
        states = []
        for state in raw:
            levels = {k: v for k, v in state.items() if k != "data"}
            _levels([levels], at, pins)
            states.append(State(levels, state.get("data")))
        arc = Arc(deck, _need(table, "pin", at, str), _need(table, "related_pin", at, str),
                  _need(table, "timing_type", at, str), _need(table, "timing_sense", at, str),
                  states, table.get("data"), table.get("clock"), table.get("active", "rise"))
        for name in (arc.pin, arc.related_pin, arc.data, arc.clock, *(s.data for s in states)):
            if name is not None and name not in pins:
                raise SpecError(f"{at}: pin {name} not declared")
        if pins[arc.pin]["direction"] != "output":
            raise SpecError(f"{at}: pin {arc.pin} is not an output")
        for name in (arc.related_pin, arc.data, arc.clock, *(s.data for s in states)):
            if name is not None and pins[name]["direction"] != "input":
                raise SpecError(f"{at}: pin {name} is not an input")
        if arc.active not in ACTIVE:
            raise SpecError(f"{at}: field active must be rise or fall")
        if "active" in table and deck != "flop_delay":
            raise SpecError(f"{at}: field active belongs to flop_delay arcs only")
        if deck != "clear_delay":
            for state in states:
                driven = {arc.related_pin, state.data or arc.data, arc.clock} & set(state.levels)
                if driven:
                    raise SpecError(f"{at}: a state gives a level to driven pin {', '.join(sorted(driven))}")
        # each state of several becomes a timing group of its own, named by its when
        if len(states) > 1 and not all(state.levels for state in states):
            raise SpecError(f"{at}: a state of several gives no side level, so its group would have no when")
        if len({frozenset(state.levels.items()) for state in states}) < len(states):
            raise SpecError(f"{at}: two states have the same side levels, so their groups would share a when")
        if any(arc.name == other.name for other in arcs):
            raise SpecError(f"{at}: a second arc {arc.name}")
        if deck == "flop_delay" and any((s.data or arc.data) is None for s in states):
            raise SpecError(f"{at}: flop_delay needs data")
        if deck == "clear_delay":
            if arc.data is None or arc.clock is None:
                raise SpecError(f"{at}: clear_delay needs data and clock")
            if any(arc.clock not in s.levels or arc.data not in s.levels for s in states):
                raise SpecError(f"{at}: each clear_delay state gives the levels of {arc.clock} and {arc.data}")
        arcs.append(arc)
    if not arcs:
        raise SpecError(f"{where}: no arc")
    capacitance = []
    for i, table in enumerate(data.get("capacitance", [])):
        at = f"{where}: capacitance {i + 1}"
        spec = CapacitanceSpec(_need(table, "pin", at, str), list(_need(table, "states", at, list)))
        if not spec.states:
            raise SpecError(f"{at}: needs at least one state")
        _levels(spec.states, at, pins)
        capacitance.append(spec)
    missing = set(n for n, p in pins.items() if p["direction"] == "input") - {c.pin for c in capacitance}
    if missing:
        raise SpecError(f"{where}: no capacitance entry for input {', '.join(sorted(missing))}")
    constraints = []
    for i, table in enumerate(data.get("constraint", [])):
        at = f"{where}: constraint {i + 1}"
        kind = _need(table, "kind", at, str)
        if kind not in KINDS:
            raise SpecError(f"{at}: kind {kind} unknown (known: {', '.join(KINDS)})")
        tables = _need(table, "tables", at, list)
        if not tables or any(t not in CONSTRAINT_TABLES for t in tables):
            raise SpecError(f"{at}: tables must list rise_constraint or fall_constraint")
        c = Constraint(_need(table, "scenario", at, str), kind, _need(table, "pin", at, str),
                       _need(table, "related_pin", at, str), _need(table, "output", at, str), tables,
                       dict(table.get("side", {})), table.get("data"), table.get("clock"),
                       table.get("select_high"), table.get("select_low"), list(table.get("states", [{}])))
        for pick in (c.select_high, c.select_low):
            if pick is not None and pick != "state" and (pick not in pins or pins[pick]["direction"] != "input"):
                raise SpecError(f"{at}: select picks {pick}, which is not an input pin")
        if not c.states or not all(isinstance(s, dict) for s in c.states):
            raise SpecError(f"{at}: field states must list tables")
        for state in c.states:
            if "captured" in state and state["captured"] not in (0, 1):
                raise SpecError(f"{at}: captured must be 0 or 1")
            _levels([{k: v for k, v in state.items() if k != "captured"}], at, pins)
        for name in (c.pin, c.related_pin, c.data, c.clock):
            if name is not None and (name not in pins or pins[name]["direction"] != "input"):
                raise SpecError(f"{at}: {name} is not an input pin")
        if c.output not in pins or pins[c.output]["direction"] != "output":
            raise SpecError(f"{at}: {c.output} is not an output pin")
        _levels([c.side], at, pins)
        if any(c.name == other.name for other in constraints):
            raise SpecError(f"{at}: a second constraint {c.name}")
        constraints.append(c)
    for kind in ("ff", "latch"):
        if kind in data:
            _storage(data[kind], f"{where}: {kind}")
    drive_kohm = _positive(data, "drive_kohm", where, None)
    setup_ns = _positive(data, "setup_ns", where, 1.0)
    leakage, pin_energy = _power_states(data, where, pins)
    return CellSpec(path, cell, path.stem, drive_kohm, setup_ns, pins, arcs, capacitance, data.get("ff"),
                    data.get("latch"), data.get("statetable"), dict(data.get("attributes", {})),
                    _test_cell(data.get("test_cell"), where, pins), leakage=leakage, pin_energy=pin_energy,
                    constraints=constraints)
