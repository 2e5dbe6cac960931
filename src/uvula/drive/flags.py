# ---------------------------------------------------------------------------
# flags.py: where inductance matters on each net
# ---------------------------------------------------------------------------

import argparse
import copy
import math
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..wires import figures, fit, mna, prima, trees
from ..wires.figures import FigureError
from ..wires.mna import ModelError
from ..wires.network import NetworkError
from ..wires.trees import TreeError

FOLDERS   = ("trees", "tests/cases")
MATTERS   = fit.THRESHOLD        # relative change of sink delay at which the wire study says inductance matters
REPORT    = Path("reports/flags.md")
PS        = 1e-12


class FlagError(Exception):
    pass


@dataclass
class SinkFigures:
    name: str
    zeta: float                 # equation 4 at the sink, source resistance included
    rise_ratio: float           # equation 5 at the sink
    flight: float               # s, driver to sink along the path, sum of l sqrt(L C)
    overshoot: float            # share of the swing above its final value (reduced model with inductance)
    delay: float                # s, reduced model with inductance
    delay_rc: float             # s, reduced model without it

    @property
    def change(self):
        return (self.delay - self.delay_rc) / self.delay_rc


@dataclass
class NetFlags:
    source: str                 # the tree description
    name: str
    driver: str                 # "ideal ramp" or the cell and its arc
    resistance: float           # ohm, first resistance of every path
    rise: float                 # s, the driver's ramp from rail to rail
    sinks: list = field(default_factory=list)
    order: int = 0              # accepted order of the reduced model, with inductance
    order_rc: int = 0           # and without

    @property
    def flagged(self):
        return net_flag(self.sinks)

    @property
    def cell_driven(self):
        return self.driver != "ideal ramp"


# ---------------------------------------------------------------------------
# the rule
# ---------------------------------------------------------------------------

def _figure(sink, name, infinite=False):
    value = getattr(sink, name, None)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise FlagError(f"sink {getattr(sink, 'name', '?')}: figure {name} missing ({value!r})")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not infinite) or value < 0:
        raise FlagError(f"sink {sink.name}: figure {name} = {value!r} is no value")
    return value


def sink_flag(sink):
    """The survey's rule at one sink as the wire study applies it (fit.survey_rule): node damping factor and
    rise-time ratio both strictly under 1. Every figure of the sink must be present; a sink without
    inductance has infinite damping and ratio and is never flagged."""
    zeta = _figure(sink, "zeta", infinite=True)
    ratio = _figure(sink, "rise_ratio", infinite=True)
    for name in ("flight", "overshoot", "delay", "delay_rc"):
        _figure(sink, name)
    if sink.delay_rc <= 0:
        raise FlagError(f"sink {sink.name}: RC delay {sink.delay_rc!r} s is not above zero")
    return bool(fit.survey_rule(zeta, ratio))


def net_flag(sinks):
    """A net is flagged where the rule holds at one of its sinks or more."""
    sinks = list(sinks)
    if not sinks:
        raise FlagError("a net without timed sinks has no flag")
    # every sink is checked first, so that a missing figure fails even beside a flagged sink
    return any([sink_flag(sink) for sink in sinks])


def worst_change(sinks):
    """The sink whose delay inductance changes most, by size."""
    return max(sinks, key=lambda sink: abs(sink.change))


def least_damped(sinks):
    return min(sinks, key=lambda sink: sink.zeta)


# ---------------------------------------------------------------------------
# figures of one tree
# ---------------------------------------------------------------------------

def _flights(tree):
    """Time of flight from the driver to each sink, in s."""
    reach = {"driver": 0.0}
    for segment in tree.segments:
        reach[segment.name] = reach[segment.parent] + mna.flight(segment)
    return {sink.name: reach[sink.at] for sink in tree.sinks}


