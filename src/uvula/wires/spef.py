# ---------------------------------------------------------------------------
# spef.py: SPEF of a tree's RC part and its OpenSTA check
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import __version__
from .trees import LIBRARY, UM, TreeError

SECTIONS = 20              # pi sections per segment
DATE     = "not dated, so that a rewrite gives the same file"
SCRIPT   = Path(__file__).resolve().parents[3] / "sta" / "read_spef.tcl"
DONE     = "read_spef.tcl: done"
PF       = 1e12            # F to the file's capacitance unit
WIRE_CAP = 1e-6            # pF, how far OpenSTA's wire capacitance may lie from the SPEF total (report_net -digits 6)

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
KEYWORDS = set("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default defparam
    design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive endspecify
    endtable endtask event for force forever fork function generate genvar highz0 highz1 if ifnone incdir include
    initial inout input instance integer join large liblist library localparam macromodule medium module nand
    negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
    pulldown pullup pulsestyle_onevent pulsestyle_ondetect rcmos real realtime reg release repeat rnmos rpmos rtran
    rtranif0 rtranif1 scalared showcancelled signed small specify specparam strong0 strong1 supply0 supply1 table
    task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand weak0
    weak1 while wire wor xnor xor""".split())


class SpefError(Exception):
    pass


# ---------------------------------------------------------------------------
# names and pins
# ---------------------------------------------------------------------------

def _name(text, where):
    if not IDENTIFIER.fullmatch(text) or text in KEYWORDS:
        raise TreeError(f"{where} = {text!r} is no plain Verilog and SPEF name")
    return text


def _single_net(tree):
    if tree.coupled or tree.couplings:
        raise TreeError(f"{tree.source}: coupled lines each have a source of their own, so the tree is no "
                        "single net and is not written as SPEF")


def _driver_pins(tree):
    """Input and output pin of a cell driver, read from the description's [driver] table."""
    try:
        table = tomllib.loads(Path(tree.source).read_text())["driver"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TreeError(f"{tree.source}: [driver] unreadable ({error})") from None
    pins = []
    for key in ("related_pin", "pin"):
        if not isinstance(table.get(key), str):
            raise TreeError(f"{tree.source}: [driver]: field {key} missing")
        pins.append(table[key])
    return tuple(pins)


def _library(tree):
    try:
        data = tomllib.loads(Path(tree.source).read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return LIBRARY
    return data.get("library", LIBRARY)


def cell_pins(library, cells, where):
    """{cell: {pin: direction}} of the named cells, internal pins left out."""
    from ..kit.liberty import parsed_library, subgroup
    path = Path(library)
    if not path.is_file():
        raise TreeError(f"{where}: library {path} missing")
    parsed = parsed_library(path)
    found = {}
    for cell in cells:
        group = subgroup(parsed, "cell", cell)
        if group is None:
            raise TreeError(f"{where}: {path} has no cell {cell}")
        pins = {}
        for pin in group.get_groups("pin"):
            direction = str(pin["direction"]).strip('"')
            if direction != "internal":
                pins[str(pin.args[0]).strip('"')] = direction
        found[cell] = pins
    return found


@dataclass
class Layout:
    """Instances, ports and the net's own pins as both files name them."""
    net: str
    driver_node: str                              # "driver:PIN" or the net's input port
    sink_nodes: dict                              # sink name -> "inst:PIN" or an output port
    instances: list = field(default_factory=list)    # (cell, name, {pin: signal})
    ports: list = field(default_factory=list)        # (direction, name)


def layout(tree, library=None):
    _single_net(tree)
    net = _name(tree.name, f"{tree.source}: field name")
    library = library or _library(tree)
    cells = [tree.driver.cell] if tree.driver.cell else []
    cells += [s.cell for s in tree.sinks if s.cell]
    pins = cell_pins(library, list(dict.fromkeys(cells)), tree.source) if cells else {}
    found = Layout(net, net, {})
    names = {net}

    def port(direction, name):
        if name in names:
            raise TreeError(f"{tree.source}: the name {name} stands for two things in the netlist")
        names.add(name)
        found.ports.append((direction, name))

    def instance(cell, name, own):
        connections = {}
        for pin, direction in pins[cell].items():
            if pin == own:
                connections[pin] = net
            else:
                connections[pin] = f"{name}_{pin}"
                port(direction, connections[pin])
        found.instances.append((cell, name, connections))

    if tree.driver.cell:
        related, pin = _driver_pins(tree)
        cell = tree.driver.cell
        for wanted, direction in ((related, "input"), (pin, "output")):
            if pins[cell].get(wanted) != direction:
                raise TreeError(f"{tree.source}: [driver]: {cell} has no {direction} pin {wanted}")
        names.add("driver")
        instance(cell, "driver", pin)
        found.driver_node = f"driver:{pin}"
    else:
        found.ports.append(("input", net))
    for n, sink in enumerate(tree.sinks):
        if sink.cell is None:
            name = _name(f"load_{sink.name}", f"{tree.source}: sink {n + 1}: port")
            port("output", name)
            found.sink_nodes[sink.name] = name
            continue
        name = _name(sink.name, f"{tree.source}: sink {n + 1}: field name")
        if pins[sink.cell].get(sink.pin) != "input":
            raise TreeError(f"{tree.source}: sink {n + 1}: {sink.cell} has no input pin {sink.pin}")
        if name in names:
            raise TreeError(f"{tree.source}: the name {name} stands for two things in the netlist")
        names.add(name)
        instance(sink.cell, name, sink.pin)
        found.sink_nodes[sink.name] = f"{name}:{sink.pin}"
    return found


def _stamp(what, source, command=None):
    from ..liberty.writer import generator_comment
    lines = generator_comment(what).splitlines()
    commit = next(line for line in lines if "commit:" in line).split("commit:", 1)[1].strip(" */")
    command = command or next(line for line in lines if "command:" in line).split("command:", 1)[1].strip()
    return [f"// {what}", f"// Generated by uvula-ladder (uvula.wires.spef) from {source}; do not edit.",
            f"// command: {command}", f"// commit: {commit}"]


# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

def verilog(tree, module, library=None, command=None):
    """Structural Verilog of the tree's cells on one net named after the tree; every other cell pin is a
    module port of its own, named instance_pin, and a sink without a cell is the output port load_SINK."""
    module = _name(module, f"{tree.source}: module")
    found = layout(tree, library)
    lines = [*_stamp(f"{module}.v: cells of tree {tree.name}", tree.source, command), ""]
    lines.append(f"module {module} (")
    lines += [f"    {name}{',' if n < len(found.ports) - 1 else ''}" for n, (_, name) in enumerate(found.ports)]
    lines.append(");")
    for direction, name in found.ports:
        lines.append(f"    {direction:<6} {name};")
    if tree.driver.cell:
        lines.append(f"    wire   {found.net};")
    lines.append("")
    for cell, name, connections in found.instances:
        pins = ", ".join(f".{pin}({signal})" for pin, signal in connections.items())
        lines.append(f"    {cell} {name} ({pins});")
    for sink in tree.sinks:
        if sink.cell is None:
            lines.append(f"    assign {found.sink_nodes[sink.name]} = {found.net};")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------

def parasitics(tree, sections=SECTIONS, library=None):
    """Node capacitances (F), resistors (ohm) and *CONN entries of the tree's net.

    Each segment is cut into `sections` pi sections, half of a section's capacitance at either end. The
    Elmore delay of every node is then exact, and the driving point's second admittance moment lies
    1 / (4 sections^2) below the distributed line's (0.06% at 20). A sink without a cell is an output port
    whose load sits in *CAP at the port, because no Liberty gives it; a cell's pin capacitance is never
    written."""
    if sections < 1:
        raise TreeError(f"{tree.source}: {sections} sections per segment; at least one is needed")
    found = layout(tree, library)
    counter = itertools.count(1)
    at_end = {}
    for sink in tree.sinks:
        at_end.setdefault(sink.at, []).append(sink)
    caps, resistors, ends = {}, [], {"driver": found.driver_node}

    def add(node, value):
        caps[node] = caps.get(node, 0.0) + value

    for segment in tree.segments:
        dl = segment.length * UM / sections
        r, c = segment.r * dl, segment.c * dl
        sinks = at_end.get(segment.name, [])
        nodes = [f"{found.net}:{next(counter)}" for _ in range(sections - 1)]
        end = found.sink_nodes[sinks[0].name] if sinks else f"{found.net}:{next(counter)}"
        node = ends[segment.parent]
        for following in [*nodes, end]:
            add(node, c / 2)
            resistors.append((node, following, r))
            add(following, c / 2)
            node = following
        ends[segment.name] = end
        for sink in sinks[1:]:
            # a second sink on the same segment end is tied to the first through zero ohm
            resistors.append((end, found.sink_nodes[sink.name], 0.0))
    for sink in tree.sinks:
        if sink.cell is None:
            add(found.sink_nodes[sink.name], sink.capacitance)
    conn = []
    if tree.driver.cell:
        conn.append(f"*I {found.driver_node} O *D {tree.driver.cell}")
    else:
        conn.append(f"*P {found.net} I")
    for sink in tree.sinks:
        node = found.sink_nodes[sink.name]
        conn.append(f"*I {node} I *D {sink.cell}" if sink.cell else f"*P {node} O")
    return found.net, caps, resistors, conn


def _number(value):
    return f"{value:.12g}"


def spef(tree, design, sections=SECTIONS, library=None, command=None):
    """IEEE 1481 SPEF of the tree's RC part, inductance dropped: one *D_NET named after the tree."""
    design = _name(design, f"{tree.source}: design")
    net, caps, resistors, conn = parasitics(tree, sections, library)
    total = sum(caps.values())
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{DATE}"',
        '*VENDOR "uvula-ladder"',
        '*PROGRAM "uvula-ladder"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "PIN_CAP NONE" "MISSING_NETS" "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        *_stamp(f"{design}.spef: RC part of tree {tree.name}, {sections} pi sections per segment", tree.source,
                command),
        "",
        f"*D_NET {net} {_number(total * PF)}",
        "*CONN",
        *conn,
        "*CAP",
    ]
    lines += [f"{n} {node} {_number(value * PF)}" for n, (node, value) in enumerate(caps.items(), 1)]
    lines.append("*RES")
    lines += [f"{n} {a} {b} {_number(value)}" for n, (a, b, value) in enumerate(resistors, 1)]
    lines += ["*END", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# reading SPEF back
# ---------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    total: float                                  # pF, as the *D_NET line states
    line: int
    conn: dict = field(default_factory=dict)      # node -> (kind, direction)
    caps: dict = field(default_factory=dict)      # node -> pF
    resistors: list = field(default_factory=list)  # (a, b, ohm)


UNITS = {"*C_UNIT": "1 PF", "*R_UNIT": "1 OHM"}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{where}: {text!r} is not a finite value of zero or more")
    return value


def read(path):
    """The nets of a SPEF file as this module writes it; every line that does not parse stops the read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: {error.strerror}") from None
    header, nets, net, section = {}, [], None, None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}, line {number}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key = words[0]
        if net is None:
            if key in HEADER:
                header[key] = " ".join(words[1:])
                continue
            if key != "*D_NET":
                raise SpefError(f"{where}: unexpected {key!r} in the header")
        if key == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET before the *END of net {net.name}")
            if len(words) != 3:
                raise SpefError(f"{where}: *D_NET takes a net and its total capacitance")
            net = Net(words[1], _value(words[2], where), number)
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            section = key
        elif key == "*END":
            nets.append(net)
            net, section = None, None
        elif section == "*CONN" and key in ("*I", "*P") and len(words) >= 3:
            net.conn[words[1]] = (key, words[2])
        elif section == "*CAP" and len(words) == 3:
            net.caps[words[1]] = net.caps.get(words[1], 0.0) + _value(words[2], where)
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((words[1], words[2], _value(words[3], where)))
        else:
            raise SpefError(f"{where}: cannot read {line!r}")
    if net is not None:
        raise SpefError(f"{path}: net {net.name} (line {net.line}) has no *END")
    for key in HEADER:
        if key not in header:
            raise SpefError(f"{path}: header lacks {key}")
    for key, unit in UNITS.items():
        if header[key].upper() != unit:
            raise SpefError(f"{path}: {key} {header[key]} is not the {unit} this reader takes")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return nets


def structure(path):
    """What is wrong with the nets of a SPEF file: an empty list is a pass."""
    try:
        nets = read(path)
    except SpefError as error:
        return [str(error)]
    problems = []
    for net in nets:
        where = f"{path}: net {net.name} (line {net.line})"
        drivers = [node for node, (kind, direction) in net.conn.items()
                   if (kind, direction) in (("*I", "O"), ("*P", "I"))]
        if len(drivers) != 1:
            problems.append(f"{where}: {len(drivers)} drivers in *CONN")
            continue
        total = sum(net.caps.values())
        if not math.isclose(total, net.total, rel_tol=1e-9):
            problems.append(f"{where}: *D_NET states {net.total:.6g} pF, *CAP holds {total:.6g} pF")
        neighbours = {}
        for a, b, _ in net.resistors:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        reached, todo = {drivers[0]}, [drivers[0]]
        while todo:
            for other in neighbours.get(todo.pop(), []):
                if other not in reached:
                    reached.add(other)
                    todo.append(other)
        nodes = set(net.conn) | set(net.caps) | set(neighbours)
        loose = sorted(nodes - reached)
        if loose:
            shown = ", ".join(loose[:4]) + (f" and {len(loose) - 4} more" if len(loose) > 4 else "")
            problems.append(f"{where}: {shown} not connected to the driver {drivers[0]} through *RES")
    return problems


# ---------------------------------------------------------------------------
# OpenSTA check
# ---------------------------------------------------------------------------

ALARM     = re.compile(r"error|warning", re.I)
NET_LINE  = re.compile(r"^Net (\S+)$")
WIRE_LINE = re.compile(r"^\s*Wire capacitance: ([0-9.eE+]+)(?:-([0-9.eE+]+))?\s*$")


@dataclass
class Check:
    command: list
    status: int
    output: list                                  # lines OpenSTA printed
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def wire_capacitance(lines):
    """{net: (min, max) pF} from report_net output."""
    found, net = {}, None
    for line in lines:
        match = NET_LINE.match(line)
        if match:
            net = match[1]
            continue
        match = WIRE_LINE.match(line)
        if match and net is not None:
            low = float(match[1])
            found[net] = (low, float(match[2]) if match[2] else low)
    return found


def check(liberty, verilog_path, top, spef_path, log=None):
    """OpenSTA reads the netlist and SPEF with sta/read_spef.tcl; any error or warning it prints, a non-zero
    exit, a missing file, a SPEF that is not one connected tree per net, or a wire capacitance in OpenSTA's
    report other than the SPEF's total fails."""
    sta = shutil.which("sta")
    if sta is None:
        raise SpefError("sta (OpenSTA) not found on PATH")
    files = {"LIBERTY": liberty, "VERILOG": verilog_path, "SPEF": spef_path}
    environment = dict(os.environ, TOP=top, **{key: str(Path(value).resolve()) for key, value in files.items()})
    command = [sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    done = subprocess.run(command, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = (done.stdout + done.stderr).splitlines()
    if log is not None:
        Path(log).write_text("\n".join(output) + "\n")
    result = Check(command, done.returncode, output)
    result.problems += [f"OpenSTA: {line.strip()}" for line in output if ALARM.search(line)]
    if done.returncode != 0:
        result.problems.append(f"OpenSTA exited with status {done.returncode}")
    for key, value in files.items():
        if not Path(value).is_file():
            result.problems.append(f"{key.lower()} {value} missing")
    if not SCRIPT.is_file():
        result.problems.append(f"script {SCRIPT} missing")
    if DONE not in output and done.returncode == 0:
        result.problems.append(f"OpenSTA stopped before the end of {SCRIPT.name}")
    if not Path(spef_path).is_file():
        return result
    result.problems += structure(spef_path)
    try:
        nets = read(spef_path)
    except SpefError:
        return result
    if done.returncode != 0:
        return result
    # OpenSTA drops whatever a missing *RES line cuts off without a word, so its wire capacitance is held
    # to the file's total
    result.problems += compare_wire(nets, wire_capacitance(output))
    return result


def compare_wire(nets, reported):
    """Problems where OpenSTA's wire capacitance of a net is not the SPEF's total."""
    problems = []
    for net in nets:
        if net.name not in reported:
            problems.append(f"OpenSTA reported no wire capacitance for net {net.name}")
            continue
        for value in reported[net.name]:
            if abs(value - net.total) > WIRE_CAP:
                problems.append(f"OpenSTA: net {net.name} carries {value:.6f} pF of wire, the SPEF "
                                f"{net.total:.6f} pF")
                break
    return problems


def write(tree, folder, sections=SECTIONS, library=None, command=None):
    """Writes FOLDER/TREE.v and FOLDER/TREE.spef; the module is TREE_top."""
    from ..liberty.writer import write_atomic
    folder = Path(folder)
    module = f"{tree.name}_top"
    paths = folder / f"{tree.name}.v", folder / f"{tree.name}.spef"
    write_atomic(paths[0], verilog(tree, module, library, command))
    write_atomic(paths[1], spef(tree, module, sections, library, command))
    return module, *paths


def main(argv=None):
    from .trees import build
    parser = argparse.ArgumentParser(prog="python -m uvula.wires.spef",
                                     description="write a tree's netlist and SPEF and have OpenSTA read them")
    parser.add_argument("tree")
    parser.add_argument("--out", required=True)
    parser.add_argument("--liberty", help="Liberty for OpenSTA (default: the description's library)")
    parser.add_argument("--sections", type=int, default=SECTIONS)
    args = parser.parse_args(argv)
    command = " ".join(["python -m uvula.wires.spef", *(sys.argv[1:] if argv is None else argv)])
    if args.sections < 1:
        parser.error("--sections must be 1 or more")
    try:
        tree = build(args.tree)
        library = _library(tree)
        module, netlist, parasitic = write(tree, args.out, args.sections, library, command)
        result = check(args.liberty or library, netlist, module, parasitic, Path(args.out) / f"{tree.name}.sta.log")
    except (TreeError, SpefError) as error:
        print(f"spef: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.output))
    for problem in result.problems:
        print(f"spef: problem: {problem}", file=sys.stderr)
    print(f"spef: {tree.name}: {'passed' if result.passed else 'failed'} ({netlist}, {parasitic})")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
