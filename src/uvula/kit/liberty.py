# ---------------------------------------------------------------------------
# liberty.py: kit Liberty header and index grids
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .paths import KitError

# header attributes the writer repeats, in this order
COPIED = (
    "technology", "delay_model", "bus_naming_style", "time_unit", "voltage_unit",
    "leakage_power_unit", "current_unit", "pulling_resistance_unit", "capacitive_load_unit",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_output_pin_cap", "default_max_transition", "default_arc_mode",
    "default_constraint_arc_mode", "voltage_map", "driver_model", "in_place_swap_mode",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
    "output_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_derate_from_library", "nom_process",
    "nom_temperature", "nom_voltage", "min_pulse_width_mode",
)

REQUIRED = (
    "time_unit", "capacitive_load_unit", "voltage_unit", "input_threshold_pct_rise",
    "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "driver_model",
)


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    def ramp_time(self, slew, edge="rise"):
        """Rail-to-rail length of a straight ramp whose measured slew is `slew`."""
        if edge == "rise":
            span = (self.slew_upper_rise - self.slew_lower_rise) / 100.0
        else:
            span = (self.slew_upper_fall - self.slew_lower_fall) / 100.0
        return slew * self.slew_derate / span


_LIBRARY = re.compile(r"\s*(?:/\*.*?\*/\s*|//[^\n]*\n\s*)*library\s*\(", re.S)


def parsed_library(path):
    """A written library, parsed once per file and modification time; callers only read it."""
    path = Path(path).resolve()
    stat = path.stat()
    return _parsed(str(path), stat.st_mtime_ns, stat.st_size)


@lru_cache(maxsize=8)
def _parsed(path, _mtime, _size):
    return parse_liberty(Path(path).read_text())


def subgroup(parent, name, argument=None):
    """First subgroup of that name (and argument), or None; liberty-parser asserts instead."""
    for group in parent.groups:
        if group.group_name != name:
            continue
        if argument is None or [str(a).strip('"') for a in group.args] == [argument]:
            return group
    return None


def _block_end(text, start):
    """Index just past the brace group whose '{' is the first one at or after start."""
    depth = 0
    i = text.index("{", start)
    quoted = False
    n = len(text)
    while i < n:
        c = text[i]
        if quoted:
            if c == "\\":
                i += 1
            elif c == '"':
                quoted = False
        elif c == '"':
            quoted = True
        elif c == "/" and text.startswith("/*", i):
            i = text.index("*/", i) + 1
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise ValueError("unbalanced braces")


class KitLiberty:
    """Header attributes and index grids of one kit Liberty file. Table values are never read."""

    def __init__(self, path, cells):
        self.path = path
        try:
            text = path.read_text()
        except OSError as error:
            raise KitError(f"{path}: cannot read ({error})") from None
        first = re.search(r'^\s*cell\s*\(', text, re.M)
        if _LIBRARY.match(text) is None or first is None:
            raise KitError(f"{path}: not a Liberty library (no library group or no cell)")
        self.library = self._parse(text[:first.start()] + "\n}\n", 1, "header")
        self.cells = {}
        for cell in cells:
            found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
            if found is None:
                raise KitError(f"{path}: cell {cell} not found")
            try:
                body = text[found.start():_block_end(text, found.start())]
            except ValueError:
                raise KitError(f"{path}: cell {cell} is cut short") from None
            line = text.count("\n", 0, found.start()) + 1
            wrapped = self._parse(f"library (cell) {{\n{body}\n}}\n", line - 1, f"cell {cell}")
            self.cells[cell] = subgroup(wrapped, "cell", cell)
        self.attributes = {}
        for attribute in self.library.attributes:
            self.attributes.setdefault(attribute.name, []).append(attribute.value)
        for name in REQUIRED:
            if name not in self.attributes:
                raise KitError(f"{path}: header lacks {name}")
        if self.value("time_unit") != "1ns":
            raise KitError(f"{path}: time_unit {self.value('time_unit')} is not 1ns")
        if list(self.value("capacitive_load_unit")) != [1.0, "pf"]:
            raise KitError(f"{path}: capacitive_load_unit is not 1 pf")
        if self.value("voltage_unit") != "1V":
            raise KitError(f"{path}: voltage_unit is not 1V")
        if self.value("driver_model") != "ramp":
            raise KitError(f"{path}: driver_model {self.value('driver_model')} is not ramp")
        self.thresholds = Thresholds(*(float(self.value(name)) for name in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_derate_from_library")))
        for field in ("slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall",
                      "input_rise", "input_fall", "output_rise", "output_fall"):
            if not 0 < getattr(self.thresholds, field) < 100:
                raise KitError(f"{path}: threshold {field} out of range")
        if not self.thresholds.slew_derate > 0:
            raise KitError(f"{path}: slew_derate_from_library must be positive")
        self.driver_waveform = subgroup(self.library, "normalized_driver_waveform")
        if self.driver_waveform is None:
            raise KitError(f"{path}: header lacks normalized_driver_waveform")

    def _parse(self, text, first_line, what):
        """Parses one part; a syntax error names the line in the kit file."""
        try:
            return parse_liberty(text)
        except Exception as error:  # the parser raises several kinds
            first = str(error).splitlines()[0] if str(error) else type(error).__name__
            found = re.match(r"Error on line (\d+), position (\d+):\s*", first)
            reason = first[found.end():] if found else first
            # the parser counts lines from 0
            where = f" at line {int(found[1]) + first_line}, column {found[2]}" if found else ""
            raise KitError(f"{self.path}: {what} does not parse{where}: {reason}") from None

    def value(self, name):
        values = self.attributes.get(name)
        if not values:
            raise KitError(f"{self.path}: header lacks {name}")
        value = values[0]
        return getattr(value, "value", value)

    def copied_header(self):
        """(name, value) pairs of the header attributes the writer repeats."""
        pairs = []
        for name in COPIED:
            for value in self.attributes.get(name, []):
                pairs.append((name, value))
        return pairs

    def grid(self, cell, pin, related_pin, timing_type, table="cell_rise", one_axis=False):
        """index_1 and index_2 of one kit table (index_2 None for a one-axis table); the values are left unread."""
        group = self.cells.get(cell)
        if group is None:
            raise KitError(f"{self.path}: cell {cell} not found among the cells read")
        pin_group = subgroup(group, "pin", pin)
        if pin_group is None:
            raise KitError(f"{self.path}: {cell} has no pin {pin}")
        for timing in pin_group.get_groups("timing"):
            if (str(timing["related_pin"]).strip('"') == related_pin
                    and str(timing["timing_type"]).strip('"') == timing_type):
                lut = subgroup(timing, table)
                if lut is None:
                    continue
                try:
                    index_1 = np.array(lut.get_array("index_1")).ravel()
                    index_2 = None if one_axis else np.array(lut.get_array("index_2")).ravel()
                except Exception:
                    raise KitError(f"{self.path}: {cell}/{pin} {table} from {related_pin} has a bad index") from None
                for index in (index_1, index_2):
                    if index is not None and (len(index) < 2 or np.any(np.diff(index) <= 0)):
                        raise KitError(f"{self.path}: {cell}/{pin} {table} from {related_pin} index not increasing")
                return index_1, index_2
        raise KitError(f"{self.path}: {cell}/{pin} has no {table} table from {related_pin} ({timing_type})")
