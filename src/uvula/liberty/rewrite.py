# ---------------------------------------------------------------------------
# rewrite.py: a written library again from its own cells
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit, KitError
from .writer import (BESIDE_KIT, BESIDE_KIT_TITLE, WriterError, library_files, library_text, split_cells,
                     write_atomic)

_NAME = re.compile(r'^library \("uvula_ladder__([^"]+)"\) \{$', re.M)


class RewriteError(Exception):
    pass


def rewritten(path, kit=None):
    """The library at `path` written again by the current writer from its cell groups, with no simulation."""
    corner, cells, carried = library_cells(path)
    kitlib = KitLiberty((kit or Kit()).liberty(HEADER_TABLE), list(cells))
    return library_text(kitlib, corner, cells, carried)


def library_cells(path):
    """(corner, {cell: group text}, the run that characterised the cells) of a main library this project wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RewriteError(f"{path}: cannot read ({error.strerror})") from None

    # the variant is derived from its main library and never rewritten itself
    if path.parent.name == BESIDE_KIT or BESIDE_KIT_TITLE in text[:text.find("*/")]:
        raise RewriteError(f"{path}: the variant {BESIDE_KIT_TITLE}; rewrite its main library "
                           f"{path.parent.parent / path.name} instead")
    names = _NAME.findall(text)
    if len(names) != 1:
        raise RewriteError(f"{path}: not one library group named uvula_ladder__CORNER")
    try:
        corner = find_corner(names[0])
    except ValueError as error:
        raise RewriteError(f"{path}: {error}") from None
    cells = split_cells(text)
    if not cells:
        raise RewriteError(f"{path}: holds no cell group")
    return corner, cells, origin(text, path)


def origin(text, path):
    """The run that characterised the cells of a library: its own header's record, or the one that an
    earlier rewrite carried over."""
    header = text[:text.find("*/")] if "*/" in text else ""
    carried = re.search(r"^\s*cells characterised by: (.+)$", header, re.M)
    if carried:
        return carried[1].strip()
    command = re.search(r"^\s*command: (.+)$", header, re.M)
    commit = re.search(r"^\s*commit: (.+?)\s*(\*/)?$", header, re.M)
    if not command or not commit:
        raise RewriteError(f"{path}: its first lines name no command and commit of the run that wrote it")
    return f"{command[1].strip()} at {commit[1].strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvula.liberty.rewrite",
                                     description="write committed libraries again from their own cell groups, each "
                                                 f"with its variant in {BESIDE_KIT}/")
    parser.add_argument("libraries", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        # every file and its variant are built before any is written, so a failure leaves all as they were
        files = [pair for path in args.libraries for pair in library_files(path, rewritten(path))]
    except (RewriteError, WriterError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in files:
        write_atomic(path, text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
