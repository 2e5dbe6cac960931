# ---------------------------------------------------------------------------
# ecsm_tables.py: ECSM sidecar against its library's NLDM tables
# ---------------------------------------------------------------------------

import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .ecsm import EDGES, EcsmError, Sidecar, read_sidecar

DELAY_TYPES   = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
TABLES        = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
THRESHOLDS    = ("output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
SAME_FRACTION = 1e-9

# Both files print 7 significant digits, so each value may sit half a unit of its 7th digit off.
# Two values agree within 2e-6 ns plus 2e-6 of the largest value that enters the comparison.
ABSOLUTE_NS = 2e-6
RELATIVE    = 2e-6


@dataclass
class Table:
    index_1: list
    index_2: list
    values: np.ndarray


def tolerance(*values):
    return ABSOLUTE_NS + RELATIVE * max(abs(v) for v in values)


def arc_name(pin, related_pin, timing_type):
    """The arc's name as the cell specifications and the pending list spell it."""
    return f"{related_pin}_{pin}_{timing_type}"


def describe(key):
    pin, related_pin, timing_type, when = key
    return f"{related_pin} to {pin} {timing_type}" + (f" when {when}" if when else "")


def _text(value):
    return str(value).strip('"')


def _unit(value):
    """A unit as text, "1ns" or "1 pf"; the capacitive load unit comes as a number and a word."""
    if isinstance(value, list):
        try:
            return f"{float(_text(value[0])):g} {_text(value[1]).lower()}"
        except (ValueError, IndexError):
            return ", ".join(_text(v) for v in value)
    return "none" if value is None else _text(value).lower()


# ---------------------------------------------------------------------------
# library
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=4)
def _parsed(path, stamp):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise EcsmError(f"{path}: cannot read ({error.strerror})") from None
    except Exception as error:
        first = (str(error).splitlines() or [type(error).__name__])[0]
        raise EcsmError(f"{path}: does not parse as Liberty ({first})") from None


def _library(path):
    # parsed once per file version, because a corner's sidecars all check against one library
    try:
        stat = Path(path).stat()
    except OSError as error:
        raise EcsmError(f"{path}: cannot read ({error.strerror})") from None
    return _parsed(str(path), (stat.st_mtime_ns, stat.st_size))


def _rows(lut, name, where):
    raw = lut[name]
    if raw is None:
        raise EcsmError(f"{where}: no {name}")
    rows = []
    for line in (raw if isinstance(raw, list) else [raw]):
        text = str(line).replace("\\\n", "").strip().strip('"')
        try:
            rows.append([float(entry) for entry in text.split(",")])
        except ValueError:
            raise EcsmError(f'{where}: {name} holds an entry that is not a number ("{text}")') from None
    if len({len(row) for row in rows}) != 1:
        raise EcsmError(f"{where}: {name} has rows of unequal length")
    return np.array(rows)


