# ---------------------------------------------------------------------------
# baseline.py: OpenSTA timing of a clock path's RC part
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..wires import spef
from ..wires.trees import TreeError

STA_FOLDER   = Path(__file__).resolve().parents[3] / "sta"
TIME_SCRIPT  = STA_FOLDER / "time_path.tcl"
LIST_SCRIPT  = STA_FOLDER / "delay_calculators.tcl"
VIEW_SCRIPT  = STA_FOLDER / "read_views.tcl"
HALF         = 50.0        # ns, the clock's falling edge; the period is twice this
TIME_LIMIT   = 600         # s, one OpenSTA run

# side pins that let the clock through: the gate enabled and out of scan, the flops out of reset
TIES = {
    "sky130_fd_sc_hd__sdlclkp_4": {"GATE": 1, "SCE": 0},
    "sky130_fd_sc_hd__dlclkp_1":  {"GATE": 1},
    "sky130_fd_sc_hd__dfrtp_2":   {"RESET_B": 1},
}

ALARM      = re.compile(r"error|warning", re.I)
NUMBER     = r"(---|[-+0-9.eE]+)"
ARRIVAL    = re.compile(rf"^\((\S+) ([\^v])\) r {NUMBER}:{NUMBER} f {NUMBER}:{NUMBER}$")
SLEWS      = re.compile(rf"^(\S+) \^ {NUMBER}:{NUMBER} v {NUMBER}:{NUMBER}$")
OFFERED    = re.compile(r"^(?:time_path|delay_calculators)\.tcl: calculators (.*)$")
CALCULATOR = re.compile(r"^time_path\.tcl: calculator (\S+)$")
PIN        = re.compile(r"^time_path\.tcl: pin (\S+)$")


class BaselineError(Exception):
    pass


@dataclass
class PinTiming:
    """Arrival after the clock edge at the gate's input, and 20 to 80% slew, in ns, of each output edge."""
    rise: float | None = None
    fall: float | None = None
    rise_slew: float | None = None
    fall_slew: float | None = None


@dataclass
class Run:
    command: list
    status: int | None
    output: list                                   # lines OpenSTA printed
    offered: list = field(default_factory=list)    # delay calculators this OpenSTA build lists
    timings: dict = field(default_factory=dict)    # calculator -> {pin: PinTiming}
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def arrivals(self, calculator):
        """{pin: {"rise": ns, "fall": ns}} of one calculator."""
        return {pin: {"rise": t.rise, "fall": t.fall} for pin, t in self.timings.get(calculator, {}).items()}


# ---------------------------------------------------------------------------
# running OpenSTA
# ---------------------------------------------------------------------------

def _sta():
    found = shutil.which("sta")
    if found is None:
        raise BaselineError("sta (OpenSTA) not found on PATH")
    return found


