# ---------------------------------------------------------------------------
# cli.py: uvula command line
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from .char.build import characterise, copy_committed, merge
from .corners import HEADER_TABLE, corner as find_corner
from .char.ecsm_bench import PlaybackError, prune, worst
from .char.decks import DeckError
from .char.sample import SampleError, plan
from .char.spec import SpecError, load
from .kit.extract import extract, extract_key, pending_keys
from .kit.lef import cell_size
from .kit.liberty import KitLiberty
from .kit.paths import EXTRACTED, Kit, KitError
from .liberty.ecsm import EcsmError
from .liberty.writer import write_atomic
from .spice.session import SpiceError

# the CI sample: cell specification and corner
SAMPLE = (("cells/dfrtp_2.toml", "tt_025C_1v80"), ("cells/dlclkp_1.toml", "tt_125C_1v80"))
CELL_SPECS = ("cells/dfrtp_2.toml", "cells/dlclkp_1.toml", "cells/sdlclkp_4.toml",
              "cells/edfxtp_1.toml", "cells/dlxtn_1.toml", "cells/sdfxtp_1.toml")
LIBRARY = {"tt_025C_1v80": CELL_SPECS, "tt_125C_1v80": CELL_SPECS}


PENDING = Path("signoff/pending")


def unlisted(misses_file, pending=PENDING):
    """Misses of a build whose key has no row in the pending list."""
    keys = set()
    if pending.is_file():
        keys = {line.split()[0] for line in pending.read_text().splitlines()
                if line.strip() and not line.lstrip().startswith("#")}
    lines = [line for line in Path(misses_file).read_text().splitlines() if line.strip()]
    return [line for line in lines if line.split()[0] not in keys]


def _plans(specs, corner_name, committed="lib"):
    """The committed grid of every sample table, so that CI simulates exactly what lib/ holds."""
    listed = pending_keys(PENDING)
    library = Path(committed) / corner_name / f"uvula_ladder__{corner_name}.lib"
    plans = {}
    for path in specs:
        spec = load(path)
        plans[spec.cell] = plan(spec, library, listed)
        for key, row in plans[spec.cell].listed.items():
            print(f"passed over: {spec.short} {' '.join(key[1:])}, listed in {PENDING} as {row}", flush=True)
    return plans


def _check_inputs(groups, committed=None):
    """Every kit file, netlist and committed library a build reads, checked before anything is written."""
    kit = Kit()
    if not kit.top.is_dir():
        raise KitError(f"kit missing: {kit.top} (PDK_ROOT is {kit.root})")
    if kit.models.stat().st_size == 0:
        raise KitError(f"{kit.models}: empty")
    listed = pending_keys(PENDING)
    cells = []
    for corner_name, specs in groups.items():
        find_corner(corner_name)
        for path in specs:
            cell = load(path).cell
            if extract_key(cell) not in listed:
                kit.netlist(cell)
                cell_size(kit.lef, cell)
                cells.append(cell)
        if committed is not None:
            library = Path(committed) / corner_name / f"uvula_ladder__{corner_name}.lib"
            if not library.is_file():
                raise SampleError(f"{library}: committed library missing")
    KitLiberty(kit.liberty(HEADER_TABLE), cells)


def _build(groups, build, workers, base_from_build, committed=None):
    """Builds each corner; returns the misses that signoff/pending does not list.

    With `committed`, every table is simulated on the grid of the committed library there."""
    missing = []
    listed = pending_keys(PENDING)
    for corner_name, specs in groups.items():
        # a cell that Magic could not match stands in the pending list and is left out
        kept = [spec for spec in specs if extract_key(load(spec).cell) not in listed]
        for spec in sorted(set(specs) - set(kept)):
            print(f"left out: {spec}, listed in {PENDING} as not extracted", flush=True)
        specs = kept
        print(f"characterising {len(specs)} cell(s) at {corner_name}", flush=True)
        plans = None if committed is None else _plans(specs, corner_name, committed)
        fragments, sidecars, kitlib, corner = characterise(specs, corner_name, build, workers, plans=plans)
        base = Path(build) / "lib" / corner_name / f"uvula_ladder__{corner_name}.lib" if base_from_build else None
        target = merge(corner, kitlib, fragments, build, base, sidecars)
        print(f"wrote {target}", flush=True)
        missing += unlisted(Path(build) / "cells" / corner_name / "misses.txt")
        missing += _playback(build, corner_name, [s for s in specs if load(s).cell in sidecars], workers)
    return missing


