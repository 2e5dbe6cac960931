# ---------------------------------------------------------------------------
# tree_bench.py: the reduced tree model against ngspice at unseen trees
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..corners import CORNERS, HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit, KitError
from ..spice.session import SpiceError
from . import ladder, prima, trees
from .mna import ModelError
from .trees import TreeError

BOUND_SHARE = 0.05           # 5% of the reference
BOUND_FLOOR = 2e-12          # or 2 ps, whichever is larger


@dataclass
class Row:
    corner: str
    tree: str
    sink: str
    what: str                # "delay" or "slew"
    model: float             # s
    reference: float         # s
    order: int

    @property
    def error(self):
        return self.model - self.reference

    @property
    def ratio(self):
        return abs(self.error) / max(BOUND_SHARE * abs(self.reference), BOUND_FLOOR)


def compare(paths, corner_name, folder, workers=None):
    """Rows of every sink of every tree, delay and slew, the reduced model against the ladder."""
    corner = find_corner(corner_name)
    kit = Kit()
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
    library = Path("lib") / corner.name / f"uvula_ladder__{corner.name}.lib"
    rows = []
    for path in paths:
        tree = trees.build(path, kit, library=library, temperature=corner.temp)
        model, order = prima.reduce(tree, thresholds=thresholds)
        reference, _ = ladder.reference(tree, thresholds, corner.vdd, Path(folder) / corner.name / tree.name,
                                        workers=workers)
        if set(model) != set(reference):
            raise ModelError(f"{path}: the model times sinks {sorted(model)}, the ladder {sorted(reference)}")
        for sink in sorted(reference):
            rows.append(Row(corner.name, tree.name, sink, "delay", model[sink].delay, reference[sink].delay, order))
            rows.append(Row(corner.name, tree.name, sink, "slew", model[sink].slew, reference[sink].slew, order))
    if not rows:
        raise ModelError("no tree to judge")
    return rows


def worst(rows):
    """The row of the largest ratio, the first one on a tie."""
    if not rows:
        raise ModelError("no row to pick the worst of")
    return max(rows, key=lambda row: row.ratio)


def describe(row):
    return (f"{row.corner} {row.tree} {row.sink} {row.what}: model {row.model * 1e12:.3f} ps, ngspice {row.reference * 1e12:.3f} ps, "
            f"error {row.error * 1e12:+.3f} ps, ratio {row.ratio:.3f} (order {row.order})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.wires.tree_bench",
                                     description="the reduced tree model against ngspice reference ladders")
    parser.add_argument("trees", nargs="+", help="tree descriptions")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    # no netlist of a cell enters these runs, so signoff runs the bench once and it takes each corner itself
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"trees bench: error: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    corners = [os.environ["SIGNOFF_CORNER"]] if "SIGNOFF_CORNER" in os.environ else list(CORNERS)
    try:
        rows = [row for corner_name in corners for row in compare(args.trees, corner_name, folder, args.jobs)]
        top = worst(rows)
    except (TreeError, ModelError, KitError, SpiceError, OSError, ValueError) as error:
        print(f"trees bench: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"* {describe(row)}")
    print(f"worst_ratio = {top.ratio:.6g}")
    print(f"worst_pct = {abs(top.error) / abs(top.reference) * 100:.6g}")
    print(f"worst_ps = {abs(top.error) * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