def overshoot(tree, order):
    """{sink: share of the swing above its final value} of the reduced model at `order`, driven by the tree's
    ramp through its source resistance. The run is set and doubled as prima.reduce sets it, until every sink
    passes the reach level, and then doubled once more so that a first peak after the last crossing is in it."""
    stamped = mna.stamp(tree)
    quiet = mna.quiet_lines(tree)
    outputs = {s.name: stamped.outputs[s.name] for s in tree.sinks if s.at not in quiet}
    reduced = prima.prima(stamped.G, stamped.C, stamped.B, order)
    step = prima.time_step(tree)
    slowest = max(max(prima.elmore(reduced, outputs).values()), prima.path_flight(tree))
    stop = prima.T0 + tree.driver.rise + prima.WINDOW * slowest
    for _ in range(prima.EXTENSIONS + 1):
        _, _, waves = prima.simulate(reduced, outputs, tree.driver.rise, 1.0, prima.T0, step, stop,
                                     stamped.resistance)
        if all(np.any(wave >= prima.REACH) for wave in waves.values()):
            break
        stop *= 2
    else:
        raise FlagError(f"{tree.source}: a sink never reaches {prima.REACH:.0%} of the swing within {stop / 2:.3e} s")
    _, _, waves = prima.simulate(reduced, outputs, tree.driver.rise, 1.0, prima.T0, step, 2 * stop,
                                 stamped.resistance)
    return {name: max(0.0, float(np.max(wave)) - 1.0) for name, wave in waves.items()}


def without_inductance(tree):
    """The same tree with every inductance and mutual inductance set to zero."""
    twin = copy.deepcopy(tree)
    for segment in twin.segments:
        segment.l = 0.0
    for coupling in twin.couplings:
        coupling.m = 0.0
    return twin


def describe(tree):
    if not tree.driver.cell:
        return "ideal ramp"
    return f"{tree.driver.cell.removeprefix('sky130_fd_sc_hd__')} {tree.driver.arc}"


def net_figures(tree, rd=None):
    """NetFlags of a built tree; `rd` (ohm) replaces a cell driver's own source resistance."""
    tree = copy.deepcopy(tree)
    if rd is not None:
        if not tree.driver.cell:
            raise FlagError(f"{tree.source}: rd is a cell driver's resistance, and the tree has an ideal source")
        if not math.isfinite(rd) or rd <= 0:
            raise FlagError(f"{tree.source}: rd = {rd!r} ohm must be above zero")
        tree.driver.resistance = float(rd)

    # node figures
    lumped = trees.lumped(tree)
    zeta = figures.node_damping(lumped)
    ratio = figures.node_rise_ratio(lumped, tree.driver.rise)
    flights = _flights(tree)

    # reduced model with and without inductance
    timed, order = prima.reduce(tree)
    timed_rc, order_rc = prima.reduce(without_inductance(tree))
    peaks = overshoot(tree, order)
    sinks = []
    for sink in tree.sinks:
        if sink.name not in timed:
            continue
        node = lumped.sinks[sink.name]
        sinks.append(SinkFigures(sink.name, float(zeta[node]), float(ratio[node]), flights[sink.name],
                                 peaks[sink.name], timed[sink.name].delay, timed_rc[sink.name].delay))
    return NetFlags(tree.source, tree.name, describe(tree), tree.driver.resistance, tree.driver.rise, sinks,
                    order, order_rc)


# ---------------------------------------------------------------------------
# every description
# ---------------------------------------------------------------------------

def descriptions(folders=FOLDERS):
    """Every tree description under the folders: each TOML file holding a [[segment]] table."""
    found = []
    for folder in folders:
        for path in sorted(Path(folder).rglob("*.toml")):
            if "[[segment]]" in path.read_text():
                found.append(path)
    return found


