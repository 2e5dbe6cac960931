# ---------------------------------------------------------------------------
# path_report.py: timed path reports and datasheet section
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from ..corners import CORNERS, corner as find_corner
from ..wires import spef, trees
from ..wires.trees import TreeError
from . import baseline, flags, path as timed, sdf
from .cases import EDGES, CaseError

REPORTS   = {"tt_025C_1v80": "reports/path_tt.md", "tt_125C_1v80": "reports/path_tt_125C.md"}
DOC       = "doc/path.rst"
WORK      = "build/path/report"
MAP       = "../reports/wires_study_map.png"     # from doc/
NOT_REAL  = "unit"                              # OpenSTA's calculator of one unit per arc
KEYS      = ("corner", "path", "name", "why", "cell", "when", "slew", "q_load", "flops", "model", "reference",
             "rows", "figures", "command", "commit", "libraries", "header", "reference_cpu_seconds", "cpu_seconds")
PS        = 1e-12


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# the bench's results
# ---------------------------------------------------------------------------

def read(paths):
    """The path bench's results of each corner, in the order of the corner table."""
    found = {}
    for path in paths:
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise ReportError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ReportError(f"{path}: not a table of results")
        for key in KEYS:
            if key not in data:
                raise ReportError(f"{path}: field {key} missing")
        if data["corner"] not in CORNERS:
            raise ReportError(f"{path}: field corner = {data['corner']!r} is no corner of the project")
        if data["corner"] in found:
            raise ReportError(f"{path}: a second run of {data['corner']}")
        try:
            rebuilt(data)
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{path}: field model does not hold a model path ({error!r})") from None
        data["results"] = str(path)
        found[data["corner"]] = data
    if not found:
        raise ReportError("no bench result given")
    return {name: found[name] for name in CORNERS if name in found}


def rebuilt(data):
    """The bench's model path as timed.ModelPath, for the SDF."""
    model = data["model"]
    flops = {sink: timed.FlopTiming(**{key: {edge: (tuple(v) if isinstance(v, list) else float(v))
                                             for edge, v in values.items()}
                                       for key, values in timing.items()})
             for sink, timing in model["flops"].items()}
    for edge in EDGES:
        float(model["gate"][edge])
    return timed.ModelPath(data["corner"], {}, model["gate"], model["gate_table"], flops)


def reference_value(data, pin, edge):
    """ngspice's arrival (ns) at a pin ("ff1/CLK", "ff1/Q", "driver/GCLK") for an output edge."""
    reference = data["reference"]
    instance, name = pin.split("/")
    if instance == "driver":
        return reference["gate"]["rise" if edge == "rise" else timed.CLOCK_FALL]["delay"] / 1e-9
    flop = next(f for f in data["flops"] if f["sink"] == instance)
    if name == flop["clock"]:
        return reference["clock"]["rise" if edge == "rise" else timed.CLOCK_FALL][instance]["delay"] / 1e-9
    return reference["q"][edge][instance]["delay"] / 1e-9


def model_value(data, found, pin, edge):
    instance, name = pin.split("/")
    if instance == "driver":
        return found.gate[edge]
    timing = found.flops[instance]
    flop = next(f for f in data["flops"] if f["sink"] == instance)
    return timing.clock[edge][0] if name == flop["clock"] else timing.q[edge]


# ---------------------------------------------------------------------------
# OpenSTA: every calculator, and the SDF
# ---------------------------------------------------------------------------

def opensta(data, folder):
    """(path case, tree, Setup, Run of every calculator, SDF file, Run with the SDF, view check) of one corner.
    Any problem OpenSTA reports stops the report."""
    corner = find_corner(data["corner"])
    path_case = timed.read(data["path"])
    if path_case.name != data["name"]:
        raise ReportError(f"{data['results']}: the bench timed {data['name']}, {data['path']} now holds "
                          f"{path_case.name}")
    library = Path(data["libraries"]) / corner.name / f"uvula_ladder__{corner.name}.lib"
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    tree = trees.build(data["path"], library=library, temperature=corner.temp)
    setup, every = baseline.baseline(tree, library, data["slew"], data["q_load"], folder)
    if every.problems:
        raise ReportError(f"OpenSTA on {data['path']} at {corner.name}: " + "; ".join(every.problems))

    found = rebuilt(data)
    written = sdf.write(folder / f"{path_case.name}.sdf", timed.sdf_path(path_case, found, setup.top),
                        voltage=corner.vdd, temperature=corner.temp, process=corner.process,
                        source=data["results"])
    with_sdf = timed.check_sdf(path_case, found, setup, written, library)
    views = baseline.check_views(library, setup.verilog, setup.top, [setup.spef], [written],
                                 log=folder / "read_views.log")
    return path_case, tree, setup, every, written, with_sdf, views


