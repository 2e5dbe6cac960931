# ---------------------------------------------------------------------------
# sdf.py: SDF of a clock path's cell and wire delays
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SDF_VERSION = "3.0"
TIMESCALE   = "1ns"          # every delay below is in ns
DIGITS      = 6              # decimals written, 1 fs
DATE        = "not dated, so that a rewrite gives the same file"
TOLERANCE   = 1e-3           # ns, OpenSTA's arrival against the sum of the written delays
EDGES       = ("posedge", "negedge")
CALCULATOR  = "dmp_ceff_elmore"   # the SDF sets every delay, so the calculator gives only the slews

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """IOPATH of one cell instance; rise and fall are the delays to the output's rising and falling edge."""
    instance: str
    cell: str
    related_pin: str
    pin: str
    rise: float                   # ns
    fall: float                   # ns
    edge: str | None = None       # posedge or negedge of related_pin, None for a unate arc
    condition: str | None = None  # SDF COND expression, as the Liberty's sdf_cond states it


@dataclass(frozen=True)
class Wire:
    """INTERCONNECT from the driver's pin to one sink pin (instance/PIN, or a port of the design)."""
    driver: str
    sink: str
    rise: float                   # ns
    fall: float                   # ns


@dataclass(frozen=True)
class Sink:
    wire: Wire
    arc: Arc | None = None        # the sink cell's own arc (a flop's CLK to Q); None for a load port


@dataclass(frozen=True)
class ClockPath:
    """A gate driving one net into its sinks. The gate's arc must be unate and positive, as a clock gate's is."""
    design: str
    gate: Arc
    sinks: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

def _name(text, what):
    if not isinstance(text, str) or not NAME.fullmatch(text):
        raise SdfError(f"{what} {text!r} is no plain name")
    return text


def _pin(text, what):
    """instance/PIN or a port."""
    if not isinstance(text, str):
        raise SdfError(f"{what} {text!r} is no pin")
    parts = text.split("/")
    if len(parts) > 2:
        raise SdfError(f"{what} {text!r} holds more than one divider")
    for part in parts:
        _name(part, what)
    return text


