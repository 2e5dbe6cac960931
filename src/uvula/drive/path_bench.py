# ---------------------------------------------------------------------------
# path_bench.py: the timed clock path against ngspice
# ---------------------------------------------------------------------------

import argparse
import json
import resource
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit, KitError
from ..liberty.ecsm import EcsmError
from ..spice.session import SpiceError
from ..wires.trees import TreeError
from . import path as timed
from .bench import BenchError, bench_corner, model_module, signoff_environment
from .cases import EDGES, CaseError

LIBRARIES = "build/lib"      # the libraries signoff judges
RESULTS   = "path.json"      # written into the run folder for the report


def run(path_file, corner_name, folder, header, netlist, libraries=LIBRARIES, model=None, out=None):
    """(path case, ModelPath, ReferencePath, rows) at one corner. A model failure stops the run before
    ngspice starts."""
    model = model or model_module()
    corner = find_corner(corner_name)
    kit = Kit()
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
    path_case = timed.read(path_file)
    built = timed.trees(path_case, corner.name, libraries, kit)
    try:
        found = timed.model_path(path_case, built, corner.name, libraries, thresholds, model)
    except model.DriveError as error:
        raise BenchError(f"the model failed: {error}") from None
    measured = timed.run(path_case, built, corner.name, thresholds, Path(folder) / corner.name, header, netlist,
                         libraries, kit=kit, out=out)
    return path_case, found, measured, timed.compare(path_case, found, measured)


def record(path_case, found, measured, rows, started):
    """What the report reads back: the path, both sides at every pin and the rows."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    used = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    case = path_case.case
    model = {"gate": found.gate, "gate_table": found.gate_table,
             "predictions": {edge: asdict(p) for edge, p in found.predictions.items()},
             "flops": {sink: asdict(t) for sink, t in found.flops.items()}}
    reference = {"gate": {name: asdict(m) for name, m in measured.gate.items()}, "ceff": measured.ceff,
                 "clock": {name: {sink: asdict(m) for sink, m in pins.items()} for name, pins in measured.clock.items()},
                 "q": {edge: {sink: asdict(m) for sink, m in pins.items()} for edge, pins in measured.q.items()},
                 "deck": measured.deck}
    return {"corner": found.corner, "path": str(path_case.path), "name": path_case.name, "why": case.why,
            "cell": case.cell, "when": case.when, "slew": case.slew, "q_load": path_case.q_load,
            "flops": [{"sink": f.sink, "cell": f.cell, "clock": f.clock, "output": f.output} for f in path_case.flops],
            "model": model, "reference": reference,
            "rows": [asdict(row) | {"ratio": row.ratio} for row in rows],
            "reference_cpu_seconds": measured.cpu_seconds, "cpu_seconds": used,
            "wall_seconds": time.monotonic() - started}


def header_summary(path):
    """The model files that signoff's header loads, by name, to name the run."""
    loads = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".lib", ".include"):
            name = Path(words[1].strip('"')).name
            loads.append(f"{name} section {words[2]}" if words[0].lower() == ".lib" and len(words) > 2 else name)
    if not loads:
        raise BenchError(f"{path}: loads no model file")
    return ", ".join(loads)


def commit():
    from ..liberty.writer import generator_comment
    lines = generator_comment("path bench").splitlines()
    return next(line for line in lines if "commit:" in line).split("commit:", 1)[1].strip(" */")


def _echoed(message):
    # signoff reads "name = number" as a figure, so free text goes out without an equals sign
    return message.replace("=", "is")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.drive.path_bench",
                                     description="the timed clock path, model against ngspice, at one corner")
    parser.add_argument("path", help="timed path description (trees/path_spine.toml)")
    parser.add_argument("--libraries", default=LIBRARIES,
                        help=f"folder holding CORNER/uvula_ladder__CORNER.lib and CORNER/ecsm (default {LIBRARIES})")
    args = parser.parse_args(argv)
    try:
        corner_name, folder, header, netlist = signoff_environment()
    except KeyError as missing:
        print(f"path bench: error: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        corner = bench_corner(corner_name)
        loads = header_summary(header)
        path_case, found, measured, rows = run(args.path, corner.name, folder, header, netlist, args.libraries)
        figures = timed.figures(rows)
        top, clock = timed.worst(timed.outputs(rows)), timed.worst(timed.clocks(rows))
        results = record(path_case, found, measured, rows, started)
        results["command"] = " ".join(["python -m uvula.drive.path_bench",
                                       *(argv if argv is not None else sys.argv[1:])])
        results["libraries"] = args.libraries
        results["commit"] = commit()
        results["header"] = loads
        results["figures"] = figures
        Path(folder, RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    except (BenchError, CaseError, TreeError, KitError, EcsmError, SpiceError, OSError, ValueError) as error:
        print(f"path bench: error: {error}", file=sys.stderr)
        return 1

    for edge in EDGES:
        p = found.predictions[edge]
        print(f"* {corner.name} clock {edge}: Ceff {p.ceff:.5g} pF of {p.total:.5g} pF (ngspice charge "
              f"{measured.ceff[edge if edge == 'rise' else timed.CLOCK_FALL] / 1e-12:.5g} pF), Rd {p.rd:.4g} kohm, "
              f"{p.steps} steps")
    for row in rows:
        print(f"* {_echoed(row.describe())}")
    print(f"* ngspice reference: {measured.cpu_seconds:.1f} CPU s")
    print(f"* worst point: {_echoed(top.describe())}")
    print(f"* worst clock pin: {_echoed(clock.describe())}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
