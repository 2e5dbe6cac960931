# ---------------------------------------------------------------------------
# cli.py: uvula command line
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .char.build import characterise, copy_committed, merge
from .char.decks import DeckError
from .char.spec import SpecError
from .kit.paths import KitError
from .spice.session import SpiceError

# the CI sample: cell specification and corner
SAMPLE = (("cells/dfrtp_2.toml", "tt_025C_1v80"), ("cells/dlclkp_1.toml", "tt_025C_1v80"))
LIBRARY = {"tt_025C_1v80": ("cells/dfrtp_2.toml", "cells/dlclkp_1.toml", "cells/sdlclkp_4.toml",
                            "cells/edfxtp_1.toml", "cells/dlxtn_1.toml", "cells/sdfxtp_1.toml")}


PENDING = Path("signoff/pending")


def unlisted(misses_file, pending=PENDING):
    """Misses of a build whose key has no row in the pending list."""
    keys = set()
    if pending.is_file():
        keys = {line.split()[0] for line in pending.read_text().splitlines()
                if line.strip() and not line.lstrip().startswith("#")}
    lines = [line for line in Path(misses_file).read_text().splitlines() if line.strip()]
    return [line for line in lines if line.split()[0] not in keys]


def _build(groups, build, workers, base_from_build):
    """Builds each corner; returns the misses that signoff/pending does not list."""
    missing = []
    for corner_name, specs in groups.items():
        print(f"characterising {len(specs)} cell(s) at {corner_name}", flush=True)
        fragments, kitlib, corner = characterise(specs, corner_name, build, workers)
        base = Path(build) / "lib" / corner_name / f"uvula_ladder__{corner_name}.lib" if base_from_build else None
        target = merge(corner, kitlib, fragments, build, base)
        print(f"wrote {target}", flush=True)
        missing += unlisted(Path(build) / "cells" / corner_name / "misses.txt")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvula", description="sky130 clock-tree cell characterisation")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("library", help="characterise every cell at every corner into build/lib")
    commands.add_parser("sample", help="copy lib/ to build/lib and characterise the CI sample afresh")
    one = commands.add_parser("cell", help="characterise given cell specifications at one corner")
    one.add_argument("corner")
    one.add_argument("specs", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "library":
            missing = _build({c: list(s) for c, s in LIBRARY.items()}, args.build, args.jobs, False)
        elif args.command == "sample":
            copy_committed("lib", args.build)
            groups = {}
            for spec, corner_name in SAMPLE:
                groups.setdefault(corner_name, []).append(spec)
            missing = _build(groups, args.build, args.jobs, True)
        else:
            missing = _build({args.corner: args.specs}, args.build, args.jobs, True)
    except (KitError, SpecError, SpiceError, DeckError, ValueError) as error:
        print(f"uvula: error: {error}", file=sys.stderr)
        return 1
    # a part left out of the library must stand in the pending list by name
    for line in missing:
        print(f"uvula: error: not in {PENDING}: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
