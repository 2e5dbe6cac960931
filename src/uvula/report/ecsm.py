# ---------------------------------------------------------------------------
# ecsm.py: ECSM playback against ngspice per arc and corner
# ---------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

from uvula.char.delay import FRACTIONS
from uvula.corners import CORNERS
from uvula.report.command import run_report

# one row of describe() in uvula.char.ecsm_bench, and the bench's other lines
_ROW = re.compile(r"^\* (\S+) (\S+)(?: when (.+?))? (\S+) at slew (\S+) ns, load (\S+) pF: fraction (\S+) at "
                  r"(-?[\d.]+) ps stored, (-?[\d.]+) ps in ngspice, delay (-?[\d.]+) ps, ratio ([\d.]+)$")
_SKIPPED = re.compile(r"^\* (\S+) left out of the sidecar and listed in signoff/pending; not judged here$")
_FIGURE  = re.compile(r"^(worst_ratio|worst_pct|worst_ps) = (\S+)$")

NAMES     = ("worst_ratio", "worst_pct", "worst_ps")
AGREEMENT = 0.001


class ReportError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


def bench_log(path):
    """(rows, skipped keys, figures as printed) from the bench's command.log; any line it cannot read fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} missing: run signoff first")
    rows, skipped, figures = [], [], {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        where = f"{path}: line {n}"
        if line.startswith("* "):
            match = _ROW.match(line)
            if match:
                cell, arc, group, edge, slew, load, fraction, stored, direct, delay, ratio = match.groups()
                stored, direct, delay, ratio = (_number(x, where) for x in (stored, direct, delay, ratio))
                for text in (slew, load, fraction):
                    _number(text, where)
                if delay == 0:
                    raise ReportError(f"{where}: a delay of 0 ps")
                rows.append({"cell": cell, "arc": arc, "group": group or "", "edge": edge, "slew": slew,
                             "load": load, "fraction": fraction, "stored": stored, "direct": direct,
                             "delay": delay, "ratio": ratio})
                continue
            match = _SKIPPED.match(line)
            if not match:
                raise ReportError(f"{where} does not read as a bench row: {line}")
            skipped.append(match.group(1))
        elif line.startswith("worst_"):
            match = _FIGURE.match(line)
            if not match:
                raise ReportError(f"{where} does not read as a figure: {line}")
            name, text = match.groups()
            if name in figures:
                raise ReportError(f"{where}: a second {name}")
            _number(text, where)
            figures[name] = text
    if not rows:
        raise ReportError(f"{path}: no bench line")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)} line")
    largest = max(row["ratio"] for row in rows)
    if abs(float(figures["worst_ratio"]) - largest) > AGREEMENT:
        raise ReportError(f"{path}: worst_ratio = {figures['worst_ratio']}, but the largest row ratio is "
                          f"{largest:.3f}")
    return rows, skipped, figures


def build_ratios(path):
    """{(cell, arc): worst ratio} over the build's playback rows."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} missing: build the library first")
    try:
        rows = json.loads(path.read_text())
        found = {}
        for row in rows:
            key, ratio = (row["cell"], row["arc"]), row["ratio"]
            if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
                raise TypeError
            found[key] = max(found.get(key, ratio), ratio)
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{path} does not read as playback rows") from None
    if not found:
        raise ReportError(f"{path}: no playback row")
    return found