def _table(lut, where):
    index_1 = list(_rows(lut, "index_1", where).ravel())
    index_2 = list(_rows(lut, "index_2", where).ravel())
    values = _rows(lut, "values", where)
    if values.shape != (len(index_1), len(index_2)):
        raise EcsmError(f"{where}: values are {values.shape[0]} by {values.shape[1]}, the indexes "
                        f"{len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, values)


def _header(library, path):
    found = {}
    for name in THRESHOLDS:
        value = library[name]
        if value is None:
            raise EcsmError(f"{path}: the library header has no {name}")
        try:
            found[name] = float(_text(value))
        except ValueError:
            raise EcsmError(f"{path}: {name} is not a number ({value})") from None
    return found


def delay_groups(path, cell):
    """({(pin, related_pin, timing_type, when): {table: Table}}, keys found twice) of the cell's delay
    timing groups; None in place of the dict when the library holds no such cell."""
    library = _library(path)
    cells = [group for group in library.get_groups("cell") if _text(group.args[0]) == cell]
    if not cells:
        return None, []
    if len(cells) > 1:
        raise EcsmError(f"{path}: cell {cell} is given {len(cells)} times")
    groups, twice = {}, []
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _text(timing["timing_type"])
            if kind not in DELAY_TYPES:
                continue
            when = timing["when"]
            key = (_text(pin.args[0]), _text(timing["related_pin"]), kind, None if when is None else _text(when))
            if key in groups:
                twice.append(key)
                continue
            where = f"{path}: {cell} {describe(key)}"
            groups[key] = {group.group_name: _table(group, f"{where} {group.group_name}")
                           for group in timing.groups if group.group_name in TABLES["rise"] + TABLES["fall"]}
    return groups, twice


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def _same_axis(ours, theirs):
    return len(ours) == len(theirs) and all(abs(a - b) <= RELATIVE * max(abs(a), abs(b))
                                            for a, b in zip(ours, theirs))


def _fraction(waves, share):
    for k, fraction in enumerate(waves.fractions):
        if abs(fraction - share) <= SAME_FRACTION:
            return k
    return None


def _shares(header, edge):
    """Shares of the swing travelled at the delay threshold and at the first and second slew threshold."""
    if edge == "rise":
        return (header["output_threshold_pct_rise"] / 100, header["slew_lower_threshold_pct_rise"] / 100,
                header["slew_upper_threshold_pct_rise"] / 100)
    return (1 - header["output_threshold_pct_fall"] / 100, 1 - header["slew_upper_threshold_pct_fall"] / 100,
            1 - header["slew_lower_threshold_pct_fall"] / 100)


def _compare(prefix, waves, name, table, header, edge):
    if not (_same_axis(waves.slews, table.index_1) and _same_axis(waves.loads, table.index_2)):
        return [f"{prefix}: {name} lies on a grid of {len(table.index_1)} slews by {len(table.index_2)} loads "
                f"unlike the {edge} waveforms ({len(waves.slews)} by {len(waves.loads)}, or other values)"]
    delay, first, second = _shares(header, edge)
    needed = [delay] if name.startswith("cell_") else [first, second]
    ks = [_fraction(waves, share) for share in needed]
    if None in ks:
        return [f"{prefix}: the {edge} waveforms hold no fraction {needed[ks.index(None)]:g} for {name}"]
    found = []
    for i, slew in enumerate(waves.slews):
        for j, load in enumerate(waves.loads):
            times = waves.times[i, j]
            expected = float(table.values[i, j])
            if name.startswith("cell_"):
                got, scale = float(times[ks[0]]), ()
            else:
                got = float(times[ks[1]] - times[ks[0]]) / header["slew_derate_from_library"]
                scale = (times[ks[0]], times[ks[1]])
            if abs(got - expected) > tolerance(got, expected, *scale):
                found.append(f"{prefix}: {name} at slew {slew:g} ns, load {load:g} pF is {expected:.7g} ns, "
                             f"the {edge} waveform gives {got:.7g} ns")
    return found


def _beside_states(theirs, key):
    """Whether a library group without when stands beside side-state groups of its arc."""
    return key[3] is None and any(other[:3] == key[:3] and other[3] is not None for other in theirs)


def default_group_mismatches(prefix, states, tables):
    """A group without when against its arc's side-state groups in the same library: at each point the
    delay of the slowest state, and the transition of that state (of any state within tolerance of it)."""
    found = []
    for edge in EDGES:
        delay_name, transition_name = TABLES[edge]
        present = [name for name in TABLES[edge] if name in tables]
        if not present:
            continue
        lacking = [f"{name} when {when}" for when, own in states.items() for name in TABLES[edge] if name not in own]
        if len(present) == 1 or lacking:
            found.append(f"{prefix}: {' and '.join(present)} stand beside side states that lack "
                         f"{', '.join(lacking) or TABLES[edge][1 - TABLES[edge].index(present[0])]}")
            continue
        delay_table, transition_table = tables[delay_name], tables[transition_name]
        off = [when for when, own in states.items()
               if not all(_same_axis(own[name].index_1, delay_table.index_1)
                          and _same_axis(own[name].index_2, delay_table.index_2) for name in TABLES[edge])]
        if off or not (_same_axis(transition_table.index_1, delay_table.index_1)
                       and _same_axis(transition_table.index_2, delay_table.index_2)):
            found.append(f"{prefix}: {delay_name} lies on another grid than its {edge} tables when "
                         f"{', '.join(off) or 'none'}")
            continue
        for i, slew in enumerate(delay_table.index_1):
            for j, load in enumerate(delay_table.index_2):
                where = f"at slew {slew:g} ns, load {load:g} pF"
                delays = {when: float(own[delay_name].values[i, j]) for when, own in states.items()}
                slowest = max(delays.values())
                written = float(delay_table.values[i, j])
                if abs(written - slowest) > tolerance(written, slowest):
                    found.append(f"{prefix}: {delay_name} {where} is {written:.7g} ns, the slowest side state "
                                 f"gives {slowest:.7g} ns")
                    continue
                tied = [when for when, value in delays.items() if slowest - value <= tolerance(value, slowest)]
                own = {when: float(states[when][transition_name].values[i, j]) for when in tied}
                written = float(transition_table.values[i, j])
                if not any(abs(written - value) <= tolerance(written, value) for value in own.values()):
                    found.append(f"{prefix}: {transition_name} {where} is {written:.7g} ns, the slowest side state "
                                 f"gives {', '.join(f'{v:.7g} ns when {w}' for w, v in own.items())}")
    return found


def mismatches(sidecar, library_path, absent=()):
    """One line per table point, or per group, where a sidecar disagrees with its library's NLDM tables.

    `sidecar` is a Sidecar or its path. `absent` names the arcs left out on purpose, by arc name
    (CLK_Q_rising_edge) or by group key (pin, related_pin, timing_type, when); such a group may stand
    on one side alone."""
    if not isinstance(sidecar, Sidecar):
        sidecar = read_sidecar(sidecar)
    cell = sidecar.cell
    library = _library(library_path)
    header = _header(library, library_path)
    found = []

    # units
    for name in ("time_unit", "voltage_unit", "capacitive_load_unit"):
        ours, theirs = _unit(sidecar.header.get(name)), _unit(library[name])
        if ours != theirs:
            found.append(f"{cell}: {name} is {ours} in the sidecar, {theirs} in {library_path}")

    theirs, twice = delay_groups(library_path, cell)
    if theirs is None:
        return found + [f"{cell}: {library_path} holds no such cell"]
    found += [f"{cell} {describe(key)}: given twice in {library_path}" for key in twice]
    ours = {}
    for group in sidecar.groups:
        key = (group.pin, group.related_pin, group.timing_type, group.when)
        if key in ours:
            found.append(f"{cell} {describe(key)}: given twice in the sidecar")
        ours.setdefault(key, group)

    def excused(key):
        return key in absent or arc_name(*key[:3]) in absent

    # groups on one side alone
    for key in ours:
        if key not in theirs and not excused(key):
            found.append(f"{cell} {describe(key)}: in the sidecar, not in {library_path}")
    for key in theirs:
        if key in ours or excused(key):
            continue
        if not _beside_states(theirs, key):
            found.append(f"{cell} {describe(key)}: in {library_path}, not in the sidecar")
            continue
        # the group without when is built from its side states, whose own waveforms serve it
        states = {other[3]: theirs[other] for other in theirs if other[:3] == key[:3] and other[3] is not None}
        found += default_group_mismatches(f"{cell} {describe(key)}", states, theirs[key])

    # tables against waveforms
    for key, group in ours.items():
        if key not in theirs:
            continue
        prefix = f"{cell} {describe(key)}"
        for edge in EDGES:
            waves, tables = group.sets.get(edge), theirs[key]
            present = [name for name in TABLES[edge] if name in tables]
            if waves is None:
                if present:
                    found.append(f"{prefix}: the library holds {' and '.join(present)}, the sidecar no {edge} "
                                 "waveforms")
                continue
            for name in TABLES[edge]:
                if name not in tables:
                    found.append(f"{prefix}: the sidecar holds {edge} waveforms, the library no {name}")
                    continue
                found += _compare(prefix, waves, name, tables[name], header, edge)
    return found