def _merge(build, corner_name, workers):
    """The corner's library and sidecars from the fragments of a finished build, played back again."""
    find_corner(corner_name)
    folder = Path(build) / "cells" / corner_name
    fragments = {path.stem: path.read_text() for path in sorted(folder.glob("*.lib"))}
    sidecars = {path.stem: path.read_text() for path in sorted(folder.glob("*.ecsm"))}
    if not fragments or not set(sidecars) <= set(fragments):
        raise KitError(f"{folder}: no cell fragments, or a sidecar without its fragment")
    corner = find_corner(corner_name)
    kitlib = KitLiberty(Kit().liberty(HEADER_TABLE), list(fragments))
    print(f"wrote {merge(corner, kitlib, fragments, build, None, sidecars)}", flush=True)
    specs = [path for path in CELL_SPECS if load(path).cell in sidecars]
    return _playback(build, corner_name, specs, workers)


def _playback(build, corner_name, specs, workers):
    """Plays back the fresh sidecars off grid and leaves out each arc that misses."""
    find_corner(corner_name)
    if not specs:
        return []
    print(f"playing back the ECSM waveforms of {len(specs)} cell(s) at {corner_name}", flush=True)
    rows, lines = prune(build, corner_name, specs, Path(build) / "run" / f"playback__{corner_name}", workers)
    folder = Path(build) / "cells" / corner_name
    write_atomic(folder / "playback.json", json.dumps([{**vars(row), "error_ps": row.error_ps} for row in rows],
                                                      indent=1) + "\n")
    write_atomic(folder / "ecsm_misses.txt", "\n".join(lines) + ("\n" if lines else ""))
    for line in lines:
        print(f"miss: {line}", flush=True)
    top = worst(rows)
    print(f"playback at {corner_name}: worst ratio {top.ratio:.3f} ({top.error_ps:.2f} ps), {len(rows)} rows",
          flush=True)
    return unlisted(folder / "ecsm_misses.txt")


def _extract(cells, to):
    """A cell that fails stops the build unless signoff/pending lists it as left out."""
    try:
        failed = extract(cells, to)
    except KitError as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    listed = pending_keys(PENDING)
    unlisted = [cell for cell in failed if extract_key(cell) not in listed]
    for cell in unlisted:
        print(f"uvula: error: {cell} was not extracted ({failed[cell]}), and {PENDING} has no row "
              f"{extract_key(cell)}", file=sys.stderr)
    return 1 if unlisted else 0


