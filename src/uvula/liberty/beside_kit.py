# ---------------------------------------------------------------------------
# beside_kit.py: a written library read after the kit's in OpenSTA
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..corners import HEADER_TABLE
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit, KitError
from .default_groups import DELAY_TYPES
from .table import interval, lookup

ROOT    = Path(__file__).resolve().parents[3]
SCRIPT  = ROOT / "sta" / "beside_kit.tcl"
NETLIST = ROOT / "sta" / "six_cells.v"
TOP     = "six_cells"
CELLS   = ("sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdlclkp_4",
           "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__sdfxtp_1")

# Clock pins and data pins take unequal slews, so that a constraint table read with its axes swapped
# gives another value. Both lie off every grid and inside it.
CLOCK_SLEW = 0.09
DATA_SLEW  = 0.21
LOAD       = 0.011
CLOCKS     = ("clk", "gate_n")

# STA prints 7 decimals of single-precision arithmetic, the library 7 significant digits
ABSOLUTE_NS = 2e-6
RELATIVE    = 2e-6

DELAY_ROLES = {"Reg Clk to Q": "edge", "Latch En to Q": "edge", "Latch D to Q": ("combinational",),
               "combinational": ("combinational",), "Reg Set/Clr": ("clear", "preset")}
CHECK_ROLES = ("setup", "hold", "recovery", "removal")
CHECK_TYPES = tuple(f"{role}_{edge}" for role in CHECK_ROLES for edge in ("rising", "falling")) + ("min_pulse_width",)


class BesideKitError(Exception):
    pass


@dataclass
class Value:
    cell: str
    arc: str                  # as STA prints it, CLK ^ -> Q v
    role: str
    quantity: str             # delay, slew or check
    axes: dict                # axis name -> value STA looked up at
    sta: float
    group: tuple = None       # (pin, related_pin, timing_type, table) of the written library
    ours: float = None
    kit: float = None

    def describe(self):
        return f"{self.cell} {self.arc} ({self.role}) {self.quantity}"


@dataclass
class Report:
    values: list = field(default_factory=list)
    warnings: list = field(default_factory=list)      # Warning and Error lines of the run
    failures: list = field(default_factory=list)      # values and arcs that are not this library's
    output: str = ""

    def passed(self):
        return not self.warnings and not self.failures


def tolerance(*values):
    return ABSOLUTE_NS + RELATIVE * max(abs(v) for v in values)


# ---------------------------------------------------------------------------
# running OpenSTA
# ---------------------------------------------------------------------------

def slews(netlist):
    """(port, slew) of every input port of the netlist, clock pins at CLOCK_SLEW and others at DATA_SLEW."""
    text = Path(netlist).read_text()
    ports = [port.strip() for line in re.findall(r"^\s*input\s+([^\n]*)", text, re.M) for port in line.split(",")]
    ports = [port for port in ports if port]
    if not ports:
        raise BesideKitError(f"{netlist}: no input ports")
    return [(port, CLOCK_SLEW if port.split("_", 1)[-1] in CLOCKS else DATA_SLEW) for port in ports]


def run_sta(kit_liberty, liberty, netlist=NETLIST, script=SCRIPT, sta="sta"):
    """Text that OpenSTA prints for the script, stdout and stderr together."""
    program = shutil.which(sta)
    if program is None:
        raise BesideKitError(f"OpenSTA ({sta}) is not on PATH")
    for path, what in ((kit_liberty, "kit library"), (liberty, "written library"), (netlist, "netlist"),
                       (script, "script")):
        if not Path(path).is_file():
            raise BesideKitError(f"{what} {path} is missing")
    environment = dict(os.environ, KIT_LIBERTY=str(kit_liberty), LIBERTY=str(liberty), VERILOG=str(netlist),
                       TOP=TOP, SLEWS=" ".join(f"{port} {slew:g}" for port, slew in slews(netlist)),
                       LOAD=f"{LOAD:g}")
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-5:])
        raise BesideKitError(f"OpenSTA exited with status {done.returncode} on {script}:\n{tail}")
    return done.stdout


# ---------------------------------------------------------------------------
# reading its output
# ---------------------------------------------------------------------------

