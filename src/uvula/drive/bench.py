# ---------------------------------------------------------------------------
# bench.py: driver into line against ngspice at unseen points
# ---------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit, KitError
from ..liberty.ecsm import EcsmError
from ..spice.session import SpiceError
from ..wires.trees import TreeError
from . import cases, reference
from .cases import EDGES

BOUND_SHARE = 0.05           # 5% of the reference
BOUND_FLOOR = 2e-12          # or 2 ps, whichever is larger
NS, PF      = 1e-9, 1e-12
LIBRARIES   = "build/lib"    # the libraries signoff judges
RESULTS     = "drive.json"   # written into the run folder for the report


class BenchError(Exception):
    pass


@dataclass
class Outcome:
    """The model's run at one point and edge: a prediction, or the error it stopped with."""
    case: object
    edge: str
    prediction: object = None
    error: str | None = None


@dataclass
class Row:
    corner: str
    case: str
    edge: str
    sink: str
    what: str                # "delay" or "slew"
    model: float             # s
    reference: float         # s

    @property
    def error(self):
        return self.model - self.reference

    @property
    def ratio(self):
        return abs(self.error) / max(BOUND_SHARE * abs(self.reference), BOUND_FLOOR)


# ---------------------------------------------------------------------------
# model side
# ---------------------------------------------------------------------------

def model_module():
    try:
        from . import model
    except ImportError as error:
        raise BenchError(f"the driver model cannot be imported ({error})") from None
    return model


def sidecar_path(folder, corner_name, cell):
    return Path(folder) / corner_name / "ecsm" / f"{cell}.ecsm"


def predictions(loaded, trees, corner_name, libraries, thresholds, model=None):
    """Outcomes of every case and edge; only the model's own DriveError counts as a refusal."""
    model = model or model_module()
    corner = find_corner(corner_name)
    library = cases.library_path(corner.name, libraries)
    sidecars, found = {}, []
    for case in loaded:
        if case.cell not in sidecars:
            path = sidecar_path(libraries, corner.name, case.cell)
            try:
                sidecars[case.cell] = model.load_sidecar(path, case.cell)
            except model.DriveError as error:
                raise BenchError(str(error)) from None
        arc = model.DriverArc(case.cell, case.related_pin, case.pin, case.when, case.slew)
        for edge in EDGES:
            try:
                prediction = model.predict(trees[case.name][edge], arc, edge, sidecars[case.cell], corner.vdd,
                                           thresholds, library=library)
            except model.DriveError as error:
                found.append(Outcome(case, edge, error=str(error)))
                continue
            if prediction.edge != edge:
                raise BenchError(f"{case.path}: the model answered a {edge} run with a {prediction.edge} edge")
            found.append(Outcome(case, edge, prediction))
    return found


def failures(outcomes):
    """Messages of every point that fails the bench: a model run that stopped where it should have given a
    prediction, and a prediction where the case says the model must refuse."""
    found = []
    for outcome in outcomes:
        case = outcome.case
        if case.fails is None and outcome.error is not None:
            found.append(f"{case.describe()} {outcome.edge}: the model failed: {outcome.error}")
        elif case.fails is not None and outcome.error is None:
            p = outcome.prediction
            found.append(f"{case.describe()} {outcome.edge}: the case must fail ({case.fails}), but the model "
                         f"settled at Ceff {p.ceff:.5g} pF of {p.total:.5g} pF")
    return found


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def compare(outcomes, references, corner_name):
    """Rows of every sink's delay and slew where the model gave a prediction and ngspice ran the point."""
    rows = []
    for outcome in outcomes:
        if outcome.prediction is None or outcome.case.fails is not None:
            continue
        key = (outcome.case.name, outcome.edge)
        if key not in references:
            raise BenchError(f"{outcome.case.path}: no ngspice reference of the {outcome.edge} edge")
        measured = references[key].sinks
        predicted = outcome.prediction.sinks
        if set(predicted) != set(measured):
            raise BenchError(f"{outcome.case.path} {outcome.edge}: the model times sinks {sorted(predicted)}, "
                             f"ngspice {sorted(measured)}")
        for sink in sorted(measured):
            delay, slew = predicted[sink]
            rows.append(Row(corner_name, outcome.case.name, outcome.edge, sink, "delay", delay * NS,
                            measured[sink].delay))
            rows.append(Row(corner_name, outcome.case.name, outcome.edge, sink, "slew", slew * NS,
                            measured[sink].slew))
    return rows


def worst(rows):
    """The row of the largest ratio, the first one on a tie."""
    if not rows:
        raise BenchError("no row to pick the worst of")
    return max(rows, key=lambda row: row.ratio)


def figures(top):
    return {"worst_ratio": top.ratio, "worst_pct": abs(top.error) / abs(top.reference) * 100,
            "worst_ps": abs(top.error) * 1e12}


def describe(row):
    return (f"{row.corner} {row.case} {row.edge} {row.sink} {row.what}: model {row.model * 1e12:.3f} ps, "
            f"ngspice {row.reference * 1e12:.3f} ps, error {row.error * 1e12:+.3f} ps, ratio {row.ratio:.3f}")


def sink_lines(rows):
    """One line per sink and edge, its delay and slew beside ngspice's."""
    paired = {}
    for row in rows:
        paired.setdefault((row.corner, row.case, row.edge, row.sink), {})[row.what] = row
    lines = []
    for (corner, case, edge, sink), found in paired.items():
        words = [f"{what} {row.model * 1e12:.2f} ps against {row.reference * 1e12:.2f} ps (ratio {row.ratio:.3f})"
                 for what, row in sorted(found.items())]
        lines.append(f"{corner} {case} {edge} {sink}: " + ", ".join(words))
    return lines


