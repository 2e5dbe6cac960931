# ---------------------------------------------------------------------------
# extraction.py: Magic's extraction of three parallel lines
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..kit.paths import Kit

PAINT       = {"li1":  "locali",
               "met1": "metal1",
               "met2": "metal2",
               "met3": "metal3",
               "met4": "metal4",
               "met5": "metal5"}
LINES       = ("first", "middle", "third")
LENGTH      = 1000.0         # um
UNITS       = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
RUN_SECONDS = 120            # a run of three lines takes under a second


class ExtractionError(Exception):
    pass


@dataclass
class Extracted:
    ground: tuple            # F/um to the substrate of the first, middle and third line
    coupling: tuple          # F/um between first and middle, and middle and third
    outer: float             # F/um between first and third
    deck: Path               # ext2spice output


def magic_command():
    command = os.environ.get("UVULA_MAGIC", "magic")
    found = shutil.which(command)
    if found is None:
        raise ExtractionError(f"Magic not found (looked for {command!r} on PATH)")
    return found


def script(layer, width, spacing, length, tech):
    """Magic commands that draw the three lines, label them and write their SPICE netlist."""
    if layer not in PAINT:
        raise ExtractionError(f"unknown layer {layer!r}; known layers: {', '.join(PAINT)}")
    if not (width > 0 and spacing > 0 and length > 0):
        raise ExtractionError(f"width {width}, spacing {spacing} and length {length} um must be above zero")
    lines = [f"tech load {tech}", "load lines"]
    for k, name in enumerate(LINES):
        left = k * (width + spacing)
        lines += [f"box {left:.4f}um 0um {left + width:.4f}um {length:.4f}um", f"paint {PAINT[layer]}",
                  f"label {name} c {PAINT[layer]}"]
    lines += ["extract all", "ext2spice cthresh 0", "ext2spice", "quit -noprompt", ""]
    return "\n".join(lines)


def parse(text, path, length):
    """Per-micron capacitances of the three lines from ext2spice's output; anything else in it stops."""
    found = {}
    for at, raw in enumerate(text.splitlines(), 1):
        line = raw.split("**", 1)[0].strip()
        if not line or line.startswith("*") or line.startswith(".option") or line == ".end":
            continue
        match = re.fullmatch(r"C\d+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afp])", line)
        if match is None:
            raise ExtractionError(f"{path} line {at}: cannot parse {raw.strip()!r}")
        pair = frozenset(match.group(1, 2))
        if len(pair) != 2 or not pair <= {*LINES, "SUB"}:
            raise ExtractionError(f"{path} line {at}: capacitor between {match[1]} and {match[2]} is not one of "
                                  f"the three lines' ({', '.join(LINES)}, SUB)")
        if pair in found:
            raise ExtractionError(f"{path} line {at}: second capacitor between {match[1]} and {match[2]}")
        try:
            value = float(match[3]) * UNITS[match[4]]
        except ValueError:
            raise ExtractionError(f"{path} line {at}: cannot parse {raw.strip()!r}") from None
        found[pair] = value / length

    def pick(a, b, required=True):
        key = frozenset((a, b))
        if key not in found and required:
            raise ExtractionError(f"{path}: no capacitance between {a} and {b}")
        return found.get(key, 0.0)

    first, middle, third = LINES
    return Extracted(tuple(pick(name, "SUB") for name in LINES), (pick(first, middle), pick(middle, third)),
                     pick(first, third, required=False), Path(path))


def extract(layer, width, spacing, folder, length=LENGTH, kit=None):
    """Three parallel lines of `width` um at `spacing` um, `length` um long, extracted by Magic with the kit's
    tech file and ext2spice cthresh 0."""
    kit = kit or Kit()
    tech = kit._file(f"libs.tech/magic/{kit.name}.tech")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("lines.ext", "lines.spice"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "lines.tcl").write_text(script(layer, width, spacing, length, tech))
    # no start-up file, so that a user's own one cannot load another technology
    command = [magic_command(), "-dnull", "-noconsole", "-rcfile", "/dev/null", "lines.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic did not finish in {RUN_SECONDS} s ({folder}/lines.tcl)") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    deck = folder / "lines.spice"
    if done.returncode != 0 or not deck.is_file():
        raise ExtractionError(f"Magic exited with {done.returncode} and wrote no {deck.name} "
                              f"(log {folder}/magic.log)")
    return parse(deck.read_text(), deck, length)