def _delay(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SdfError(f"{what} = {value!r} ns must be a finite delay of zero or more")
    return float(value)


def _arc(arc, what):
    _name(arc.instance, f"{what}: instance")
    _name(arc.cell, f"{what}: cell")
    _name(arc.related_pin, f"{what}: related pin")
    _name(arc.pin, f"{what}: pin")
    _delay(arc.rise, f"{what}: rise")
    _delay(arc.fall, f"{what}: fall")
    if arc.edge is not None and arc.edge not in EDGES:
        raise SdfError(f"{what}: edge {arc.edge!r} is neither posedge nor negedge")
    if arc.condition is not None and (not isinstance(arc.condition, str) or not arc.condition.strip()
                                      or any(c in arc.condition for c in "()\n")):
        raise SdfError(f"{what}: condition {arc.condition!r} is no single SDF expression")


def check(path):
    """Refuses a path whose names, delays or connections do not fit together."""
    _name(path.design, "design")
    _arc(path.gate, "gate")
    if path.gate.edge is not None:
        raise SdfError(f"gate {path.gate.instance}: a clock gate's arc is unate, not {path.gate.edge}")
    driver = f"{path.gate.instance}/{path.gate.pin}"
    seen = set()
    instances = {path.gate.instance}
    for n, sink in enumerate(path.sinks, 1):
        where = f"sink {n}"
        wire = sink.wire
        _pin(wire.driver, f"{where}: driver")
        _pin(wire.sink, f"{where}: sink")
        _delay(wire.rise, f"{where}: wire rise")
        _delay(wire.fall, f"{where}: wire fall")
        if wire.driver != driver:
            raise SdfError(f"{where}: the wire starts at {wire.driver}, the gate drives {driver}")
        if wire.sink in seen:
            raise SdfError(f"{where}: sink pin {wire.sink} named twice")
        seen.add(wire.sink)
        if sink.arc is None:
            continue
        _arc(sink.arc, where)
        if wire.sink != f"{sink.arc.instance}/{sink.arc.related_pin}":
            raise SdfError(f"{where}: the wire ends at {wire.sink}, the arc starts at "
                           f"{sink.arc.instance}/{sink.arc.related_pin}")
        if sink.arc.instance in instances:
            raise SdfError(f"{where}: instance {sink.arc.instance} holds a second arc")
        instances.add(sink.arc.instance)
    return path


# ---------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------

def _value(value):
    text = f"{value:.{DIGITS}f}"
    return f"({text}:{text}:{text})"


def _iopath(arc):
    source = f"({arc.edge} {arc.related_pin})" if arc.edge else arc.related_pin
    line = f"(IOPATH {source} {arc.pin} {_value(arc.rise)} {_value(arc.fall)})"
    return f"(COND {arc.condition} {line})" if arc.condition else line


def _cell(celltype, instance, entries):
    lines = ["  (CELL", f'    (CELLTYPE "{celltype}")', f"    (INSTANCE{' ' + instance if instance else ''})",
             "    (DELAY", "      (ABSOLUTE"]
    lines += [f"        {entry}" for entry in entries]
    lines += ["      )", "    )", "  )"]
    return lines


def _triple(value, what, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SdfError(f"{what} = {value!r} {unit} is not a finite number")
    return f"{value:g}:{value:g}:{value:g}"


def stamp(what, source=None, command=None):
    """Comment lines naming the generator, the command and the commit."""
    from ..liberty.writer import generator_comment
    lines = generator_comment(what).splitlines()
    commit = next(line for line in lines if "commit:" in line).split("commit:", 1)[1].strip(" */")
    command = command or next(line for line in lines if "command:" in line).split("command:", 1)[1].strip()
    made = f"Generated by uvula-ladder (uvula.drive.sdf){f' from {source}' if source else ''}; do not edit."
    return [f"// {what}", f"// {made}", f"// command: {command}", f"// commit: {commit}"]


def body(path, voltage=None, temperature=None, process=None):
    """The DELAYFILE itself, without the comment lines that name the run."""
    check(path)
    header = [f'  (SDFVERSION "{SDF_VERSION}")', f'  (DESIGN "{path.design}")', f'  (DATE "{DATE}")',
              '  (VENDOR "uvula-ladder")', '  (PROGRAM "uvula.drive.sdf")', "  (DIVIDER /)"]
    if voltage is not None:
        header.append(f"  (VOLTAGE {_triple(voltage, 'voltage', 'V')})")
    if process is not None:
        header.append(f'  (PROCESS "{_name(process, "process")}")')
    if temperature is not None:
        header.append(f"  (TEMPERATURE {_triple(temperature, 'temperature', 'C')})")
    header.append(f"  (TIMESCALE {TIMESCALE})")

    lines = ["(DELAYFILE", *header]
    wires = [f"(INTERCONNECT {s.wire.driver} {s.wire.sink} {_value(s.wire.rise)} {_value(s.wire.fall)})"
             for s in path.sinks]
    if wires:
        lines += _cell(path.design, None, wires)
    lines += _cell(path.gate.cell, path.gate.instance, [_iopath(path.gate)])
    for sink in path.sinks:
        if sink.arc is not None:
            lines += _cell(sink.arc.cell, sink.arc.instance, [_iopath(sink.arc)])
    lines += [")", ""]
    return "\n".join(lines)


def text(path, voltage=None, temperature=None, process=None, source=None, command=None):
    what = f"{path.design}.sdf: cell and wire delays of the clock path"
    return "\n".join([*stamp(what, source, command), body(path, voltage, temperature, process)])


def write(target, path, **header):
    from ..liberty.writer import write_atomic
    write_atomic(Path(target), text(path, **header))
    return Path(target)


# ---------------------------------------------------------------------------
# arrivals the file should give
# ---------------------------------------------------------------------------

def arrivals(path):
    """{pin: {"rise": ns, "fall": ns}} that a timer reading the file must give, with the clock edges at the
    gate's input at zero: the gate's output, every sink pin and every sink arc's output."""
    check(path)
    gate = f"{path.gate.instance}/{path.gate.pin}"
    found = {gate: {"rise": path.gate.rise, "fall": path.gate.fall}}
    for sink in path.sinks:
        wire = sink.wire
        at = {"rise": path.gate.rise + wire.rise, "fall": path.gate.fall + wire.fall}
        found[wire.sink] = at
        arc = sink.arc
        if arc is None:
            continue
        # an edge-triggered output starts from its clock edge whichever way it goes
        start = {"posedge": (at["rise"], at["rise"]), "negedge": (at["fall"], at["fall"]),
                 None: (at["rise"], at["fall"])}[arc.edge]
        found[f"{arc.instance}/{arc.pin}"] = {"rise": start[0] + arc.rise, "fall": start[1] + arc.fall}
    return found


def compare(expected, timed, tolerance=TOLERANCE):
    """Problems where a timer's arrivals ({pin: {"rise", "fall"}} in ns) differ from the file's sums by more
    than `tolerance`; a pin or edge the timer did not report is a problem too."""
    problems = []
    for pin, edges in expected.items():
        for edge, value in edges.items():
            got = timed.get(pin, {}).get(edge)
            if got is None or not math.isfinite(got):
                problems.append(f"{pin} {edge}: no arrival reported")
            elif abs(got - value) > tolerance:
                problems.append(f"{pin} {edge}: arrival {got:.6f} ns, the SDF sums to {value:.6f} ns "
                                f"({(got - value) * 1e3:+.3f} ps)")
    return problems


def check_arrivals(path, sdf_file, liberty, verilog, top, spef_file, clock, slew, loads=None, ties=None,
                   tolerance=TOLERANCE, log=None):
    """OpenSTA times the path from the Liberty, netlist, SPEF and SDF file, and each arrival of `arrivals(path)`
    must come out within `tolerance` (ns). Returns baseline.Run with the differences among its problems."""
    from . import baseline
    expected = arrivals(path)
    result = baseline.run(liberty, verilog, top, spef_file, clock, slew, list(expected), loads, ties,
                          [CALCULATOR], sdf=sdf_file, log=log)
    if result.status == 0:
        result.problems += compare(expected, result.arrivals(CALCULATOR), tolerance)
    return result