def _echoed(message):
    # signoff reads "name = number" as a figure, so free text goes out without an equals sign
    return message.replace("=", "is")


# ---------------------------------------------------------------------------
# one corner
# ---------------------------------------------------------------------------

def run(paths, corner_name, folder, header, netlist, libraries=LIBRARIES, model=None, out=sys.stdout):
    """(outcomes, references, rows, reference CPU seconds, trees) of every case at one corner."""
    corner = find_corner(corner_name)
    kit = Kit()
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
    loaded = cases.load(paths)
    trees = {case.name: cases.trees_by_edge(case, corner.name, libraries, kit) for case in loaded}
    outcomes = predictions(loaded, trees, corner.name, libraries, thresholds, model)

    # a point that must fail has no reference to be judged against
    judged = [case for case in loaded if case.fails is None]
    references, cpu = {}, 0.0
    if judged:
        points = reference.prepare([(case, trees[case.name]) for case in judged],
                                   cases.library_path(corner.name, libraries), thresholds)
        references, cpu = reference.run(points, corner.name, thresholds, Path(folder) / corner.name, header,
                                        netlist, out=out)
    return outcomes, references, compare(outcomes, references, corner.name), cpu, trees


def record(outcomes, references, rows, corner_name, cpu, started, trees):
    """What the report reads back: every outcome, reference and row of the run."""
    points = []
    for outcome in outcomes:
        case = outcome.case
        entry = {"case": case.name, "path": str(case.path), "cell": case.cell, "when": case.when,
                 "slew": case.slew, "inductance": case.inductance, "fails": case.fails, "why": case.why,
                 "tree": cases.summary(trees[case.name][outcome.edge]), "edge": outcome.edge,
                 "error": outcome.error}
        if outcome.prediction is not None:
            entry["prediction"] = asdict(outcome.prediction)
        found = references.get((outcome.case.name, outcome.edge))
        if found is not None:
            entry["reference"] = {"ceff": found.ceff / PF,
                                  "sinks": {s: [r.delay / NS, r.slew / NS] for s, r in found.sinks.items()}}
        points.append(entry)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    used = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return {"corner": corner_name, "reference_cpu_seconds": cpu, "cpu_seconds": used,
            "wall_seconds": time.monotonic() - started, "points": points,
            "rows": [asdict(row) | {"ratio": row.ratio} for row in rows]}


def signoff_environment():
    """(corner name, run folder, model header, netlist) as signoff hands them to a bench; KeyError names
    the variable that is not set."""
    corner_name = os.environ["SIGNOFF_CORNER"]
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    return corner_name, folder, header, netlist


def bench_corner(corner_name):
    """The corner, held to the voltage and temperature that signoff says it runs at."""
    corner = find_corner(corner_name)
    for name, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        if name in os.environ and float(os.environ[name]) != value:
            raise BenchError(f"{name} = {os.environ[name]}, but corner {corner.name} has {value:g}")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.drive.bench",
                                     description="the driver model into unseen trees against ngspice")
    parser.add_argument("cases", nargs="+", help="drive cases (tests/cases/drive/*.toml)")
    parser.add_argument("--libraries", default=LIBRARIES,
                        help=f"folder holding CORNER/uvula_ladder__CORNER.lib and CORNER/ecsm (default {LIBRARIES})")
    args = parser.parse_args(argv)
    try:
        corner_name, folder, header, netlist = signoff_environment()
    except KeyError as missing:
        print(f"drive bench: error: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        corner = bench_corner(corner_name)
        outcomes, references, rows, cpu, trees = run(args.cases, corner.name, folder, header, netlist,
                                                     args.libraries)
        failed = failures(outcomes)
        top = worst(rows) if rows else None
        found = record(outcomes, references, rows, corner.name, cpu, started, trees)
        found["command"] = " ".join(["python -m uvula.drive.bench", *(argv if argv is not None else sys.argv[1:])])
        found["libraries"] = args.libraries
        found["failures"] = failed
        if top is not None:
            found["figures"] = figures(top)
        Path(folder, RESULTS).write_text(json.dumps(found, indent=1) + "\n")
    except (BenchError, cases.CaseError, TreeError, KitError, EcsmError, SpiceError, OSError, ValueError) as error:
        print(f"drive bench: error: {error}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        if outcome.case.fails is not None and outcome.error is not None:
            print(f"* {corner.name} {outcome.case.name} {outcome.edge}: refused as the case expects: "
                  f"{_echoed(outcome.error)}")
        elif outcome.prediction is not None and outcome.case.fails is None:
            p = outcome.prediction
            print(f"* {corner.name} {outcome.case.name} {outcome.edge}: Ceff {p.ceff:.5g} pF of {p.total:.5g} pF "
                  f"(ngspice charge {references[(outcome.case.name, outcome.edge)].ceff / PF:.5g} pF), "
                  f"Rd {p.rd:.4g} kohm, {p.steps} steps")
    for line in sink_lines(rows):
        print(f"* {line}")
    print(f"* ngspice references: {cpu:.1f} CPU s")
    for message in failed:
        print(f"* FAIL {_echoed(message)}")
        print(f"drive bench: error: {message}", file=sys.stderr)
    if top is None:
        print("drive bench: error: no point was judged", file=sys.stderr)
        return 1
    print(f"* worst point: {describe(top)}")
    for name, value in figures(top).items():
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