def _pins(data):
    pins = ["driver/GCLK"]
    for flop in data["flops"]:
        pins += [f"{flop['sink']}/{flop['clock']}", f"{flop['sink']}/{flop['output']}"]
    return pins


def side_by_side(data, every):
    """[(pin, edge, ngspice ns, model ns, {calculator: ns})] at the gate output, every clock pin and every Q."""
    found = rebuilt(data)
    rows = []
    for pin in _pins(data):
        for edge in EDGES:
            timed_by = {name: every.timings[name][pin].__dict__[edge] for name in every.timings}
            rows.append((pin, edge, reference_value(data, pin, edge), model_value(data, found, pin, edge), timed_by))
    return rows


def _error(value, reference):
    return (value - reference) / reference * 100


def worst_errors(rows, names):
    """{name: (worst clock pin error %, worst Q error %)} over both edges, signed, by magnitude."""
    found = {}
    for name in names:
        clock, q = [], []
        for pin, edge, reference, model, timed_by in rows:
            value = model if name == "model" else timed_by[name]
            if pin.startswith("driver/"):
                continue
            (q if pin.endswith("/Q") else clock).append(_error(value, reference))
        found[name] = (max(clock, key=abs), max(q, key=abs))
    return found


# ---------------------------------------------------------------------------
# figures of the net
# ---------------------------------------------------------------------------

def net(tree, data):
    """flags.NetFlags of the path's net with the model's Rd of the rising clock."""
    rd = data["model"]["predictions"]["rise"]["rd"] * 1e3
    return flags.net_figures(tree, rd)


def overshoot(data):
    """The largest excursion past its final rail at a clock pin, V, over every pass, from ngspice."""
    return max(m["peak"] for pins in data["reference"]["clock"].values() for m in pins.values())


# ---------------------------------------------------------------------------
# the report of one corner
# ---------------------------------------------------------------------------

def _ps(value_ns):
    return f"{value_ns * 1e3:.2f}"


def _signed(value):
    return f"{value:+.2f}"


def _how(data):
    return (f"`{data['command']}` with SIGNOFF_CORNER {data['corner']}, SIGNOFF_HEADER a file loading "
            f"{data['header']} and SIGNOFF_NETLIST the extracted netlists of {data['cell'].removeprefix('sky130_fd_sc_hd__')} "
            f"and {data['flops'][0]['cell'].removeprefix('sky130_fd_sc_hd__')} in one file, at commit {data['commit']}")


