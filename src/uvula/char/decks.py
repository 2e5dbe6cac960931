# ---------------------------------------------------------------------------
# decks.py: deck templates filled per job and point
# ---------------------------------------------------------------------------

import re
from functools import lru_cache
from pathlib import Path

from .spec import SUPPLIES, SpecError

DECK_FOLDER = Path(__file__).resolve().parent.parent / "decks"
_FIELD = re.compile(r"\{\{(\w+)\}\}")
BEGIN, END = "* begin point", "* end point"


class DeckError(Exception):
    pass


def template(name):
    path = DECK_FOLDER / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"deck template missing: {path}")
    return path.read_text()


def fill(text, values, where):
    def swap(match):
        key = match[1]
        if key not in values:
            raise DeckError(f"{where}: no value for {{{{{key}}}}}")
        return str(values[key])
    return _FIELD.sub(swap, text)


def expand(text, common, points, where):
    """The deck with its point block repeated once per point."""
    lines = text.split("\n")
    try:
        first, last = lines.index(BEGIN), lines.index(END)
    except ValueError:
        raise DeckError(f"{where}: template has no point block") from None
    if last < first:
        raise DeckError(f"{where}: template ends its point block before it begins")
    block = "\n".join(lines[first + 1:last])
    body = [fill(block, {**common, **point}, where) for point in points]
    head = fill("\n".join(lines[:first]), common, where)
    tail = fill("\n".join(lines[last + 1:]), common, where)
    return "\n".join([head, *body, tail]) + "\n"


@lru_cache(maxsize=4)
def _subckts(netlist):
    ports = {}
    current = None
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            current = words[1]
            ports[current] = words[2:]
        elif current is not None and line.startswith("+"):
            ports[current] += line[1:].split()
        else:
            current = None
    return ports


@lru_cache(maxsize=16)
def _nodes(netlist, cell):
    nodes, inside, lines = [], False, []
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == cell
            continue
        if not inside:
            continue
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            terminals = [w for w in words[1:] if "=" not in w][:-1]
        elif kind in "crl":
            terminals = words[1:3]
        elif kind in "m":
            terminals = words[1:5]
        else:
            raise DeckError(f"{netlist}: {cell} holds a line this reader does not take: {line.strip()}")
        nodes += [w for w in terminals if w not in nodes]
    return tuple(nodes)


def subckt_nodes(netlist, cell):
    """The nets of a cell's subcircuit that are not its ports, in the netlist's order."""
    ports = set(subckt_ports(netlist, cell))
    nodes = [node for node in _nodes(str(netlist), cell) if node not in ports]
    if not nodes:
        raise DeckError(f"{netlist}: {cell} has no internal node")
    return nodes


def subckt_ports(netlist, cell):
    ports = _subckts(str(netlist)).get(cell)
    if ports is None:
        raise DeckError(f"{netlist}: no subcircuit {cell}")
    return ports


def node(pin):
    return pin.lower()


def pwl(points):
    """Flattened time-value pairs for alter @v[pwl]; times strictly increase."""
    written = [(f"{t:.9e}", f"{v:.6g}") for t, v in points]
    times = [float(t) for t, _ in written]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise DeckError(f"pwl times not increasing: {times}")
    return " ".join(f"{t} {v}" for t, v in written)


# ---------------------------------------------------------------------------
# fields every deck shares
# ---------------------------------------------------------------------------

def connections(spec, ports):
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in spec.pins:
            nodes.append(node(port))
        else:
            raise SpecError(f"{spec.path}: netlist port {port} of {spec.cell} is not a declared pin")
    return " ".join(nodes)


def side_sources(spec, driven, levels, vdd, where):
    lines = []
    for pin in spec.inputs():
        if pin in driven:
            continue
        if pin not in levels:
            raise SpecError(f"{where}: input {pin} has no level")
        lines.append(f"v{node(pin)} {node(pin)} 0 {levels[pin] * vdd:g}")
    return "\n".join(lines)


def common_fields(spec, corner, kit, related):
    return {
        "cell": spec.cell, "corner": corner.name, "process": corner.process,
        "header": kit.model_header(corner.process, kit.netlist(spec.cell)),
        "netlist": kit.netlist(spec.cell), "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "connections": connections(spec, subckt_ports(kit.netlist(spec.cell), spec.cell)),
        "related": node(related),
    }
