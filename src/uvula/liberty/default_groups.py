# ---------------------------------------------------------------------------
# default_groups.py: groups without when, and libraries without side states
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

import numpy as np

DELAY_TYPES  = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
EDGE_TABLES  = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
TIMING_OPEN  = "            timing () {"
TIMING_CLOSE = "            }"
INNER        = " " * 16

_PIN       = re.compile(r'^        pin \("([^"]+)"\) \{$')
_ATTRIBUTE = re.compile(r'^                (\w+) : "([^"]*)";$')
_OPENING   = re.compile(r'^                (\w+) \("([^"]*)"\) \{$')
_TABLE     = re.compile(r'^                (\w+) \("([^"]*)"\) \{\n'
                        r'                    index_1 \("([^"]*)"\);\n'
                        r'                    index_2 \("([^"]*)"\);\n'
                        r'                    values \( \\\n'
                        r'((?:                        "[^"]*"(?:, \\| \\)\n)+)'
                        r'                    \);\n'
                        r'                \}$', re.M)


class DefaultGroupError(Exception):
    pass


@dataclass
class Group:
    pin: str
    start: int                                       # lines of the opening and closing brace
    end: int
    attributes: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)       # name -> (template, index_1, index_2, values)

    @property
    def when(self):
        return self.attributes.get("when")

    def key(self):
        return (self.pin, self.attributes.get("related_pin"), self.attributes.get("timing_type"))


# ---------------------------------------------------------------------------
# reading a cell group
# ---------------------------------------------------------------------------

def _numbers(text, where):
    try:
        values = [float(entry) for entry in text.split(",")]
    except ValueError:
        raise DefaultGroupError(f'{where}: "{text}" holds an entry that is not a number') from None
    if not all(math.isfinite(v) for v in values):
        raise DefaultGroupError(f'{where}: "{text}" holds an entry that is not finite')
    return values


def _read_group(cell, pin, lines, start, end):
    group = Group(pin, start, end)
    where = f"{cell}/{pin} timing group at line {start + 1}"
    body = "\n".join(lines[start + 1:end])
    openings = 0
    for line in lines[start + 1:end]:
        found = _ATTRIBUTE.match(line)
        if found:
            if found[1] in group.attributes:
                raise DefaultGroupError(f"{where}: {found[1]} given twice")
            group.attributes[found[1]] = found[2]
        elif _OPENING.match(line):
            openings += 1
    for name in ("related_pin", "timing_type"):
        if name not in group.attributes:
            raise DefaultGroupError(f"{where}: no {name}")
    # constraint tables are left to the writer that wrote them
    if group.attributes["timing_type"] not in DELAY_TYPES:
        return group
    if "timing_sense" not in group.attributes:
        raise DefaultGroupError(f"{where}: no timing_sense")
    for found in _TABLE.finditer(body):
        name = found[1]
        rows = [_numbers(row, f"{where} {name}") for row in re.findall(r'"([^"]*)"', found[5])]
        index_1, index_2 = _numbers(found[3], f"{where} {name}"), _numbers(found[4], f"{where} {name}")
        if len({len(row) for row in rows}) != 1 or (len(rows), len(rows[0])) != (len(index_1), len(index_2)):
            raise DefaultGroupError(f"{where}: {name} values do not fill its {len(index_1)} by {len(index_2)} grid")
        if name in group.tables:
            raise DefaultGroupError(f"{where}: {name} given twice")
        group.tables[name] = (found[2], index_1, index_2, np.array(rows))
    # a table the pattern missed is garbled, and a default built without it would be wrong
    if openings != len(group.tables):
        raise DefaultGroupError(f"{where}: {openings - len(group.tables)} table(s) not in the writer's layout")
    return group


def timing_groups(cell, text):
    """Timing groups of one cell group as the writer lays it out, in file order."""
    lines = text.split("\n")
    groups, pin, k = [], None, 0
    while k < len(lines):
        line = lines[k]
        found = _PIN.match(line)
        if found:
            pin = found[1]
        if line == TIMING_OPEN:
            if pin is None:
                raise DefaultGroupError(f"{cell}: timing group at line {k + 1} outside a pin")
            end = k + 1
            # everything inside a group is indented deeper than its braces
            while end < len(lines) and lines[end].startswith(INNER):
                end += 1
            if end == len(lines) or lines[end] != TIMING_CLOSE:
                raise DefaultGroupError(f"{cell}/{pin}: timing group at line {k + 1} never closed")
            groups.append(_read_group(cell, pin, lines, k, end))
            k = end
        k += 1
    return groups


# ---------------------------------------------------------------------------
# the slowest side state at each point
# ---------------------------------------------------------------------------

def slowest(delays, transitions):
    """Delay and transition of the slowest state at each point, with the state's index.

    Each point takes its slowest state's own transition, so that the pair describes one simulated output
    edge, the state that a group without when stands for. The first state wins a tie."""
    delays, transitions = np.asarray(delays, dtype=float), np.asarray(transitions, dtype=float)
    if delays.ndim != 3 or delays.shape != transitions.shape or not len(delays):
        raise DefaultGroupError(f"delays {delays.shape} and transitions {transitions.shape} are not states "
                                "of one grid")
    pick = np.argmax(delays, axis=0)
    take = pick[np.newaxis]
    return (np.take_along_axis(delays, take, 0)[0], np.take_along_axis(transitions, take, 0)[0], pick)


