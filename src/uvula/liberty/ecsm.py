# ---------------------------------------------------------------------------
# ecsm.py: ECSM waveform sidecar, writer, reader and interpolation
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..liberty.table import interval
from .writer import generator_comment, number, quoted_list

# header attributes a sidecar repeats from the kit header: units and the thresholds its times use
UNITS = ("time_unit", "voltage_unit", "capacitive_load_unit",
         "input_threshold_pct_rise", "input_threshold_pct_fall",
         "output_threshold_pct_rise", "output_threshold_pct_fall",
         "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
         "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
         "slew_derate_from_library")
EDGES = ("rise", "fall")


class EcsmError(Exception):
    pass


@dataclass
class WaveformSet:
    """Crossing times of one output edge: times[slew][load][fraction] in the library's time unit."""
    edge: str
    fractions: list
    slews: list
    loads: list
    times: np.ndarray


@dataclass
class TimingGroup:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None = None
    sdf_cond: str | None = None
    sets: dict = field(default_factory=dict)        # edge -> WaveformSet
    line: int = 0                                   # lines of the group's first and closing brace
    end: int = 0

    def describe(self):
        return (f"{self.related_pin} to {self.pin} {self.timing_type}"
                + (f" when {self.when}" if self.when else ""))


@dataclass
class Sidecar:
    library: str
    cell: str
    header: dict
    groups: list


# ---------------------------------------------------------------------------
# writer
# ---------------------------------------------------------------------------

def _header_line(name, value):
    value = getattr(value, "value", value)
    if name == "capacitive_load_unit":
        return f'    capacitive_load_unit ({number(float(value[0]))}, "{str(value[1]).strip(chr(34))}");'
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"    {name} : {number(value)};"
    return f'    {name} : "{str(value).strip(chr(34))}";'


def group_lines(pin, related_pin, timing_type, timing_sense, when, sdf_cond, slews, loads, waveforms, fractions):
    """One timing group; `waveforms` maps an edge to its times[slew][load][fraction]."""
    lines = ["            timing () {", f'                related_pin : "{related_pin}";',
             f'                timing_sense : "{timing_sense}";', f'                timing_type : "{timing_type}";']
    if when is not None:
        lines += [f'                when : "{when}";', f'                sdf_cond : "{sdf_cond}";']
    for edge in EDGES:
        if edge not in waveforms:
            continue
        times = np.asarray(waveforms[edge], dtype=float)
        if times.shape != (len(slews), len(loads), len(fractions)):
            raise EcsmError(f"{related_pin} to {pin} {edge}: waveforms are {times.shape}, the grid is "
                            f"{len(slews)} by {len(loads)} by {len(fractions)}")
        lines += [f'                ecsm_waveform_set ("{edge}") {{',
                  f"                    index_1 ({quoted_list(fractions)});"]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                lines += [f'                    ecsm_waveform ("{i * len(loads) + j}") {{',
                          f"                        input_net_transition : {number(slew)};",
                          f"                        total_output_net_capacitance : {number(load)};",
                          f"                        values ({quoted_list(times[i, j])});",
                          "                    }"]
        lines.append("                }")
    lines.append("            }")
    return lines


