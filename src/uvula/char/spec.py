# ---------------------------------------------------------------------------
# spec.py: cell specification files
# ---------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DECKS = ("flop_delay", "clock_gate_delay", "clear_delay")
TABLES = {
    "flop_delay": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "clock_gate_delay": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "clear_delay": ("cell_fall", "fall_transition"),
}
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class SpecError(Exception):
    pass


@dataclass
class Arc:
    deck: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    side: dict
    data: str | None = None
    clock: str | None = None

    @property
    def tables(self):
        return TABLES[self.deck]

    @property
    def name(self):
        return f"{self.related_pin}_{self.pin}_{self.timing_type}"


@dataclass
class CapacitanceSpec:
    pin: str
    states: list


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
        arc = Arc(deck, _need(table, "pin", at, str), _need(table, "related_pin", at, str),
                  _need(table, "timing_type", at, str), _need(table, "timing_sense", at, str),
                  dict(table.get("side", {})), table.get("data"), table.get("clock"))
        for name in (arc.pin, arc.related_pin, arc.data, arc.clock):
            if name is not None and name not in pins:
                raise SpecError(f"{at}: pin {name} not declared")
        if deck == "flop_delay" and arc.data is None:
            raise SpecError(f"{at}: flop_delay needs data")
        if deck == "clear_delay" and (arc.data is None or arc.clock is None):
            raise SpecError(f"{at}: clear_delay needs data and clock")
        _levels([arc.side], at, pins)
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
    drive_kohm = _positive(data, "drive_kohm", where, None)
    setup_ns = _positive(data, "setup_ns", where, 1.0)
    return CellSpec(path, cell, path.stem, drive_kohm, setup_ns, pins, arcs, capacitance, data.get("ff"),
                    data.get("latch"), data.get("statetable"), dict(data.get("attributes", {})))