def markdown(data, opened, figures_of_net, command, commit):
    path_case, tree, setup, every, written, with_sdf, views = opened
    corner = data["corner"]
    names = list(every.timings)
    rows = side_by_side(data, every)
    rise, fall = data["model"]["predictions"]["rise"], data["model"]["predictions"]["fall"]
    q_rows = [r for r in data["rows"] if r["kind"] == "q"]
    clock_rows = [r for r in data["rows"] if r["kind"] == "clock" and r["edge"] in timed.PASSES]
    top = max(q_rows, key=lambda r: r["ratio"])
    clock_top = max(clock_rows, key=lambda r: r["ratio"])
    lines = [
        f"# Timed clock path at {corner}",
        "",
        f"Generated by uvula-ladder (uvula.drive.path_report) with `{command}` at commit {commit}, from the path "
        f"bench's run {_how(data)}, with the libraries and ECSM sidecars of {data['libraries']}/. OpenSTA's runs "
        f"were made by this generator. Do not edit.",
        "",
        "## 1. Path",
        "",
        f"An {data['cell'].removeprefix('sky130_fd_sc_hd__')} with GATE high and SCE low ({data['when']}) receives "
        f"a ramp of {data['slew']:g} ns on CLK and drives from GCLK the tree of {data['path']}, {shape(tree)}. "
        f"Each tap feeds the CLK pin of a dfrtp_2 with RESET_B high, and each Q carries {data['q_load'] * 1e3:g} fF. "
        f"{_sentence(data['why'])}",
        "",
        "The model takes each clock pin's arrival and slew from the gate's Thevenin source and the Ceff iteration "
        "on the reduced tree, with each sink the dfrtp_2 CLK pin capacitance of the edge that reaches it, and adds "
        "the flop's CLK to Q delay from the written table at that slew and the Q load. ngspice runs the extracted "
        "netlists of the gate and the eight flops on the reference ladder in one transient. Edge 0 stores a zero, "
        "edge 1 captures a one (Q rises) and edge 2 a zero (Q falls), and the clock's falling edge between them "
        "times the clock pins' fall. Every arrival is taken from the gate input's 50% crossing.",
        "",
        f"Table 1 gives the gate's settled Ceff and its output.",
        "",
        "Table 1. Gate",
        "",
        "| clock edge | Ceff (pF) | total (pF) | ngspice charge (pF) | Rd (kohm) | model at GCLK (ps) | table at Ceff (ps) | ngspice at GCLK (ps) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for edge, prediction in (("rise", rise), ("fall", fall)):
        name = "rise" if edge == "rise" else timed.CLOCK_FALL
        lines.append(f"| {edge} | {prediction['ceff']:.4f} | {prediction['total']:.4f} | "
                     f"{data['reference']['ceff'][name] / 1e-12:.4f} | {prediction['rd']:.3f} | "
                     f"{_ps(data['model']['gate'][edge])} | {_ps(data['model']['gate_table'][edge])} | "
                     f"{_ps(reference_value(data, 'driver/GCLK', edge))} |")

    lines += [
        "",
        "## 2. Model against ngspice",
        "",
        f"Every Q arrival must lie within 10% of ngspice's, for Q rising and for Q falling. Table 2 gives each clock "
        f"pin and Q, and the clock pin's error beside the Q's shows how much of the path's error the clock carries. "
        f"Both Q edges leave from the rising clock, which ngspice times once in each of the two runs. The ratio is "
        f"the error over 10% of ngspice's arrival.",
        "",
        "Table 2. Arrivals from the gate's input, model and ngspice",
        "",
        "| sink | pin | edge | model (ps) | ngspice (ps) | error (ps) | error (%) | ratio |",
        "|---|---|---|---:|---:|---:|---:|---:|",
    ]
    for row in data["rows"]:
        edge = {"rise": "Q rise run", "fall": "Q fall run", timed.CLOCK_FALL: "clock fall"}[row["edge"]] \
            if row["kind"] == "clock" else f"Q {row['edge']}"
        error = row["model"] - row["reference"]
        lines.append(f"| {row['sink']} | {row['pin']} | {edge} | {row['model'] / PS:.2f} | "
                     f"{row['reference'] / PS:.2f} | {_signed(error / PS)} | {_signed(error / row['reference'] * 100)} | "
                     f"{row['ratio']:.3f} |")
    parts = split_errors(data)
    clock_part = [clock for clock, _ in parts.values()]
    flop_part = [flop for _, flop in parts.values()]
    lines += [
        "",
        f"The worst Q is {top['sink']} {top['edge']} at {_signed((top['model'] - top['reference']) / top['reference'] * 100)}% "
        f"({_signed((top['model'] - top['reference']) / PS)} ps), a ratio of {top['ratio']:.3f}. The worst rising clock "
        f"pin is {clock_top['sink']} at {_signed((clock_top['model'] - clock_top['reference']) / clock_top['reference'] * 100)}% "
        f"({_signed((clock_top['model'] - clock_top['reference']) / PS)} ps). Over the sixteen Q arrivals the clock pin "
        f"contributes {min(clock_part):+.2f} to {max(clock_part):+.2f} ps of the error, and the flop's table delay "
        f"against ngspice's clock pin to Q {min(flop_part):+.2f} to {max(flop_part):+.2f} ps.",
        "",
        "## 3. RC baseline in OpenSTA",
        "",
        f"OpenSTA times the same path from the written Liberty, a Verilog netlist of the path and the SPEF of the "
        f"tree's RC part (inductance dropped), with a clock on the gate's CLK at {data['slew']:g} ns, GATE and "
        f"RESET_B tied high, SCE low and {data['q_load'] * 1e3:g} fF on each Q. It is run once with each delay "
        f"calculator this build lists ({', '.join(names)}). The `{NOT_REAL}` calculator gives every arc one unit of "
        f"delay and is not a physical estimate. Table 3 sets every calculator beside the model and ngspice at the "
        f"gate output, every clock pin and every Q. A clock pin's fall is timed from the clock's falling edge, and "
        f"both Q edges from its rising edge.",
        "",
        "Table 3. Arrivals (ps) from the gate's input",
        "",
        "| pin | edge | ngspice | model | "
        + " | ".join(f"{name} (not a physical estimate)" if name == NOT_REAL else name for name in names) + " |",
        "|---|---|---:|---:|" + "---:|" * len(names),
    ]
    for pin, edge, reference, model, timed_by in rows:
        lines.append(f"| {pin} | {edge} | {_ps(reference)} | {_ps(model)} | "
                     + " | ".join(_ps(timed_by[name]) for name in names) + " |")
    physical = [name for name in names if name != NOT_REAL]
    errors = worst_errors(rows, ["model", *physical])
    lines += [
        "",
        f"Table 4 gives the largest error against ngspice of the model and of each calculator except `{NOT_REAL}`, "
        f"over every clock pin and over every Q, both edges.",
        "",
        "Table 4. Largest error against ngspice (%)",
        "",
        "| timed by | clock pins | Q |",
        "|---|---:|---:|",
    ]
    for name, (clock, q) in errors.items():
        label = "model (Thevenin source, Ceff on the reduced RLC tree)" if name == "model" else f"OpenSTA {name}"
        lines.append(f"| {label} | {_signed(clock)} | {_signed(q)} |")
    same = [name for name in physical if name != sdf.CALCULATOR and every.timings[name] == every.timings[sdf.CALCULATOR]]
    if same:
        lines += ["", f"{' and '.join(same)} gave the same arrivals and slews as {sdf.CALCULATOR} at every pin, to the "
                  "printed seven digits."]

    # SDF
    timed_with = with_sdf.arrivals(sdf.CALCULATOR)
    expected = timed.model_arrivals(path_case, rebuilt(data))
    gaps = [abs(timed_with[pin][edge] - value) for pin, edges in expected.items() for edge, value in edges.items()
            if timed_with.get(pin, {}).get(edge) is not None]
    lines += [
        "",
        "## 4. SDF",
        "",
        f"The model's path is written as SDF ({written.name}): the gate's CLK to GCLK at the model's arrival at "
        f"GCLK under {data['when']}, each wire from GCLK to a clock pin as the reduced model's sink arrival less "
        f"its GCLK arrival, and each flop's CLK to Q from its table at the model's clock slew and the Q load. "
        f"OpenSTA reads it with the SPEF and times the path ({sdf.CALCULATOR}, which then gives only the slews).",
        "",
        f"- OpenSTA's arrivals with the SDF against the model path, at {len(gaps)} pin edges: largest difference "
        f"{max(gaps) * 1e3:.4f} ps, against a bound of 1 ps. "
        + ("Every arrival is within it." if with_sdf.passed else "Problems: " + "; ".join(with_sdf.problems)),
        f"- sta/read_views.tcl read the Liberty, the Verilog, the SPEF and the SDF: "
        + ("no error or warning, and every SDF entry annotated." if views.passed else "; ".join(views.problems)),
        f"- The table's delay at Ceff would put the gate {_signed((data['model']['gate_table']['rise'] - data['model']['gate']['rise']) * 1e3)} ps "
        f"(rise) and {_signed((data['model']['gate_table']['fall'] - data['model']['gate']['fall']) * 1e3)} ps (fall) "
        "from the model's arrival at GCLK, so the SDF carries the model's arrival to keep the path within 1 ps.",
    ]

    # the net's figures
    least = min(figures_of_net.sinks, key=lambda s: s.zeta)
    lines += [
        "",
        "## 5. Inductance",
        "",
        f"Table 5 gives the net's figures with the model's Rd of the rising clock ({rise['rd']:.3f} kohm) as the "
        f"first resistance of every path, from `flags.net_figures` (equations 4 and 5 of On-Chip Inductance Cons and "
        f"Pros, the ramp being the cell's fastest, so the rise-time ratio is a lower bound), and the largest "
        f"excursion past the rail that ngspice measured at any clock pin over the three clock edges.",
        "",
        "Table 5. Inductance figures",
        "",
        "| least node damping | at | least rise-time ratio | longest flight (ps) | reduced-model overshoot (%) | delay change with L (%) | ngspice overshoot at a clock pin (mV) |",
        "|---:|---|---:|---:|---:|---:|---:|",
        f"| {least.zeta:.2f} | {least.name} | {min(s.rise_ratio for s in figures_of_net.sinks):.3f} | "
        f"{max(s.flight for s in figures_of_net.sinks) / PS:.2f} | "
        f"{max(s.overshoot for s in figures_of_net.sinks) * 100:.3f} | "
        f"{max((s.change * 100 for s in figures_of_net.sinks), key=abs):+.3f} | {overshoot(data) * 1e3:.3f} |",
        "",
        "## 6. Runs",
        "",
        f"- Path bench: {_how(data)}. Its ngspice session took {data['reference_cpu_seconds']:.1f} CPU s and the "
        f"whole bench {data['cpu_seconds']:.1f} CPU s. Deck: {data['reference']['deck']}.",
        f"- OpenSTA: `{' '.join(Path(word).name if word.startswith('/') else word for word in every.command)}` once "
        f"for every calculator, and once with the SDF, in {Path(WORK) / corner}.",
        "",
    ]
    return "\n".join(lines)


def _sentence(text):
    text = text.strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def split_errors(data):
    """{(sink, Q edge): (error at the clock pin, error of CLK to Q)} in ps, the two adding up to the Q's error."""
    found = {}
    for row in data["rows"]:
        if row["kind"] != "q":
            continue
        clock = next(r for r in data["rows"] if r["kind"] == "clock" and r["sink"] == row["sink"]
                     and r["edge"] == row["edge"])
        at_clock = (clock["model"] - clock["reference"]) / PS
        found[(row["sink"], row["edge"])] = (at_clock, (row["model"] - row["reference"]) / PS - at_clock)
    return found


def shape(tree):
    """The spine and its taps in words."""
    spine = [s for s in tree.segments if s.name.startswith("spine")]
    taps = [s for s in tree.segments if s not in spine]
    words = (f"a {spine[0].layer} spine {spine[0].width:g} um wide and {sum(s.length for s in spine):g} um long in "
             f"{len(spine)} equal sections")
    if taps:
        words += f", with a {_span(taps, 'layer')} tap {_span(taps, 'width')} um wide and {_span(taps, 'length')} " \
                 "um long at the end of each"
    return words


def _span(segments, name):
    """One value of a field over segments, or its range where they differ."""
    values = sorted({getattr(s, name) for s in segments})
    if len(values) == 1:
        return f"{values[0]:g}" if not isinstance(values[0], str) else values[0]
    return f"{values[0]:g} to {values[-1]:g}" if not isinstance(values[0], str) else " or ".join(values)


# ---------------------------------------------------------------------------
# datasheet section
# ---------------------------------------------------------------------------

def _table(title, header, rows, widths=None):
    """An RST list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for n, cell in enumerate(row):
            lines.append(f"   {'* -' if n == 0 else '  -'} {cell}")
    return lines


def _study(report="reports/wires_study.md"):
    """(run, largest change %) of the wire study report: the run named in its first lines, which made its map,
    and the largest change of sink delay that inductance makes on any line behind sdlclkp_4 (its Table 2)."""
    path = Path(report)
    text = path.read_text().splitlines()
    run = next((line.split("from the run ", 1)[1].split(" on this machine")[0].rstrip(".")
                for line in text[:5] if "from the run `" in line), None)
    if run is None:
        raise ReportError(f"{path}: names no run in its first lines")
    changes = []
    for line in text:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[2] == "sdlclkp_4" and " at " in cells[5]:
            try:
                changes.append(abs(float(cells[5].split(" at ")[0])))
            except ValueError:
                raise ReportError(f"{path}: cannot read {cells[5]!r} in {line!r}") from None
    if not changes:
        raise ReportError(f"{path}: no line of sdlclkp_4 in its table of changes")
    return run, max(changes)


def _far(data):
    """The flops nearest to and farthest from the gate, by ngspice's rising clock arrival."""
    clock = data["reference"]["clock"]["rise"]
    order = sorted(clock, key=lambda sink: clock[sink]["delay"])
    return order[0], order[-1]


def _both(values, unit, digits=1):
    return " and ".join(f"{value:.{digits}f} {unit} at {corner}" for corner, value in values.items())


def datasheet(runs, written, command, commit):
    first = next(iter(runs.values()))
    tree = next(iter(written.values()))[0][1]
    study_run, study_change = _study()
    flop = first["flops"][0]["cell"].removeprefix("sky130_fd_sc_hd__")
    gate_cell = first["cell"].removeprefix("sky130_fd_sc_hd__")
    spine = [s for s in tree.segments if s.name.startswith("spine")]
    taps = [s for s in tree.segments if s not in spine]
    lines = [
        f".. Generated by uvula-ladder (uvula.drive.path_report) with `{command}` at commit {commit}, from the path "
        "bench runs that section 6 names; do not edit.",
        "",
        "================",
        "Timed clock path",
        "================",
        "",
        "1. Path",
        "=======",
        "",
        f"An {gate_cell} clock gate drives a met5 fishbone spine whose taps feed the CLK pins of eight {flop} "
        f"flip-flops. {_sentence(first['why'])} Table 1 lists the parts of the path.",
        "",
    ]
    lines += _table("Table 1. Path", ["part", "description"], [
        ["gate", f"{gate_cell}, GATE high and SCE low ({first['when']}), a ramp of {first['slew']:g} ns "
                 "(20 to 80%) on CLK, GCLK into the spine"],
        ["spine", f"{spine[0].layer}, {spine[0].width:g} um wide, {sum(s.length for s in spine):g} um long, "
                  f"{len(spine)} equal sections"],
        ["taps", f"{len(taps)}, one at the end of each section, {_span(taps, 'layer')}, {_span(taps, 'width')} um "
                 f"wide, {_span(taps, 'length')} um long"],
        ["flip-flops", f"{len(first['flops'])} {flop}, CLK at a tap, RESET_B high, {first['q_load'] * 1e3:g} fF on Q"],
        ["wire model", "loop resistance and ground capacitance from the kit's technology LEF at each corner's "
                       "temperature, inductance at the top of each segment's bracket"],
    ])
    lines += [
        "",
        "The model path takes each clock pin's arrival and slew from the gate's Thevenin source, fitted to its "
        "ECSM waveforms, and the Ceff iteration on the reduced tree. It adds each flip-flop's CLK to Q delay from "
        "the written table at that slew and the Q load. The reference is one ngspice transient per corner of the "
        "nine extracted netlists on the reference ladder, in which the flip-flops capture a one (Q rises) on one "
        "clock edge and a zero (Q falls) on the next. Every arrival is taken from the gate input's 50% crossing, "
        "and every slew between 20% and 80% of the swing.",
        "",
        "2. What the flip-flops see",
        "==========================",
        "",
        "Table 2 gives the clock at the nearest and the farthest flip-flop and their Q arrivals, from ngspice.",
        "",
    ]
    rows = []
    for corner, data in runs.items():
        reference = data["reference"]
        for sink in _far(data):
            clock = reference["clock"]["rise"][sink]
            falling = reference["clock"][timed.CLOCK_FALL][sink]
            rows.append([corner, sink, f"{clock['delay'] / PS:.1f}", f"{clock['slew'] / PS:.1f}",
                         f"{falling['delay'] / PS:.1f}", f"{falling['slew'] / PS:.1f}",
                         f"{reference['q']['rise'][sink]['delay'] / PS:.1f}",
                         f"{reference['q']['fall'][sink]['delay'] / PS:.1f}"])
    lines += _table("Table 2. Clock and Q at the flip-flops, ngspice",
                    ["corner", "flip-flop", "clock rise arrival (ps)", "clock rise slew (ps)",
                     "clock fall arrival (ps)", "clock fall slew (ps)", "Q rise arrival (ps)", "Q fall arrival (ps)"],
                    rows)
    gate = {c: d["reference"]["gate"]["rise"]["delay"] / PS for c, d in runs.items()}
    last = {c: d["reference"]["clock"]["rise"][_far(d)[1]]["delay"] / PS for c, d in runs.items()}
    skew = {c: last[c] - d["reference"]["clock"]["rise"][_far(d)[0]]["delay"] / PS for c, d in runs.items()}
    slews = {c: [m["slew"] / PS for m in d["reference"]["clock"]["rise"].values()] for c, d in runs.items()}
    peaks = {c: overshoot(d) * 1e3 for c, d in runs.items()}
    lines += [
        "",
        f"GCLK crosses 50% at {_both(gate, 'ps')}, "
        + " and ".join(f"{gate[c] / last[c] * 100:.1f}%" for c in runs)
        + " of the farthest flip-flop's clock arrival, so the gate's delay into the spine's capacitance carries "
        f"the clock arrival and the spine adds a skew of {_both(skew, 'ps')} from the first tap to the last. "
        f"The rising clock's slew differs between taps by at most "
        f"{_both({c: max(v) - min(v) for c, v in slews.items()}, 'ps')}. The largest excursion past the final rail "
        f"at any clock pin over the three measured clock edges (overshoot on a rise, undershoot on a fall) is "
        f"{_both(peaks, 'mV', 3)}. The path has no clock gate at a tap, so what a gate's CLK pin there would see "
        "is not simulated here.",
        "",
        "3. Inductance",
        "=============",
        "",
        f"Figure 1 is the wire study's map (run {study_run}). It gives the change of sink delay that inductance at "
        "the top of its bracket makes on single met4 and met5 lines behind each driver. In the study's table of "
        f"changes (Where a sky130 spine stops being an RC net, section 2), no line behind {gate_cell} changes by "
        f"more than {study_change:g}%.",
        "",
        f".. figure:: {MAP}",
        "   :width: 100%",
        "",
        "   Figure 1. Change of sink delay that inductance makes, top of the bracket (wire study).",
        "",
        "Table 3 gives the path's own net at each corner, with the model's Rd of the rising clock as the first "
        "resistance of every path. The damping factor and the rise-time ratio are equations 4 and 5 of On-Chip "
        "Inductance Cons and Pros, with the gate's fastest ramp (its rise transition at the table's smallest load) "
        "as the rise time, so the rise-time ratio is a lower bound. The overshoot and the delay change are the "
        "reduced model's, with and without inductance.",
        "",
    ]
    rows, damping = [], {}
    for corner, (opened, figures_of_net) in written.items():
        sinks = figures_of_net.sinks
        least = min(sinks, key=lambda s: s.zeta)
        damping[corner] = least.zeta
        rows.append([corner, f"{figures_of_net.resistance:.0f}", f"{least.zeta:.2f}",
                     f"{min(s.rise_ratio for s in sinks):.3f}", f"{max(s.flight for s in sinks) / PS:.2f}",
                     f"{max(s.overshoot for s in sinks) * 100:.3f}",
                     f"{max((s.change * 100 for s in sinks), key=abs):+.3f}",
                     "yes" if figures_of_net.flagged else "no"])
    lines += _table("Table 3. Inductance figures of the path's net",
                    ["corner", "Rd (ohm)", "least node damping", "least rise-time ratio", "longest flight (ps)",
                     "overshoot, reduced model (%)", "delay change with L (%)", "flagged"], rows)
    lines += [
        "",
        "The least node damping is " + " and ".join(f"{v:.2f} at {c}" for c, v in damping.items()) + ", where the survey's rule needs "
        "it under 1 for inductance to matter, so the flip-flops see an RC clock edge. The figures of every other "
        "net are given in Inductance flags of every net, section 2.",
        "",
        "4. Accuracy",
        "===========",
        "",
        "Every Q arrival of the model must lie within 10% of ngspice's. Table 4 gives the largest error at the "
        "clock pins and at Q, over both edges, for the model and for OpenSTA on the tree's RC part with each of "
        "its delay calculators, all against the same ngspice runs. OpenSTA's unit calculator gives every arc one "
        "unit of delay. It is not a physical estimate and is left out.",
        "",
    ]
    rows, same = [], set()
    for corner, (opened, _) in written.items():
        every = opened[3]
        names = [name for name in every.timings if name != NOT_REAL]
        errors = worst_errors(side_by_side(runs[corner], every), ["model", *names])
        for name, (clock, q) in errors.items():
            rows.append([corner, "model" if name == "model" else f"OpenSTA {name}", _signed(clock), _signed(q)])
        same |= {name for name in names
                 if name != sdf.CALCULATOR and every.timings[name] == every.timings[sdf.CALCULATOR]}
    lines += _table("Table 4. Largest error against ngspice (%)", ["corner", "timed by", "clock pins", "Q"], rows)
    if same:
        lines += ["", f"OpenSTA's {' and '.join(sorted(same))} gave the same arrivals and slews as {sdf.CALCULATOR} "
                  "at every pin of both corners, to the seven digits printed."]
    lines += ["", "Table 5 splits the model's worst Q error into the part that its clock pin carries and the part "
              "that the flip-flop's CLK to Q table adds against ngspice's delay from the clock pin to Q.", ""]
    rows, opposite = [], []
    for corner, data in runs.items():
        top = max((r for r in data["rows"] if r["kind"] == "q"), key=lambda r: r["ratio"])
        at_clock, at_flop = split_errors(data)[(top["sink"], top["edge"])]
        opposite.append(at_clock * at_flop < 0)
        rows.append([corner, f"{top['sink']} Q {top['edge']}", f"{top['reference'] / PS:.1f}",
                     _signed(at_clock + at_flop), _signed(at_clock), _signed(at_flop), f"{top['ratio']:.3f}"])
    lines += _table("Table 5. The model's worst Q arrival",
                    ["corner", "pin", "ngspice (ps)", "error (ps)", "at the clock pin (ps)", "CLK to Q (ps)",
                     "share of the 10% bound"], rows)
    clock_worst = max(abs(worst_errors(side_by_side(runs[c], o[3]), ["model"])["model"][0])
                      for c, (o, _) in written.items())
    lines += ["", f"The model's clock arrival lies within {clock_worst:.2f}% of ngspice's at every clock pin of both "
              "corners, rising and falling."]
    if all(opposite):
        lines[-1] += (" At both corners the two parts of the worst Q error have opposite signs, so the error at Q is "
                      "smaller than the clock's own.")
    lines += [
        "",
        "5. SDF",
        "======",
        "",
        "The model path is written as SDF. The gate's CLK to GCLK IOPATH holds the model's arrival at GCLK, each "
        "INTERCONNECT the reduced model's arrival at the clock pin less that at GCLK, and each flip-flop's IOPATH "
        "its table delay at the model's clock slew and the Q load. OpenSTA reads it with the SPEF and must give "
        "every arrival of the model path within 1 ps. Table 6 gives the result.",
        "",
    ]
    rows = []
    for corner, (opened, _) in written.items():
        path_case, _, _, _, sdf_file, with_sdf, views = opened
        timed_with = with_sdf.arrivals(sdf.CALCULATOR)
        expected = timed.model_arrivals(path_case, rebuilt(runs[corner]))
        gaps = [abs(timed_with[pin][edge] - value) * 1e3 for pin, edges in expected.items()
                for edge, value in edges.items()]
        gate = runs[corner]["model"]
        rows.append([corner, f"{max(gaps):.4f}", "yes" if views.passed else "no",
                     _signed((gate["gate_table"]["rise"] - gate["gate"]["rise"]) * 1e3),
                     _signed((gate["gate_table"]["fall"] - gate["gate"]["fall"]) * 1e3)])
    lines += _table("Table 6. SDF read by OpenSTA",
                    ["corner", "largest difference from the model path (ps)", "read without error or warning",
                     "table at Ceff less model at GCLK, rise (ps)", "fall (ps)"], rows)
    lines += [
        "",
        "The gate's table delay at the settled Ceff differs from the model's arrival at GCLK by the amounts in the "
        "last two columns, so an IOPATH taken from the table would move every arrival of the path by that much.",
        "",
        "6. Runs",
        "=======",
        "",
        "Table 7 names the runs whose numbers this section gives. OpenSTA's runs were made by the generator named "
        "in the first line.",
        "",
    ]
    rows = [[corner, f"``{data['command']}``", data["header"], data["commit"],
             f"{data['reference_cpu_seconds']:.1f}", f"{data['cpu_seconds']:.1f}"] for corner, data in runs.items()]
    lines += _table("Table 7. Path bench runs (SIGNOFF_NETLIST the extracted netlists of both cells in one file)",
                    ["corner", "command", "SIGNOFF_HEADER loads", "commit", "ngspice (CPU s)", "whole bench (CPU s)"], rows)
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    from ..liberty.writer import generator_comment, write_atomic
    parser = argparse.ArgumentParser(prog="python -m uvula.drive.path_report",
                                     description="timed path reports and datasheet section from path bench runs")
    parser.add_argument("results", nargs="+", help="path.json of the path bench, one per corner")
    parser.add_argument("--work", default=WORK, help="folder of OpenSTA's runs (default: %(default)s)")
    parser.add_argument("--doc", default=DOC, help="datasheet section to write (default: %(default)s)")
    args = parser.parse_args(argv)
    comment = generator_comment("path").splitlines()
    command = next(line for line in comment if "command:" in line).split("command:", 1)[1].strip()
    commit = next(line for line in comment if "commit:" in line).split("commit:", 1)[1].strip(" */")
    try:
        runs = read(args.results)
        written = {}
        for corner, data in runs.items():
            opened = opensta(data, args.work)
            figures_of_net = net(opened[1], data)
            written[corner] = (opened, figures_of_net)
            problems = opened[5].problems + opened[6].problems
            if problems:
                raise ReportError(f"{corner}: " + "; ".join(problems))
        for corner, (opened, figures_of_net) in written.items():
            write_atomic(Path(REPORTS[corner]), markdown(runs[corner], opened, figures_of_net, command, commit))
            print(f"path report: wrote {REPORTS[corner]}")
        write_atomic(Path(args.doc), datasheet(runs, written, command, commit))
        print(f"path report: wrote {args.doc}")
    except (ReportError, CaseError, TreeError, baseline.BaselineError, spef.SpefError, sdf.SdfError,
            flags.FlagError, OSError) as error:
        print(f"path report: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
