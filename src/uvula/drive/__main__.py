# ---------------------------------------------------------------------------
# __main__.py: one tree behind its cell, model and ngspice
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit, KitError
from ..liberty.ecsm import EcsmError
from ..spice.session import SpiceError
from ..wires.trees import TreeError
from . import cases, reference
from .bench import BenchError, model_module, sidecar_path
from .cases import EDGES

PS = 1e-12       # s
PF = 1e-12       # F


def _ps(value_ns):
    return f"{value_ns * 1e3:9.2f}"


def report(case, corner_name, predictions, references, out=sys.stdout):
    """Per edge the model's Ceff and Rd, and per sink its delay and slew with Rd halved and doubled, beside
    ngspice where it ran."""
    group = f" when {case.when}" if case.when else ""
    print(f"{case.cell} {case.related_pin} to {case.pin}{group} at an input slew of {case.slew:g} ns, "
          f"{corner_name}, tree {case.name} ({case.path})", file=out)
    for edge in EDGES:
        p = predictions[edge]
        measured = references.get((case.name, edge))
        against = f" (ngspice charge {measured.ceff / PF:.5g} pF)" if measured else ""
        print(f"\n{edge}: Ceff {p.ceff:.5g} pF of {p.total:.5g} pF{against}, Rd {p.rd:.4g} kohm, "
              f"{p.steps} runs, vth {p.vth_range[0]:.3f} to {p.vth_range[1]:.3f} V", file=out)
        head = (f"  {'sink':<12} {'delay ps':>9} {'slew ps':>9}   {'Rd/2 delay':>10} {'slew':>9}   "
                f"{'2 Rd delay':>10} {'slew':>9}")
        if measured:
            head += f"   {'ngspice delay':>13} {'slew':>9}   {'error delay':>11} {'slew':>9}"
        print(head, file=out)
        for sink in sorted(p.sinks):
            delay, slew = p.sinks[sink]
            half, double = p.sensitivity["half"][sink], p.sensitivity["double"][sink]
            line = (f"  {sink:<12} {_ps(delay)} {_ps(slew)}   {_ps(half[0]):>10} {_ps(half[1])}   "
                    f"{_ps(double[0]):>10} {_ps(double[1])}")
            if measured:
                found = measured.sinks[sink]
                line += (f"   {found.delay / PS:13.2f} {found.slew / PS:9.2f}   "
                         f"{delay * 1e3 - found.delay / PS:+11.2f} {slew * 1e3 - found.slew / PS:+9.2f}")
            print(line, file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula drive",
                                     description="sink delay and slew of a cell driving a tree: the driver model "
                                                 "and, with --reference, ngspice")
    parser.add_argument("tree", help="tree description whose [driver] names a cell, or a drive case")
    parser.add_argument("--slew", type=float, required=True, help="input slew of the cell, ns")
    parser.add_argument("--corner", default=HEADER_TABLE, help="corner (default: %(default)s)")
    parser.add_argument("--reference", action="store_true", help="run ngspice on the cell and reference ladder too")
    parser.add_argument("--libraries", default=cases.LIBRARIES,
                        help="folder holding CORNER/uvula_ladder__CORNER.lib and CORNER/ecsm (default: %(default)s)")
    parser.add_argument("--folder", default="build/drive", help="run folder of the ngspice references "
                                                                 "(default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        model = model_module()
    except BenchError as error:
        print(f"drive: error: {error}", file=sys.stderr)
        return 1
    try:
        corner = find_corner(args.corner)
        kit = Kit()
        thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
        case = cases.from_tree(args.tree, args.slew)
        library = cases.library_path(corner.name, args.libraries)
        trees = cases.trees_by_edge(case, corner.name, args.libraries, kit)
        sidecar = model.load_sidecar(sidecar_path(args.libraries, corner.name, case.cell), case.cell)
        arc = model.DriverArc(case.cell, case.related_pin, case.pin, case.when, case.slew)
        predictions = {edge: model.predict(trees[edge], arc, edge, sidecar, corner.vdd, thresholds, library=library)
                       for edge in EDGES}
        references = {}
        if args.reference:
            points = reference.prepare([(case, trees)], library, thresholds)
            references, _ = reference.run(points, corner.name, thresholds, Path(args.folder) / corner.name, kit=kit)
    except (model.DriveError, BenchError, TreeError, KitError, EcsmError, SpiceError, OSError, ValueError) as error:
        print(f"drive: error: {error}", file=sys.stderr)
        return 1
    report(case, corner.name, predictions, references)
    return 0


if __name__ == "__main__":
    sys.exit(main())