_NUMBER   = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_ARC      = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])$")
_AXIS     = re.compile(rf"^(?:-------|\|      |  )\s*(\w+) = ({_NUMBER})$")
_RESULT   = re.compile(rf"^(Delay|Slew|Check) = ({_NUMBER})$")
_SCALE    = re.compile(rf"^PVT scale factor = ({_NUMBER})$")
_PASSED   = (re.compile(rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$"),
             re.compile(rf"^Table value = {_NUMBER}$"), re.compile(rf"^Driver waveform slew = {_NUMBER}$"),
             re.compile(r"^Table is indexed by$"), re.compile(r"^\.+$"), re.compile(r"^$"),
             re.compile(r"^Arc sense: \w+$"), re.compile(r"^Library: \S+$"),
             # the slices of the table STA prints around the point
             re.compile(rf"^[v|]?\s*(?:{_NUMBER}\s*)*(?:\|\s*(?:{_NUMBER}\s*)*)?$"), re.compile(r"^[v ]\s*-+$"))


def parse(output, where="OpenSTA"):
    """Values of report_dcalc, and the Warning and Error lines; any other line fails."""
    values, warnings = [], []
    markers, cell, role, arc, axes = [], None, None, None, {}
    for number, line in enumerate(output.splitlines(), 1):
        if line.startswith(("Warning", "Error")):
            warnings.append(line)
            continue
        if line.startswith("beside_kit.tcl: "):
            markers.append(line.split()[1])
            arc, axes = None, {}
            continue
        if line.startswith("Cell: "):
            cell = line.split(None, 1)[1]
            continue
        if line.startswith("Arc type: "):
            role = line.split(None, 2)[2]
            continue
        found = _ARC.match(line)
        if found:
            arc, axes = line, {}
            continue
        found = _AXIS.match(line)
        if found:
            axes[found[1]] = float(found[2])
            continue
        found = _SCALE.match(line)
        if found:
            if float(found[1]) != 1.0:
                raise BesideKitError(f"{where}:{number}: PVT scale factor {found[1]}, the tables are not used as written")
            continue
        found = _RESULT.match(line)
        if found:
            if None in (cell, role, arc) or not axes:
                raise BesideKitError(f"{where}:{number}: {line} before its cell, arc and table axes")
            values.append(Value(cell, arc, role, found[1].lower(), dict(axes), float(found[2])))
            axes = {}
            continue
        if any(pattern.match(line) for pattern in _PASSED):
            continue
        raise BesideKitError(f"{where}:{number}: line not understood: {line!r}")
    if markers[:1] != ["read"] or markers[-1:] != ["done"]:
        raise BesideKitError(f"{where}: the script did not run to its end (markers {markers})")
    return values, warnings


# ---------------------------------------------------------------------------
# the written tables
# ---------------------------------------------------------------------------

def _text(value):
    return str(value).strip('"')


class Tables:
    """Timing groups without when of some cells, and the axis variables of their templates."""

    def __init__(self, library, cells, where):
        self.where = where
        self.variables = {}
        for template in library.get_groups("lu_table_template"):
            names = [template[f"variable_{k}"] for k in (1, 2)]
            self.variables[_text(template.args[0])] = [None if n is None else _text(n) for n in names]
        self.groups = {}
        for cell, group in cells.items():
            for pin in group.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    if timing["when"] is not None:
                        continue
                    key = (cell, _text(pin.args[0]), _text(timing["related_pin"]), _text(timing["timing_type"]))
                    if key in self.groups:
                        raise BesideKitError(f"{where}: {' '.join(key)} has two timing groups without when")
                    self.groups[key] = timing

    def keys(self, types):
        return [key for key in self.groups if key[3] in types]

    def value(self, key, table, axes):
        timing = self.groups.get(key)
        luts = [] if timing is None else timing.get_groups(table)
        if len(luts) != 1:
            return None
        lut = luts[0]
        where = f"{self.where}: {' '.join(key)} {table}"
        template = _text(lut.args[0])
        if template not in self.variables:
            raise BesideKitError(f"{where}: template {template} is not in the library")
        names = [n for n in self.variables[template] if n is not None]
        try:
            index = [np.ravel(lut.get_array(f"index_{k + 1}")).tolist() for k in range(len(names))]
            values = np.array(lut.get_array("values"), dtype=float)
        except Exception:
            raise BesideKitError(f"{where}: table does not read") from None
        missing = [n for n in names if n not in axes]
        if missing:
            raise BesideKitError(f"{where}: STA gave no {', '.join(missing)}")
        point = [axes[n] for n in names]
        if len(names) == 2:
            return lookup(index[0], index[1], values, *point)
        if len(names) == 1:
            axis, row = index[0], values.ravel()
            i = interval(axis, point[0])
            t = (point[0] - axis[i]) / (axis[i + 1] - axis[i])
            return float((1 - t) * row[i] + t * row[i + 1])
        raise BesideKitError(f"{where}: template {template} has no variables")


def written_tables(path, cells=CELLS):
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise BesideKitError(f"{path}: cannot read ({error.strerror})") from None
    except Exception as error:
        raise BesideKitError(f"{path}: does not parse as Liberty ({(str(error).splitlines() or ['?'])[0]})") from None
    found = {_text(group.args[0]): group for group in library.get_groups("cell")}
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise BesideKitError(f"{path}: lacks {', '.join(missing)}")
    return Tables(library, {cell: found[cell] for cell in cells}, str(path))


def kit_tables(path, cells=CELLS):
    try:
        kitlib = KitLiberty(Path(path), list(cells))
    except KitError as error:
        raise BesideKitError(str(error)) from None
    return Tables(kitlib.library, kitlib.cells, str(path))


def group_of(value):
    """(pin, related_pin, timing_types, table) of the Liberty group behind one value STA printed."""
    found = _ARC.match(value.arc)
    if found is None:
        raise BesideKitError(f"{value.describe()}: arc not understood")
    source, source_edge, target, target_edge = found.groups()
    if value.role in DELAY_ROLES:
        if value.quantity not in ("delay", "slew"):
            raise BesideKitError(f"{value.describe()}: a delay arc gives a {value.quantity}")
        types = DELAY_ROLES[value.role]
        if types == "edge":
            types = ("rising_edge",) if source_edge == "^" else ("falling_edge",)
        edge = "rise" if target_edge == "^" else "fall"
        table = f"cell_{edge}" if value.quantity == "delay" else f"{edge}_transition"
        return target, source, types, table
    if value.quantity != "check":
        raise BesideKitError(f"{value.describe()}: a check arc gives a {value.quantity}")
    if value.role in CHECK_ROLES:
        types = (f"{value.role}_{'rising' if source_edge == '^' else 'falling'}",)
        return target, source, types, "rise_constraint" if target_edge == "^" else "fall_constraint"
    if value.role == "width":
        # a width from a rising edge is the high pulse, Liberty's rise_constraint
        return source, source, ("min_pulse_width",), "rise_constraint" if source_edge == "^" else "fall_constraint"
    raise BesideKitError(f"{value.describe()}: role {value.role} is not known here")


def compare(values, ours, kit):
    """Failures: a value that is not this library's, or that the kit's table gives as well, and a group of
    this library that STA never timed."""
    failures, timed = [], set()
    for value in values:
        pin, related, types, table = group_of(value)
        kit_keys = [key for key in ((value.cell, pin, related, kind) for kind in types) if key in kit.groups]
        value.kit = kit.value(kit_keys[0], table, value.axes) if len(kit_keys) == 1 else None
        keys = [(value.cell, pin, related, kind) for kind in types if (value.cell, pin, related, kind) in ours.groups]
        if len(keys) != 1:
            source = "" if value.kit is None or abs(value.sta - value.kit) > tolerance(value.sta, value.kit) \
                else ", the kit's value,"
            failures.append(f"{value.describe()}: STA gives {value.sta:.7g} ns{source} where {ours.where} holds "
                            f"{len(keys)} groups without when")
            continue
        value.group = keys[0][1:] + (table,)
        value.ours = ours.value(keys[0], table, value.axes)
        if value.ours is None:
            failures.append(f"{value.describe()}: {ours.where} has no {table} for it")
            continue
        timed.add(keys[0])
        if abs(value.sta - value.ours) > tolerance(value.sta, value.ours):
            source = "" if value.kit is None or abs(value.sta - value.kit) > tolerance(value.sta, value.kit) \
                else ", the kit's value"
            failures.append(f"{value.describe()} at {value.axes}: STA gives {value.sta:.7g} ns{source}, "
                            f"the written table {value.ours:.7g} ns")
        elif value.kit is not None and abs(value.ours - value.kit) <= tolerance(value.ours, value.kit):
            failures.append(f"{value.describe()}: the written table and the kit's both give {value.ours:.7g} ns, "
                            "so the value does not show which library timed it")
    for key in ours.keys(DELAY_TYPES + CHECK_TYPES):
        if key not in timed:
            failures.append(f"{' '.join(key)}: a timing group of the written library that STA did not time")
    return failures


def check(liberty, kit_liberty=None, netlist=NETLIST, script=SCRIPT, sta="sta"):
    """Reads the kit's library and then `liberty` in one OpenSTA session, and holds every value of the six
    cells' arcs to the written tables."""
    kit_liberty = Path(kit_liberty) if kit_liberty is not None else Kit().liberty(HEADER_TABLE)
    ours = written_tables(liberty)
    kit = kit_tables(kit_liberty)
    output = run_sta(kit_liberty, liberty, netlist, script, sta)
    values, warnings = parse(output, f"OpenSTA on {Path(script).name}")
    if not values:
        raise BesideKitError(f"OpenSTA printed no value for {liberty}")
    report = Report(values, warnings, compare(values, ours, kit), output)
    return report


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def _ns(value):
    return "none" if value is None else f"{value:.7f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.liberty.beside_kit",
                                     description="read written libraries after the kit's in OpenSTA")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--values", action="store_true", help="print every value beside the written and kit tables")
    args = parser.parse_args(argv)
    failed = False
    for library in args.libraries:
        try:
            report = check(library)
        except (BesideKitError, KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{library}: {len(report.values)} values of the six cells, {len(report.warnings)} warnings, "
              f"{len(report.failures)} failures")
        for line in report.warnings + report.failures:
            print(f"  {line}")
        if args.values:
            print("  cell | arc | role | quantity | point | OpenSTA (ns) | written (ns) | kit (ns)")
            for value in report.values:
                point = ", ".join(f"{name} {number:g}" for name, number in value.axes.items())
                print(f"  {value.cell} | {value.arc} | {value.role} | {value.quantity} | {point} | {value.sta:.7f} | "
                      f"{_ns(value.ours)} | {_ns(value.kit)}")
        failed = failed or not report.passed()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