def default_tables(cell, arc, groups):
    """{table: (template, index_1, index_2, values)} of the group without when of one arc's state groups."""
    first = groups[0]
    for group in groups:
        if group.attributes["timing_sense"] != first.attributes["timing_sense"]:
            raise DefaultGroupError(f"{cell} {arc}: when {group.when} has another timing_sense than when "
                                    f"{first.when}")
        if sorted(group.tables) != sorted(first.tables):
            raise DefaultGroupError(f"{cell} {arc}: when {group.when} holds {sorted(group.tables)}, when "
                                    f"{first.when} {sorted(first.tables)}")
    tables = {}
    for delay, transition in EDGE_TABLES:
        present = [name for name in (delay, transition) if name in first.tables]
        if not present:
            continue
        if len(present) == 1:
            raise DefaultGroupError(f"{cell} {arc}: {present[0]} without its "
                                    f"{transition if present[0] == delay else delay}")
        for name in (delay, transition):
            template, index_1, index_2, _ = first.tables[name]
            for group in groups:
                other = group.tables[name]
                if other[0] != template or other[1] != index_1 or other[2] != index_2:
                    raise DefaultGroupError(f"{cell} {arc}: {name} of when {group.when} lies on another grid "
                                            f"than when {first.when}")
        if first.tables[delay][1:3] != first.tables[transition][1:3]:
            raise DefaultGroupError(f"{cell} {arc}: {delay} and {transition} lie on different grids")
        worst, own, _ = slowest([g.tables[delay][3] for g in groups], [g.tables[transition][3] for g in groups])
        tables[delay] = first.tables[delay][:3] + (worst,)
        tables[transition] = first.tables[transition][:3] + (own,)
    if not tables:
        raise DefaultGroupError(f"{cell} {arc}: side-state groups hold no delay table")
    return tables


# ---------------------------------------------------------------------------
# cell text
# ---------------------------------------------------------------------------

def _group_lines(attributes, tables, table_lines):
    lines = [TIMING_OPEN]
    for name in ("related_pin", "timing_sense", "timing_type"):
        lines.append(f'                {name} : "{attributes[name]}";')
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if name in tables:
            template, index_1, index_2, values = tables[name]
            lines += table_lines(name, template, index_1, index_2, values)
    return lines + [TIMING_CLOSE]


def with_default_groups(cell, text, table_lines):
    """The cell text with one group without when after the side-state groups of each delay arc.

    A group without when that already stands beside side-state groups is dropped and built again from
    them, so that a library rewritten from its own cells comes out the same. `table_lines(name, template,
    index_1, index_2, values)` gives a table's lines at the writer's indent."""
    groups = timing_groups(cell, text)
    by_arc = {}
    for group in groups:
        by_arc.setdefault(group.key(), []).append(group)
    lines = text.split("\n")
    cut, after = set(), {}
    for key, members in by_arc.items():
        pin, related_pin, timing_type = key
        states = [g for g in members if g.when is not None]
        if timing_type not in DELAY_TYPES or not states:
            continue
        arc = f"{related_pin} to {pin} {timing_type}"
        whens = [g.when for g in states]
        if len(set(whens)) != len(whens):
            raise DefaultGroupError(f"{cell} {arc}: a when given twice")
        for group in members:
            if group.when is None:
                cut.update(range(group.start, group.end + 1))
        after[states[-1].end] = _group_lines(states[0].attributes, default_tables(cell, arc, states), table_lines)
    result = []
    for k, line in enumerate(lines):
        if k not in cut:
            result.append(line)
        result += after.get(k, [])
    return "\n".join(result)


# ---------------------------------------------------------------------------
# library for reading after the kit's
# ---------------------------------------------------------------------------

LIBRARY_OPEN = re.compile(r'^library \("([^"]+)"\) \{$', re.M)
CELL_OPEN    = re.compile(r'^    cell \("([^"]+)"\) \{$')
CELL_CLOSE   = "    }"


def without_side_states(cell, text):
    """The cell text with every timing group that has a when dropped, so that each split arc keeps only its
    group without when."""
    groups = timing_groups(cell, text)
    plain = {}
    for group in groups:
        if group.when is None:
            plain[group.key()] = plain.get(group.key(), 0) + 1
    cut = set()
    for group in groups:
        if group.when is None:
            continue
        pin, related_pin, timing_type = group.key()
        count = plain.get(group.key(), 0)
        if count != 1:
            raise DefaultGroupError(f"{cell} {related_pin} to {pin} {timing_type}: {count} groups without when "
                                    "beside its side-state groups, where one must stand")
        cut.update(range(group.start, group.end + 1))
    return "\n".join(line for k, line in enumerate(text.split("\n")) if k not in cut)


def beside_kit_body(text, where="library"):
    """(name, text) of the library for reading after the kit's, without the main library's opening comment.

    The header and every cell stay as they are, and only the timing groups with a when go. A timing tool
    looks each of them up in the kit's cell as well, and the kit has none."""
    found = LIBRARY_OPEN.search(text)
    if found is None or len(LIBRARY_OPEN.findall(text)) != 1:
        raise DefaultGroupError(f"{where}: not one library group in the writer's layout")
    lines = text[found.start():].split("\n")

    # cells in the writer's layout, each closed by the first line at its own indent
    result, k, cells = [], 0, 0
    while k < len(lines):
        opened = CELL_OPEN.match(lines[k])
        if not opened:
            result.append(lines[k])
            k += 1
            continue
        end = k + 1
        while end < len(lines) and lines[end] != CELL_CLOSE:
            end += 1
        if end == len(lines):
            raise DefaultGroupError(f"{where}: cell {opened[1]} never closed")
        result.append(without_side_states(opened[1], "\n".join(lines[k:end + 1])))
        cells += 1
        k = end + 1

    # a cell group the pattern missed would keep its side-state groups
    written = len(re.findall(r"^\s*cell\s*\(", text, re.M))
    if cells == 0 or cells != written:
        raise DefaultGroupError(f"{where}: {written} cell groups, {cells} of them in the writer's layout")
    return found[1], "\n".join(result)