def _figures(args):
    from .wires.table import figures_text
    from .wires.trees import TreeError
    try:
        for path in args.trees:
            print(figures_text(path, args.reference, Path(args.build) / "wires"), flush=True)
    except (TreeError, KitError, SpiceError, ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    return 0


def _uncertainty(args):
    from .wires import du_study
    from .wires.trees import TreeError
    try:
        results = du_study.run(Path(args.build) / "wires" / "uncertainty", workers=args.jobs)
        print(f"wrote {du_study.report(results, args.report)}", flush=True)
    except (TreeError, KitError, SpiceError, OSError, ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    return 0


def _study(args):
    from .report.wires import write
    from .wires.fit import FitError
    from .wires.study import run
    from .wires.trees import TreeError
    folder = Path(args.build) / "wires" / ("study_default" if args.default else "study")
    report = args.report or (folder / "wires_study_default.md" if args.default else "reports/wires_study.md")
    try:
        results = folder / "results.json"
        if not args.only_report:
            results = run(folder, args.default, args.jobs)
        print(f"wrote {write(results, report)}", flush=True)
    except (TreeError, FitError, KitError, SpiceError, OSError, ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    return 0


def _charlib(args):
    from .charlib.plan import PlanError
    from .charlib.run import CharlibError, run
    results = Path(args.build) / "charlib" / "results.json"
    try:
        if not args.only_report:
            results = run(args.build, args.jobs)
        from .charlib.compare import CompareError
        from .report.charlib import write_report
        try:
            print(f"wrote {write_report(results, args.report)}", flush=True)
        except CompareError as error:
            raise ValueError(str(error)) from None
    except (CharlibError, PlanError, KitError, SpecError, SpiceError, DeckError, SampleError, OSError,
            ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    return 0


def _tables(args):
    from .char.table import TableError, characterise_tables
    command = " ".join(["python -m uvula", *(["-j", str(args.jobs)] if args.jobs else []), "table", args.corner,
                        *args.keys])
    try:
        characterise_tables(args.keys, args.corner, "lib", args.build, args.jobs, command)
    except (TableError, KitError, SpecError, SpiceError, DeckError, ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvula", description="sky130 clock-tree cell characterisation")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    pull = commands.add_parser("extract", help="write each cell's netlist from the kit's layout, one cell at a time")
    pull.add_argument("--to", default=EXTRACTED, help=f"folder for CELL.spice (default: {EXTRACTED})")
    pull.add_argument("cells", nargs="+")
    commands.add_parser("library", help="characterise every cell at every corner into build/lib")
    commands.add_parser("sample", help="copy lib/ to build/lib and characterise the CI sample afresh")
    remerge = commands.add_parser("merge", help="write build/lib/CORNER again from the fragments under build/cells/CORNER")
    remerge.add_argument("corner")
    again = commands.add_parser("playback", help="play back the sidecars of build/lib off grid, leaving out misses")
    again.add_argument("corner")
    again.add_argument("specs", nargs="+")
    outside = commands.add_parser("charlib", help="run CharLib and the project on one subset; write the report")
    outside.add_argument("--report", default="reports/charlib_tt.md", help="report path (default: %(default)s)")
    outside.add_argument("--only-report", action="store_true", help="write the report from a finished run")
    wire = commands.add_parser("figures", help="print the survey figures of tree descriptions")
    wire.add_argument("trees", nargs="+")
    wire.add_argument("--reference", action="store_true", help="add the ngspice ladder's delay at each sink")
    sweep = commands.add_parser("study", help="run the wire study and write its report")
    sweep.add_argument("--default", action="store_true", help="the small embedded study: one layer, one width")
    sweep.add_argument("--report", help="report path (default: reports/wires_study.md, or build/wires/ for --default)")
    sweep.add_argument("--only-report", action="store_true", help="write the report from a finished run")
    coupled = commands.add_parser("uncertainty", help="delay uncertainty of three coupled lines across the bracket")
    coupled.add_argument("--report", default="reports/uncertainty.md", help="report path (default: %(default)s)")
    one = commands.add_parser("cell", help="characterise given cell specifications at one corner")
    one.add_argument("corner")
    one.add_argument("specs", nargs="+")
    tables = commands.add_parser("table", help="characterise named constraint tables again at one corner, from the "
                                               "kit's grid with refinement, into lib/ with every other table kept")
    tables.add_argument("corner")
    tables.add_argument("keys", nargs="+", metavar="CELL:CONSTRAINT:TABLE")
    rewriting = commands.add_parser("rewrite", help="write libraries again from their own cell groups, each with "
                                                    "its variant for reading after the kit's library in beside_kit/")
    rewriting.add_argument("libraries", nargs="+")
    beside = commands.add_parser("beside-kit", help="read the kit's library and then each given library in "
                                                    "OpenSTA, failing on any warning or value not its own")
    beside.add_argument("libraries", nargs="+")
    beside.add_argument("--values", action="store_true", help="print every value beside the written and kit tables")
    driving = commands.add_parser("drive", add_help=False,
                                  help="the driver model into one tree and, with --reference, ngspice")
    driving.add_argument("rest", nargs=argparse.REMAINDER)
    timed = commands.add_parser("path", add_help=False,
                                help="the clock path: the model and, with --reference, ngspice")
    timed.add_argument("rest", nargs=argparse.REMAINDER)
    # drive and path take their own options, --help among them
    args, extra = parser.parse_known_args(argv)
    if args.command == "drive":
        from .drive.__main__ import main as drive
        return drive([*extra, *args.rest])
    if args.command == "path":
        from .drive import path
        return path.main([*extra, *args.rest])
    if extra:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    if args.command == "rewrite":
        from .liberty import rewrite
        return rewrite.main(["--", *args.libraries])
    if args.command == "beside-kit":
        from .liberty import beside_kit
        return beside_kit.main((["--values"] if args.values else []) + ["--", *args.libraries])
    if args.command == "extract":
        return _extract(args.cells, args.to)
    if args.command == "table":
        return _tables(args)
    if args.command == "charlib":
        return _charlib(args)
    if args.command == "figures":
        return _figures(args)
    if args.command == "study":
        return _study(args)
    if args.command == "uncertainty":
        return _uncertainty(args)
    try:
        if args.command == "library":
            groups = {c: list(s) for c, s in LIBRARY.items()}
            _check_inputs(groups)
            missing = _build(groups, args.build, args.jobs, False)
        elif args.command == "sample":
            groups = {}
            for spec, corner_name in SAMPLE:
                groups.setdefault(corner_name, []).append(spec)
            _check_inputs(groups, committed="lib")
            copy_committed("lib", args.build)
            missing = _build(groups, args.build, args.jobs, True, committed="lib")
        elif args.command == "merge":
            missing = _merge(args.build, args.corner, args.jobs)
        elif args.command == "playback":
            missing = _playback(args.build, args.corner, args.specs, args.jobs)
        else:
            groups = {args.corner: args.specs}
            _check_inputs(groups)
            missing = _build(groups, args.build, args.jobs, True)
    except (KitError, SpecError, SpiceError, DeckError, SampleError, PlaybackError, EcsmError, ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    # a part left out of the library must stand in the pending list by name
    for line in missing:
        print(f"uvula: error: not in {PENDING}: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