def _launch(script, environment):
    """(command, exit status or None after a time-out, printed lines)."""
    command = [_sta(), "-no_init", "-no_splash", "-exit", str(script)]
    try:
        done = subprocess.run(command, env=dict(os.environ, **environment), capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as expired:
        printed = (expired.stdout or b"").decode(errors="replace") + (expired.stderr or b"").decode(errors="replace")
        return command, None, printed.splitlines()
    return command, done.returncode, (done.stdout + done.stderr).splitlines()


def _common_problems(script, status, output, files, done):
    problems = [f"OpenSTA: {line.strip()}" for line in output if ALARM.search(line)]
    if status is None:
        problems.append(f"OpenSTA ran past {TIME_LIMIT} s and was stopped")
    elif status != 0:
        problems.append(f"OpenSTA exited with status {status}")
    for key, value in files.items():
        if not Path(value).is_file():
            problems.append(f"{key.lower()} {value} missing")
    if not Path(script).is_file():
        problems.append(f"script {script} missing")
    if done not in output and status == 0:
        problems.append(f"OpenSTA stopped before the end of {Path(script).name}")
    return problems


def offered_calculators():
    """The delay calculators this OpenSTA build lists, as it lists them."""
    command, status, output = _launch(LIST_SCRIPT, {})
    found = [OFFERED.match(line) for line in output]
    found = [match for match in found if match]
    if status != 0 or len(found) != 1 or not found[0][1].split():
        raise BaselineError(f"{' '.join(command)} gave no list of delay calculators (status {status}): "
                            + " | ".join(output[-5:]))
    return found[0][1].split()


def _number(text, line, problems):
    if text == "---":
        return None
    try:
        value = float(text)
    except ValueError:
        problems.append(f"cannot read {text!r} in {line!r}")
        return None
    if not math.isfinite(value):
        problems.append(f"{text!r} in {line!r} is not finite")
        return None
    return value


def parse(output, half=HALF):
    """({calculator: {pin: PinTiming}}, offered calculators, problems) from time_path.tcl's output. Every
    line other than the script's own must be an arrival or slew line of the pin whose block it is in."""
    timings, offered, problems = {}, [], []
    calculator, pin = None, None
    for line in output:
        text = line.strip()
        match = OFFERED.match(text)
        if match:
            offered = match[1].split()
            continue
        match = CALCULATOR.match(text)
        if match:
            calculator, pin = match[1], None
            timings[calculator] = {}
            continue
        match = PIN.match(text)
        if match and calculator is not None:
            pin = match[1]
            timings[calculator][pin] = PinTiming()
            continue
        if not text or text == "time_path.tcl: done":
            continue
        if pin is None:
            problems.append(f"unparsed line outside a pin's block: {text!r}")
            continue
        timing = timings[calculator][pin]
        match = ARRIVAL.match(text)
        if match:
            # the late value; a falling clock edge sits at `half`
            shift = 0.0 if match[2] == "^" else half
            for edge, value in (("rise", match[4]), ("fall", match[6])):
                value = _number(value, text, problems)
                if value is None:
                    continue
                if getattr(timing, edge) is not None:
                    problems.append(f"{calculator}: {pin} {edge}: arrivals from both clock edges")
                setattr(timing, edge, value - shift)
            continue
        match = SLEWS.match(text)
        if match and match[1] == pin:
            timing.rise_slew = _number(match[3], text, problems)
            timing.fall_slew = _number(match[5], text, problems)
            continue
        problems.append(f"unparsed line under {calculator} {pin}: {text!r}")
    return timings, offered, problems


def _slew(slew):
    if not math.isfinite(slew) or slew <= 0:
        raise BaselineError(f"input slew {slew!r} ns must be above zero")


def run(liberty, verilog, top, spef_path, clock, slew, pins, loads=None, ties=None, calculators=None, sdf=None,
        log=None):
    """Times the path in OpenSTA with sta/time_path.tcl, once per calculator (every one the build offers
    where `calculators` is None), and returns a Run. `loads` maps output ports to pF, `ties` input ports to 0
    or 1, `pins` names the pins to report. Any error or warning OpenSTA prints, a missing file, a pin or edge
    without an arrival or slew, or a calculator the build does not offer is a problem."""
    _slew(slew)
    loads, ties = dict(loads or {}), dict(ties or {})
    for port, load in loads.items():
        if not math.isfinite(load) or load < 0:
            raise BaselineError(f"load {load!r} pF on {port} must be zero or more")
    for port, value in ties.items():
        if value not in (0, 1):
            raise BaselineError(f"{port} tied to {value!r}, not 0 or 1")
    files = {"LIBERTY": liberty, "VERILOG": verilog, "SPEF": spef_path}
    if sdf is not None:
        files["SDF"] = sdf
    asked = list(calculators) if calculators is not None else None
    environment = {key: str(Path(value).resolve()) for key, value in files.items()}
    environment.update(TOP=top, CLOCK=clock, SLEW=f"{slew:.9g}", HALF=f"{HALF:g}",
                       LOADS=" ".join(f"{port} {load:.9g}" for port, load in loads.items()),
                       TIES=" ".join(f"{port} {value}" for port, value in ties.items()),
                       PINS=" ".join(pins),
                       CALCULATORS=" ".join(asked if asked is not None else offered_calculators()))
    command, status, output = _launch(TIME_SCRIPT, environment)
    if log is not None:
        Path(log).write_text("\n".join(output) + "\n")
    result = Run(command, status, output)
    result.problems += _common_problems(TIME_SCRIPT, status, output, files, "time_path.tcl: done")
    result.timings, result.offered, problems = parse(output)
    result.problems += problems
    wanted = environment["CALCULATORS"].split()
    for calculator in wanted:
        if result.offered and calculator not in result.offered:
            result.problems.append(f"delay calculator {calculator} is not among those this build offers "
                                   f"({', '.join(result.offered)})")
        if status != 0:
            continue
        found = result.timings.get(calculator)
        if found is None:
            result.problems.append(f"{calculator}: not timed")
            continue
        for pin in pins:
            timing = found.get(pin)
            if timing is None:
                result.problems.append(f"{calculator}: {pin} not reported")
                continue
            for name in ("rise", "fall", "rise_slew", "fall_slew"):
                if getattr(timing, name) is None:
                    result.problems.append(f"{calculator}: {pin} has no {name.replace('_', ' ')}")
    return result


# ---------------------------------------------------------------------------
# a tree's path
# ---------------------------------------------------------------------------

@dataclass
class Setup:
    """What time_path.tcl needs to time a tree's path."""
    top: str
    verilog: Path
    spef: Path
    clock: str                    # the driver's input port
    pins: list                    # driver output, every sink pin, every sink cell's output
    loads: dict                   # port -> pF
    ties: dict                    # port -> 0 or 1
    clock_pins: list              # sink pins among `pins`
    outputs: list                 # sink cell outputs among `pins`


def setup(tree, liberty, load, folder, ties=None, sections=spef.SECTIONS, command=None):
    """Writes the tree's Verilog and SPEF into `folder` and names the clock port, the pins to report, `load`
    (pF) on every sink cell's output and the side pins tied as TIES (or `ties`, by port) says."""
    if not tree.driver.cell:
        raise TreeError(f"{tree.source}: an ideal source has no cell for OpenSTA to time")
    if not math.isfinite(load) or load < 0:
        raise BaselineError(f"load {load!r} pF must be zero or more")
    found = spef.layout(tree, liberty)
    top, verilog, parasitic = spef.write(tree, folder, sections, liberty, command)
    cells = list(dict.fromkeys(cell for cell, _, _ in found.instances))
    directions = spef.cell_pins(liberty, cells, tree.source)
    related = spef._driver_pins(tree)[0]
    clock, pins, loads, tied, clock_pins, outputs = None, [found.driver_node.replace(":", "/")], {}, {}, [], []
    for cell, name, connections in found.instances:
        for pin, signal in connections.items():
            if name == "driver" and pin == related:
                clock = signal
            elif directions[cell][pin] == "output" and name != "driver":
                outputs.append(f"{name}/{pin}")
                loads[signal] = load
            elif pin in TIES.get(cell, {}) and signal != found.net:
                tied[signal] = TIES[cell][pin]
    for sink in tree.sinks:
        clock_pins.append(found.sink_nodes[sink.name].replace(":", "/"))
    if ties is not None:
        tied = dict(ties)
    pins += clock_pins + outputs
    return Setup(top, verilog, parasitic, clock, pins, loads, tied, clock_pins, outputs)


def baseline(tree, liberty, slew, load, folder, calculators=None, ties=None, sections=spef.SECTIONS, command=None):
    """OpenSTA's arrival and slew at every sink pin and sink output of a tree's path, for each delay
    calculator (every one the build offers where `calculators` is None), from the tree's RC part as SPEF,
    the Liberty, a clock on the driver's input at `slew` (ns) and `load` (pF) on each sink output.
    Returns (Setup, Run)."""
    _slew(slew)
    found = setup(tree, liberty, load, folder, ties, sections, command)
    result = run(liberty, found.verilog, found.top, found.spef, found.clock, slew, found.pins, found.loads,
                 found.ties, calculators, log=Path(folder) / f"{tree.name}.baseline.log")
    return found, result


# ---------------------------------------------------------------------------
# reading every view of the path
# ---------------------------------------------------------------------------

IOPATH       = re.compile(r"^\s*(?:\(COND\s+(.*?)\s+)?\(IOPATH\s+(?:\((?:posedge|negedge)\s+(\S+)\)|(\S+))\s+(\S+)\s")
INTERCONNECT = re.compile(r"^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s")
INSTANCE     = re.compile(r"^\s*\(INSTANCE\s*(\S*?)\s*\)")
UNANNOTATED  = re.compile(r"^\s*(delay|internal net|primary output net|primary input net)\s+(\S+) -> (\S+)\s*(.*)$")


def sdf_entries(path):
    """(kind, from pin, to pin, condition) of every IOPATH and INTERCONNECT line of an SDF file, with the
    pins given their instance; lines the pattern does not match are left to OpenSTA's own reader."""
    entries, instance = [], ""
    for line in Path(path).read_text().splitlines():
        match = INSTANCE.match(line)
        if match:
            instance = match[1]
            continue
        match = IOPATH.match(line)
        if match:
            source = match[2] or match[3]
            prefix = f"{instance}/" if instance else ""
            entries.append(("delay", prefix + source, prefix + match[4].rstrip(")"), (match[1] or "").strip()))
            continue
        match = INTERCONNECT.match(line)
        if match:
            entries.append(("net", match[1], match[2], ""))
    return entries


def _resolved(paths):
    return " ".join(str(Path(path).resolve()) for path in paths)


def _squeeze(text):
    return re.sub(r"\s+", "", text)


def check_views(liberty, verilog, top, spefs=(), sdfs=(), log=None):
    """OpenSTA reads the Liberty files, the netlist and every SPEF and SDF with sta/read_views.tcl. Any error or
    warning it prints, a missing file, a non-zero exit, a SPEF that is not one connected tree per net or whose
    wire OpenSTA reports short, or an SDF entry left unannotated fails. Returns a spef.Check."""
    libraries = [liberty] if isinstance(liberty, (str, Path)) else list(liberty)
    files = {f"LIBERTY {n + 1}": v for n, v in enumerate(libraries)}
    files["VERILOG"] = verilog
    files.update({f"SPEF {n + 1}": v for n, v in enumerate(spefs)})
    files.update({f"SDF {n + 1}": v for n, v in enumerate(sdfs)})
    if not libraries:
        raise BaselineError("no Liberty file given")
    environment = {"LIBERTY": _resolved(libraries), "VERILOG": str(Path(verilog).resolve()), "TOP": top,
                   "SPEF": _resolved(spefs), "SDF": _resolved(sdfs)}
    command, status, output = _launch(VIEW_SCRIPT, environment)
    if log is not None:
        Path(log).write_text("\n".join(output) + "\n")
    result = spef.Check(command, status, output)
    result.problems += _common_problems(VIEW_SCRIPT, status, output, files, "read_views.tcl: done")
    if status != 0:
        return result

    # every SPEF net whole
    for path in spefs:
        if not Path(path).is_file():
            continue
        result.problems += spef.structure(path)
        try:
            nets = spef.read(path)
        except spef.SpefError:
            continue
        result.problems += spef.compare_wire(nets, spef.wire_capacitance(output))

    # every SDF entry annotated
    left = set()
    for line in output:
        match = UNANNOTATED.match(line)
        if match:
            kind = "delay" if match[1] == "delay" else "net"
            left.add((kind, match[2], match[3], _squeeze(match[4])))
    for path in sdfs:
        if not Path(path).is_file():
            continue
        entries = sdf_entries(path)
        if not entries:
            result.problems.append(f"{path}: no IOPATH or INTERCONNECT entry")
        for kind, source, target, condition in entries:
            if (kind, source, target, _squeeze(condition)) in left:
                shown = f" when {condition}" if condition else ""
                result.problems.append(f"{path}: {kind} {source} -> {target}{shown} read but not annotated")
    return result


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def main(argv=None):
    from ..wires import trees
    parser = argparse.ArgumentParser(prog="python -m uvula.drive.baseline",
                                     description="time a tree's path in OpenSTA with each delay calculator")
    parser.add_argument("tree")
    parser.add_argument("--liberty", default=trees.LIBRARY)
    parser.add_argument("--slew", type=float, required=True, help="ns at the driver's input")
    parser.add_argument("--load", type=float, required=True, help="pF on each sink output")
    parser.add_argument("--out", required=True)
    parser.add_argument("--calculator", action="append", help="default: every one the build offers")
    args = parser.parse_args(argv)
    try:
        tree = trees.build(args.tree, library=args.liberty)
        found, result = baseline(tree, args.liberty, args.slew, args.load, args.out, args.calculator)
    except (TreeError, BaselineError, spef.SpefError) as error:
        print(f"baseline: error: {error}", file=sys.stderr)
        return 1
    print(f"baseline: OpenSTA offers {' '.join(result.offered)}")
    for calculator, pins in result.timings.items():
        for pin, t in pins.items():
            values = (t.rise, t.fall, t.rise_slew, t.fall_slew)
            shown = " ".join("---" if v is None else f"{v:.6f}" for v in values)
            print(f"baseline: {calculator:<18} {pin:<14} rise fall rise_slew fall_slew (ns) {shown}")
    for problem in result.problems:
        print(f"baseline: problem: {problem}", file=sys.stderr)
    print(f"baseline: {tree.name}: {'passed' if result.passed else 'failed'}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