def misses(path):
    """(key, reason) per arc left out of the sidecar."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} missing: build the library first")
    found = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.partition("  ")
        if not key or " " in key or not reason.strip():
            raise ReportError(f"{path}: line {n} does not read as a key and a reason")
        found.append((key, reason.strip()))
    return found


def _escaped(text):
    return text.replace("|", "\\|")


def ecsm_report(signoff_folder, build_folder, command, commit):
    corners = tuple(CORNERS)
    logs = {c: Path(signoff_folder) / "spec" / "ecsm" / c / "command.log" for c in corners}
    benches = {c: bench_log(logs[c]) for c in corners}
    builds, left = {}, {}
    for c in corners:
        folder = Path(build_folder) / "cells" / c
        builds[c] = build_ratios(folder / "playback.json")
        left[c] = misses(folder / "ecsm_misses.txt")

    # worst row per arc, the first on a tie as the bench picks it
    worst = {}
    for c in corners:
        for row in benches[c][0]:
            key = (c, row["cell"], row["arc"])
            if key not in worst or row["ratio"] > worst[key]["ratio"]:
                worst[key] = row
        unplayed = sorted({(cell, arc) for (k, cell, arc) in worst if k == c} - set(builds[c]))
        if unplayed:
            raise ReportError(f"the bench at {c} judged arcs the build did not play back: {unplayed}")

    lines = [
        f"# ECSM playback at {' and '.join(corners)}",
        "",
        f"Generated by uvula-ladder (uvula.report.ecsm) from the ECSM bench's output of the signoff run `{command}` "
        f"at commit {commit}, and from the build's own playback of the same sidecars.",
        "",
        "Each cell's ECSM sidecar holds, per timing group and output edge, the times at which the output crosses "
        f"{len(FRACTIONS)} fractions of its swing over the slew and load grid. Every timing group is played back at "
        "two points off the grid in both axes, one in the middle intervals and one in the last, and each crossing "
        "time is compared with ngspice. The bound is 5% of the ngspice delay at that point or 2 ps, whichever is "
        "larger, and the ratio is the worst crossing error over that bound. A ratio of 1 or less passes.",
        "",
        "## 1. Worst error per arc",
        "",
        "The table below gives, per arc and corner, the bench's worst row over its timing groups, edges and points. "
        "The bench's figures are the ones judged. The last column gives the worst ratio of the same arc in the "
        "build's own playback for comparison.",
        "",
        "| cell | arc | corner | when | edge | slew (ns) | load (pF) | fraction | stored (ps) | ngspice (ps) | "
        "delay (ps) | error (ps) | error (%) | ratio | build ratio |",
        "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for (c, cell, arc), row in sorted(worst.items(), key=lambda item: (corners.index(item[0][0]), item[0])):
        error = abs(row["stored"] - row["direct"])
        lines.append(f"| {cell} | {arc} | {c} | {_escaped(row['group']) or 'none'} | {row['edge']} | {row['slew']} | "
                     f"{row['load']} | {row['fraction']} | {row['stored']:.2f} | {row['direct']:.2f} | "
                     f"{row['delay']:.2f} | {error:.2f} | {error / abs(row['delay']) * 100:.2f} | "
                     f"{row['ratio']:.3f} | {builds[c][(cell, arc)]:.3f} |")
    lines.append("")
    for c in corners:
        figures = benches[c][2]
        lines.append(f"At {c} the bench printed worst_ratio = {figures['worst_ratio']}, worst_pct = "
                     f"{figures['worst_pct']} and worst_ps = {figures['worst_ps']}.")

    lines += ["", "## 2. Arcs left out of the sidecars", "",
              "The table below lists the arcs that missed their bound in the build's playback and were left out of "
              "the sidecar. Each stands in signoff/pending under its key.", "",
              "| corner | key | reason |", "|---|---|---|"]
    for c in corners:
        lines += [f"| {c} | {key} | {_escaped(reason)} |" for key, reason in left[c]]
        if not left[c]:
            lines.append(f"| {c} | none | |")
    lines.append("")
    for c in corners:
        skipped = benches[c][1]
        if skipped:
            lines.append(f"The bench at {c} skipped these arcs, which signoff/pending lists: {', '.join(skipped)}.")
        else:
            lines.append(f"The bench at {c} skipped no arc.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return run_report(argv, "python -m uvula.report.ecsm SIGNOFF_FOLDER BUILD_FOLDER COMMAND COMMIT OUT", (5,),
                      "ecsm report", ReportError, ecsm_report)


if __name__ == "__main__":
    sys.exit(main())