def survey(paths, out=sys.stdout):
    """(NetFlags of every net, [(path, stage, reason)] of the descriptions that the builder or the reduced
    model refuses). A net whose figures are incomplete stops the survey with FlagError."""
    nets, refused = [], []
    for path in paths:
        stage = "builder"
        try:
            tree = trees.build(path)
            stage = "reduced model"
            net = net_figures(tree)
        except (TreeError, ModelError, FigureError, NetworkError) as error:
            reason = str(error).removeprefix(f"{path}: ")
            refused.append((str(path), stage, reason))
            print(f"flags: {path}: refused by the {stage}: {reason}", file=out, flush=True)
            continue
        flagged = net.flagged
        nets.append(net)
        print(f"flags: {path}: {'flagged' if flagged else 'not flagged'}", file=out, flush=True)
    return nets, refused


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def _number(value, digits):
    return "inf" if math.isinf(value) else f"{value:.{digits}f}"


def _yes(value):
    return "yes" if value else "no"


def report(nets, refused, command, commit, cpu_seconds):
    lines = ["# Inductance flags of every net", ""]
    lines.append(f"Generated by uvula-ladder (uvula.drive.flags) from the run `{command}` at commit {commit}, "
                 f"finished {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} in {cpu_seconds:.0f} CPU s on "
                 "this machine. Do not edit.")
    lines += ["", "## 1. Rule", ""]
    lines.append(
        "Each net of every tree description in trees/ and tests/cases/ is timed with the reduced model (PRIMA, "
        "with its own order rule) twice, once with its inductance and once without it, keeping the same loop "
        "resistance and capacitance. Both runs are driven by the description's ramp through the driver's source "
        "resistance. For a cell these are the rail-to-rail ramp of its rise transition at the table's smallest "
        "load and the slope of its rise delay between the table's two largest loads, at the description's "
        "input slew, from the written library. That ramp is the cell's fastest, far faster than its ramp into a "
        "spine, so the rise-time ratio of a cell-driven net is a lower bound. The node "
        "damping factor and the rise-time ratio are equations 4 and 5 of On-Chip Inductance Cons and Pros on "
        "the lumped tree, with the source resistance as the first resistance of every path. The time of flight "
        "is the sum of l sqrt(L C) over the segments from the driver to the sink, and the overshoot is the "
        "sink's peak above its final value in the run with inductance.")
    lines.append("")
    lines.append(
        f"A net is flagged where the survey's rule holds at one of its sinks, as the wire study applies it: the "
        f"node damping factor and the rise-time ratio both strictly under 1. The wire study counts inductance as "
        f"mattering where it changes the sink delay by more than {MATTERS:.0%}, and that measured change stands "
        f"beside each flag. Mutual inductance of coupled lines enters the reduced model but not equation 4, and "
        f"sinks on the quiet lines of a coupled group are not timed.")

    # nets
    lines += ["", "## 2. Nets", ""]
    lines.append("Table 1 gives each net's least damping, least rise-time ratio, longest flight, largest "
                 "overshoot and largest change of sink delay over its sinks.")
    lines += ["", "Table 1. Nets", "",
              "| description | net | driver | source resistance (ohm) | ramp (ps) | sinks | least damping "
              "| least rise-time ratio | longest flight (ps) | largest overshoot (%) | largest delay change (%) "
              "| flagged | change above 5% |",
              "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|"]
    for net in nets:
        worst = worst_change(net.sinks)
        lines.append(
            f"| {net.source} | {net.name} | {net.driver} | {net.resistance:.1f} | {net.rise / PS:.1f} "
            f"| {len(net.sinks)} | {_number(least_damped(net.sinks).zeta, 2)} "
            f"| {_number(min(s.rise_ratio for s in net.sinks), 3)} | {max(s.flight for s in net.sinks) / PS:.2f} "
            f"| {100 * max(s.overshoot for s in net.sinks):.2f} | {100 * worst.change:+.2f} | {_yes(net.flagged)} "
            f"| {_yes(abs(worst.change) > MATTERS)} |")

    # sinks
    lines += ["", "## 3. Sinks", ""]
    lines.append("Table 2 gives the figures of every timed sink, with the 50% delay of both runs.")
    lines += ["", "Table 2. Sinks", "",
              "| description | sink | damping | rise-time ratio | flight (ps) | overshoot (%) | delay RLC (ps) "
              "| delay RC (ps) | change (%) | rule holds |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    for net in nets:
        for sink in net.sinks:
            lines.append(
                f"| {net.source} | {sink.name} | {_number(sink.zeta, 3)} | {_number(sink.rise_ratio, 3)} "
                f"| {sink.flight / PS:.2f} | {100 * sink.overshoot:.2f} | {sink.delay / PS:.2f} "
                f"| {sink.delay_rc / PS:.2f} | {100 * sink.change:+.2f} | {_yes(sink_flag(sink))} |")

    # refused
    lines += ["", "## 4. Descriptions refused", ""]
    if refused:
        lines.append("Table 3 lists the descriptions that the tree builder or the reduced model refuses, with "
                     "the reason each gives. They have no flag.")
        lines += ["", "Table 3. Refused descriptions", "", "| description | refused by | reason |", "|---|---|---|"]
        lines += [f"| {path} | {stage} | {reason.replace('|', '/')} |" for path, stage, reason in refused]
    else:
        lines.append("No description was refused.")

    # result
    flagged = [net for net in nets if net.flagged]
    cells = [net for net in nets if net.cell_driven]
    agree = sum(1 for net in nets if net.flagged == (abs(worst_change(net.sinks).change) > MATTERS))
    lines += ["", "## 5. Result", ""]
    text = (f"Of {len(nets)} nets, {len(flagged)} are flagged. The flag agrees with a measured change of more "
            f"than {MATTERS:.0%} on {agree} of them.")
    if cells:
        least = min(cells, key=lambda net: least_damped(net.sinks).zeta)
        largest = max(cells, key=lambda net: abs(worst_change(net.sinks).change))
        text += (f" Of the {len(cells)} cell-driven nets, {sum(net.flagged for net in cells)} are flagged. Their "
                 f"least node damping factor is {least_damped(least.sinks).zeta:.1f} ({least.name}), and "
                 f"inductance changes their sink delay by at most "
                 f"{100 * abs(worst_change(largest.sinks).change):.2f}% ({largest.name}).")
    lines.append(text)
    missed = [net for net in nets if net.flagged != (abs(worst_change(net.sinks).change) > MATTERS)]
    if missed:
        lines.append("")
        lines.append("Table 4 lists the nets where the flag and the measured change disagree.")
        lines += ["", "Table 4. Disagreements", "", "| description | flagged | largest delay change (%) |",
                  "|---|---|---:|"]
        lines += [f"| {net.source} | {_yes(net.flagged)} | {100 * worst_change(net.sinks).change:+.2f} |"
                  for net in missed]
    lines.append("")
    return "\n".join(lines)


def _own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    from ..liberty.writer import generator_comment, write_atomic
    parser = argparse.ArgumentParser(prog="python -m uvula.drive.flags",
                                     description="inductance flags of every net of every tree description")
    parser.add_argument("paths", nargs="*", help=f"descriptions (default: every one under {', '.join(FOLDERS)})")
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)

    # the command and commit are taken as the run starts
    comment = generator_comment("flags").splitlines()
    command = next(line for line in comment if "command:" in line).split("command:", 1)[1].strip()
    commit = next(line for line in comment if "commit:" in line).split("commit:", 1)[1].strip(" */")
    start = _own_cpu()
    paths = [Path(p) for p in args.paths] or descriptions()
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        print(f"flags: error: {', '.join(missing)} missing", file=sys.stderr)
        return 1
    nets, refused = survey(paths)
    if not nets:
        print("flags: error: no net was timed", file=sys.stderr)
        return 1
    write_atomic(Path(args.out), report(nets, refused, command, commit, _own_cpu() - start))
    print(f"flags: {sum(n.flagged for n in nets)} of {len(nets)} nets flagged, {len(refused)} descriptions "
          f"refused; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