def sidecar_text(cell, corner, header, arcs, fractions):
    """The sidecar of one cell: `header` is [(name, value)] from the kit, `arcs` are ArcResult whose
    state groups carry their ECSM times."""
    if not arcs:
        raise EcsmError(f"{cell}: no arc to write waveforms of")
    library = f"uvula_ladder__{corner.name}__ecsm"
    lines = [generator_comment(f"ECSM waveforms of {cell} at {corner.name}").rstrip("\n"),
             f"/* index_1 holds shares of the output swing travelled (rising and falling edges alike), and\n"
             f"   values the times at which they are reached from the input's 50% crossing, one waveform\n"
             f"   per point of the NLDM tables in their order. Read by uvula.liberty.ecsm, not by a timing tool. */",
             f'library ("{library}") {{']
    found = dict(header)
    for name in UNITS:
        if name not in found:
            raise EcsmError(f"{cell}: the kit header has no {name}")
        lines.append(_header_line(name, found[name]))
    lines += [f"    nom_voltage : {number(corner.vdd)};", f"    nom_temperature : {number(corner.temp)};",
              f'    cell ("{cell}") {{']
    by_pin = {}
    for result in arcs:
        by_pin.setdefault(result.arc.pin, []).append(result)
    for pin, results in by_pin.items():
        lines.append(f'        pin ("{pin}") {{')
        for result in results:
            arc, several = result.arc, len(result.arc.states) > 1
            for group in result.groups:
                lines += group_lines(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                                     group.state.when if several else None,
                                     group.state.sdf_cond if several else None,
                                     result.index_1, result.index_2, group.ecsm, fractions)
        lines.append("        }")
    lines += ["    }", "}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

_WORD = r"[A-Za-z0-9_.+\-!&|^*\[\]]+"
_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|\\\n|' + _WORD + r'|[(){};:,]|\n|[ \t\r]+|.', re.S)


@dataclass
class _Group:
    name: str
    args: list
    line: int
    end: int = 0
    attributes: dict = field(default_factory=dict)     # name -> (value, line)
    complex: dict = field(default_factory=dict)        # name -> (args, line)
    groups: list = field(default_factory=list)


def _tokens(text, where):
    line = 1
    for match in _TOKEN.finditer(text):
        token = match[0]
        start = line
        line += token.count("\n")
        if token == "\n" or token.isspace() or token.startswith("/*") or token == "\\\n":
            if token.startswith("/*") and not token.endswith("*/"):
                raise EcsmError(f"{where}:{start}: comment never closed")
            continue
        if token.startswith('"') and (len(token) < 2 or not token.endswith('"')):
            raise EcsmError(f"{where}:{start}: string never closed")
        if len(token) == 1 and token not in "(){};:," and not re.fullmatch(_WORD, token):
            if token == '"':
                raise EcsmError(f"{where}:{start}: string never closed")
            if token == "/" and text[match.start():match.start() + 2] == "/*":
                raise EcsmError(f"{where}:{start}: comment never closed")
            raise EcsmError(f"{where}:{start}: unexpected character {token!r}")
        yield token, start


class _Parser:
    def __init__(self, text, where):
        self.items = list(_tokens(text, where))
        self.k = 0
        self.where = where
        self.last = max(1, text.count("\n") + (0 if text.endswith("\n") else 1))

    def peek(self):
        return self.items[self.k] if self.k < len(self.items) else (None, self.last)

    def take(self, wanted=None, what=None):
        token, line = self.peek()
        if token is None:
            raise EcsmError(f"{self.where}:{line}: file ends where {what or wanted!r} was expected")
        if wanted is not None and token != wanted:
            raise EcsmError(f"{self.where}:{line}: {wanted!r} expected, found {token!r}")
        self.k += 1
        return token, line

    def word(self, what):
        token, line = self.take(what=what)
        if token in "(){};:,":
            raise EcsmError(f"{self.where}:{line}: {what} expected, found {token!r}")
        return token, line

    def body(self, group, opened):
        while True:
            token, line = self.peek()
            if token is None:
                raise EcsmError(f"{self.where}:{line}: file ends inside {group.name} opened at line {opened}")
            if token == "}":
                self.k += 1
                group.end = line
                return group
            name, line = self.word("an attribute or group name")
            token, _ = self.take(what="':' or '('")
            if token == ":":
                value, _ = self.word(f"a value of {name}")
                after, _ = self.take(what=f"';' after {name}")
                if after != ";":
                    raise EcsmError(f"{self.where}:{line}: ';' expected after {name} : {value}, found {after!r}")
                if name in group.attributes:
                    raise EcsmError(f"{self.where}:{line}: {name} given twice in {group.name}")
                group.attributes[name] = (value, line)
            elif token == "(":
                args = []
                while self.peek()[0] != ")":
                    value, _ = self.word(f"an argument of {name}")
                    args.append(value)
                    if self.peek()[0] == ",":
                        self.k += 1
                self.take(")")
                after, _ = self.take(what="';' or '{'")
                if after == ";":
                    if name in group.complex:
                        raise EcsmError(f"{self.where}:{line}: {name} given twice in {group.name}")
                    group.complex[name] = (args, line)
                elif after == "{":
                    group.groups.append(self.body(_Group(name, args, line), line))
                else:
                    raise EcsmError(f"{self.where}:{line}: ';' or '{{' expected after {name} (...), found {after!r}")
            else:
                raise EcsmError(f"{self.where}:{line}: ':' or '(' expected after {name}, found {token!r}")

    def library(self):
        name, line = self.word("library")
        if name != "library":
            raise EcsmError(f"{self.where}:{line}: a sidecar starts with a library group, found {name!r}")
        self.take("(")
        args = []
        while self.peek()[0] != ")":
            args.append(self.word("the library name")[0])
        self.take(")")
        self.take("{")
        top = self.body(_Group("library", args, line), line)
        token, at = self.peek()
        if token is not None:
            raise EcsmError(f"{self.where}:{at}: text after the library group ({token!r})")
        return top


def _unquote(value):
    return value[1:-1] if value.startswith('"') and value.endswith('"') else value


def _numbers(args, line, where, what):
    text = ",".join(_unquote(a) for a in args)
    entries = [entry.strip() for entry in text.split(",")]
    try:
        values = [float(entry) for entry in entries]
    except ValueError:
        raise EcsmError(f"{where}:{line}: {what} holds an entry that is not a number") from None
    if not values or not all(math.isfinite(v) for v in values):
        raise EcsmError(f"{where}:{line}: {what} is empty or not finite")
    return values


def _number(group, name, where):
    if name not in group.attributes:
        raise EcsmError(f"{where}:{group.line}: {group.name} has no {name}")
    value, line = group.attributes[name]
    try:
        number_ = float(_unquote(value))
    except ValueError:
        raise EcsmError(f"{where}:{line}: {name} is not a number ({value})") from None
    if not math.isfinite(number_):
        raise EcsmError(f"{where}:{line}: {name} is not finite")
    return number_


def _text(group, name, where, required=True):
    if name not in group.attributes:
        if required:
            raise EcsmError(f"{where}:{group.line}: {group.name} has no {name}")
        return None
    return _unquote(group.attributes[name][0])


def _waveform_set(group, where):
    edge = _unquote(group.args[0]) if len(group.args) == 1 else None
    if edge not in EDGES:
        raise EcsmError(f"{where}:{group.line}: ecsm_waveform_set names no edge (rise or fall)")
    if "index_1" not in group.complex:
        raise EcsmError(f"{where}:{group.line}: ecsm_waveform_set ({edge}) has no index_1")
    args, line = group.complex["index_1"]
    fractions = _numbers(args, line, where, "index_1")
    if any(b <= a for a, b in zip(fractions, fractions[1:])) or fractions[0] <= 0 or fractions[-1] >= 1:
        raise EcsmError(f"{where}:{line}: index_1 must rise strictly inside 0 to 1")
    points = []
    for wave in group.groups:
        if wave.name != "ecsm_waveform":
            raise EcsmError(f"{where}:{wave.line}: unexpected group {wave.name} in ecsm_waveform_set")
        if "values" not in wave.complex:
            raise EcsmError(f"{where}:{wave.line}: ecsm_waveform has no values")
        args, vline = wave.complex["values"]
        times = _numbers(args, vline, where, "values")
        if len(times) != len(fractions):
            raise EcsmError(f"{where}:{vline}: {len(times)} values for {len(fractions)} fractions")
        if any(b < a for a, b in zip(times, times[1:])):
            raise EcsmError(f"{where}:{vline}: crossing times do not increase with the fraction")
        points.append((_number(wave, "input_net_transition", where),
                       _number(wave, "total_output_net_capacitance", where), times, wave.line))
    if not points:
        raise EcsmError(f"{where}:{group.line}: ecsm_waveform_set ({edge}) holds no waveform")
    slews = list(dict.fromkeys(p[0] for p in points))
    loads = list(dict.fromkeys(p[1] for p in points))
    for k, (slew, load, _, line) in enumerate(points):
        expected = (slews[k // len(loads)], loads[k % len(loads)]) if k < len(slews) * len(loads) else None
        if expected != (slew, load):
            raise EcsmError(f"{where}:{line}: waveform {k} is not at the next point of a full grid in table order")
    if len(points) != len(slews) * len(loads) or any(b <= a for a, b in zip(slews, slews[1:])) \
            or any(b <= a for a, b in zip(loads, loads[1:])):
        raise EcsmError(f"{where}:{group.line}: waveforms of ecsm_waveform_set ({edge}) do not form a grid "
                        "with rising indexes")
    times = np.array([p[2] for p in points]).reshape(len(slews), len(loads), len(fractions))
    return WaveformSet(edge, fractions, slews, loads, times)


def parse_sidecar(text, where="sidecar"):
    top = _Parser(text, where).library()
    header = {}
    for name in ("time_unit", "voltage_unit"):
        header[name] = _text(top, name, where)
    if "capacitive_load_unit" not in top.complex:
        raise EcsmError(f"{where}:{top.line}: library has no capacitive_load_unit")
    header["capacitive_load_unit"] = [_unquote(a) for a in top.complex["capacitive_load_unit"][0]]
    for group in top.groups:
        if group.name != "cell":
            raise EcsmError(f"{where}:{group.line}: unexpected group {group.name} in library")
    cells = top.groups
    if len(cells) != 1:
        raise EcsmError(f"{where}:{top.line}: a sidecar holds exactly one cell, found {len(cells)}")
    cell = cells[0]
    groups = []
    for pin in cell.groups:
        if pin.name != "pin" or len(pin.args) != 1:
            raise EcsmError(f"{where}:{pin.line}: unexpected group {pin.name} in cell")
        for timing in pin.groups:
            if timing.name != "timing":
                raise EcsmError(f"{where}:{timing.line}: unexpected group {timing.name} in pin")
            group = TimingGroup(_unquote(pin.args[0]), _text(timing, "related_pin", where),
                                _text(timing, "timing_type", where), _text(timing, "timing_sense", where),
                                _text(timing, "when", where, False), _text(timing, "sdf_cond", where, False),
                                line=timing.line, end=timing.end)
            for child in timing.groups:
                if child.name != "ecsm_waveform_set":
                    raise EcsmError(f"{where}:{child.line}: unexpected group {child.name} in timing")
                waves = _waveform_set(child, where)
                if waves.edge in group.sets:
                    raise EcsmError(f"{where}:{child.line}: a second {waves.edge} waveform set in one timing group")
                group.sets[waves.edge] = waves
            if not group.sets:
                raise EcsmError(f"{where}:{timing.line}: timing group holds no ecsm_waveform_set")
            groups.append(group)
    if not groups:
        raise EcsmError(f"{where}:{cell.line}: cell holds no timing group")
    return Sidecar(_unquote(top.args[0]) if top.args else "", _unquote(cell.args[0]), header, groups)


def without_groups(text, groups, note):
    """The sidecar text with the given timing groups cut out, under a fresh generator comment."""
    lines = text.split("\n")
    cut = set()
    for group in groups:
        if not 0 < group.line <= group.end <= len(lines):
            raise EcsmError(f"timing group {group.describe()} has no line span in the text")
        cut.update(range(group.line - 1, group.end))
    kept = [line for k, line in enumerate(lines) if k not in cut]
    body = "\n".join(kept)
    # the first comment names the generator, and gives way to one naming this step
    if body.startswith("/*") and "*/" in body:
        body = body[body.index("*/") + 2:].lstrip("\n")
    return generator_comment(note) + body


def read_sidecar(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EcsmError(f"{path}: cannot read ({error.strerror})") from None
    return parse_sidecar(text, str(path))


def sidecar_path(build, corner_name, cell):
    return Path(build) / "lib" / corner_name / "ecsm" / f"{cell}.ecsm"


# ---------------------------------------------------------------------------
# interpolation
# ---------------------------------------------------------------------------

def waveform_at(waves, slew, load):
    """Crossing times at one point inside the grid, each fraction bilinear as the NLDM tables are."""
    if not (waves.slews[0] <= slew <= waves.slews[-1] and waves.loads[0] <= load <= waves.loads[-1]):
        raise EcsmError(f"slew {slew:g}, load {load:g} lies outside the waveform grid "
                        f"({waves.slews[0]:g} to {waves.slews[-1]:g}, {waves.loads[0]:g} to {waves.loads[-1]:g})")
    i, j = interval(waves.slews, slew), interval(waves.loads, load)
    t = (slew - waves.slews[i]) / (waves.slews[i + 1] - waves.slews[i])
    u = (load - waves.loads[j]) / (waves.loads[j + 1] - waves.loads[j])
    w = waves.times
    return ((1 - t) * (1 - u) * w[i, j] + t * (1 - u) * w[i + 1, j]
            + (1 - t) * u * w[i, j + 1] + t * u * w[i + 1, j + 1])
