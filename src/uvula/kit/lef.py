# ---------------------------------------------------------------------------
# lef.py: cell sizes from the kit LEF
# ---------------------------------------------------------------------------

import re

from .paths import KitError


def cell_size(path, cell):
    """(width, height) in microns of one MACRO."""
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error})") from None
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro[1], re.M)
    if size is None:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return float(size[1]), float(size[2])
