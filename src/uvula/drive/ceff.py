# ---------------------------------------------------------------------------
# ceff.py: effective capacitance of a tree behind a Thevenin driver
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..wires import figures, mna, prima, trees
from ..wires.mna import ModelError, flight
from ..wires.trees import UM, Driver
from . import thevenin

NS, PF        = 1e-9, 1e-12
MAX_STEPS     = 20          # Ceff runs before a point that has not settled fails
SETTLED       = 0.001       # a Ceff that moves by less than this share has settled
HALF          = 0.5         # Ceff is the charge up to this share at the driving point over this share
SOURCE_SHARE  = 100         # step at most the driver's 20 to 80% time / SOURCE_SHARE
FLIGHT_SHARE  = 20          # and at most the shortest driver-to-sink flight / FLIGHT_SHARE
HALVED        = 0.002       # halving the step must move every sink delay and slew by less than this share
HALVED_FLOOR  = 0.05e-12    # s, or by less than this, whichever is larger
START_SHARE   = 1e-9        # the run starts where the leading exponential stands at this share
WINDOW        = 5           # first run: the source's last crossing plus this many Elmore delays or flights
REACH         = 0.98        # share every sink and the driving point must pass within the run
EXTENSIONS    = 4           # times the run is doubled before a sink that never got there fails
RAMP_SPAN     = 0.6         # 20 to 80% of a rail-to-rail ramp, for the stamping's section count


class CeffError(ValueError):
    pass


@dataclass(frozen=True)
class Shares:
    """Shares of the swing travelled at which sinks are timed, from the header's thresholds."""
    delay: float
    first: float              # slew from this share
    second: float             # to this one

    @classmethod
    def of(cls, thresholds, edge):
        if edge == "rise":
            return cls(thresholds.output_rise / 100, thresholds.slew_lower_rise / 100,
                       thresholds.slew_upper_rise / 100)
        # a falling edge travels down from VDD, so its upper threshold is passed first
        return cls(1 - thresholds.output_fall / 100, 1 - thresholds.slew_upper_fall / 100,
                   1 - thresholds.slew_lower_fall / 100)


@dataclass
class Run:
    """One run of the reduced tree behind a Thevenin source, times in s from the input's 50% crossing."""
    rd: float                 # ohm
    ceff: float               # pF, the source's
    step: float               # s
    order: int
    sinks: dict               # sink -> (delay, slew) in s
    driving: tuple            # (delay, slew) of the driving point in s
    charge: float             # F times swings delivered up to the driving point's HALF crossing
    stop: float               # s, end of the run

    @property
    def next_ceff(self):
        """pF."""
        return self.charge / HALF / PF


# ---------------------------------------------------------------------------
# tree figures
# ---------------------------------------------------------------------------

def timed_sinks(tree):
    quiet = mna.quiet_lines(tree)
    names = [s.name for s in tree.sinks if s.at not in quiet]
    if not names:
        raise ModelError(f"{tree.source}: every sink sits on a quiet line")
    return names


def total_capacitance(tree):
    """Capacitance (F) the driver charges at the end of its edge: the switching lines' ground capacitance,
    their coupling to quiet lines, and the sink pins on them."""
    quiet = mna.quiet_lines(tree)
    total = sum(s.c * s.length * UM for s in tree.segments if s.name not in quiet)
    for k in tree.couplings:
        # a coupling between two lines that switch together holds no charge at the end
        if (k.first in quiet) != (k.second in quiet):
            total += k.c * tree.segment(k.first).length * UM
    total += sum(s.capacitance for s in tree.sinks if s.at not in quiet)
    return total


def sink_flights(tree):
    """Flight (s) from the driver to each timed sink along its path."""
    reach = {"driver": 0.0}
    for segment in tree.segments:
        reach[segment.name] = reach[segment.parent] + flight(segment)
    timed = set(timed_sinks(tree))
    return {s.name: reach[s.at] for s in tree.sinks if s.name in timed}


def time_step(tree, source):
    """At most a hundredth of the driver's 20 to 80% time and a twentieth of the shortest driver-to-sink
    flight; sinks reached without inductance have no flight."""
    transition = (source.crossing(0.8) - source.crossing(0.2)) * NS
    step = transition / SOURCE_SHARE
    flights = [f for f in sink_flights(tree).values() if f > 0]
    if flights:
        step = min(step, min(flights) / FLIGHT_SHARE)
    if not math.isfinite(step) or step <= 0:
        raise ModelError(f"{tree.source}: time step {step!r} s from a driver transition of {transition!r} s")
    return step


def equivalent_elmore(tree, rd):
    """Equivalent Elmore delay (s) of each timed sink, equations 13 and 14 with Rd (ohm) as the source
    resistance; it counts from the step at the source, not from the cell's input."""
    lumped = trees.lumped(replace(tree, driver=Driver(rd, tree.driver.rise)))
    delays = figures.equivalent_elmore(lumped)
    return {name: float(delays[lumped.sinks[name]]) for name in timed_sinks(tree)}


# ---------------------------------------------------------------------------
# reduced tree behind Rd
# ---------------------------------------------------------------------------

def _crossing(time, wave, level, what):
    above = np.flatnonzero(wave >= level)
    if above.size == 0:
        raise ModelError(f"{what} never reaches {level:.6g} of the swing")
    k = int(above[0])
    if k == 0:
        raise ModelError(f"{what} starts at or above {level:.6g} of the swing")
    return time[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (time[k] - time[k - 1])


def _charge(time, current, until):
    """Trapezoidal charge of the current from the run's start up to `until`."""
    k = int(np.searchsorted(time, until))
    done = np.sum((current[1:k] + current[:k - 1]) / 2 * np.diff(time[:k]))
    share = (until - time[k - 1]) / (time[k] - time[k - 1])
    end = current[k - 1] + share * (current[k] - current[k - 1])
    return done + (current[k - 1] + end) / 2 * (until - time[k - 1])


class Reduced:
    """The PRIMA model of one tree with the driver's resistance in its source conductance."""

    def __init__(self, tree, rd, rise):
        self.tree = replace(tree, driver=Driver(rd, rise))
        self.rd = rd
        stamped = mna.stamp(self.tree)
        self.G, self.C, self.B = stamped.G, stamped.C, stamped.B
        self.outputs = {name: stamped.outputs[name] for name in timed_sinks(tree)}
        self.basis = prima.prima(self.G, self.C, self.B, prima.CAP).V
        self.sections = stamped.sections

    def reduced(self, q):
        return prima.project(self.G, self.C, self.B, self.basis[:, :q])

    def simulate(self, reduced, source, step, start, stop):
        """vth is refitted to the model's own resistance, so a lumped Ceff still sees the table's waveform."""
        vth = source.source(prima.sample_times(start, stop, step) / NS, self.rd / 1e3)
        return prima.simulate_sampled(reduced, self.outputs, vth, self.rd, step, stop, start)

    def run(self, source, shares, step, order, stop=None):
        """The run at one order; the run is doubled until every sink and the driving point pass REACH."""
        reduced = self.reduced(order)
        start = source.start(START_SHARE) * NS
        if stop is None:
            slowest = max(max(prima.elmore(reduced, self.outputs).values()), prima.path_flight(self.tree))
            stop = source.times[-1] * NS + WINDOW * slowest
        for _ in range(EXTENSIONS + 1):
            time, vth, waves, current = self.simulate(reduced, source, step, start, stop)
            driving = vth - current * self.rd
            short = [name for name, wave in waves.items() if not np.any(wave >= REACH)]
            if not np.any(driving >= REACH):
                short.append("the driving point")
            if not short:
                break
            stop = start + 2 * (stop - start)
        else:
            raise ModelError(f"{', '.join(short)} never reach {REACH:.0%} of the swing within "
                             f"{(stop - start) / 2:.3e} s at order {reduced.order}")
        sinks = {}
        for name, wave in waves.items():
            sinks[name] = self._timing(time, wave, shares, f"sink {name}")
        half = _crossing(time, driving, HALF, "the driving point")
        return Run(self.rd, source.ceff, step, reduced.order, sinks,
                   self._timing(time, driving, shares, "the driving point"),
                   _charge(time, current, half), stop)

    @staticmethod
    def _timing(time, wave, shares, what):
        delay = _crossing(time, wave, shares.delay, what)
        slew = _crossing(time, wave, shares.second, what) - _crossing(time, wave, shares.first, what)
        return delay, slew

    def search(self, source, shares, step):
        """The run at the order that the q against q + 2 rule accepts."""
        runs, stop = {}, None

        def evaluate(q):
            nonlocal stop
            runs[q] = self.run(source, shares, step, q, stop)
            stop = runs[q].stop
            return runs[q].sinks

        order, _ = prima.search(evaluate, self.tree.source)
        return runs[order]


def reduced_tree(tree, rd, source, cache=None):
    """The reduced tree behind `rd` (ohm), stamped for the source's transition; `cache` keeps models by
    resistance and section counts."""
    rise = (source.crossing(0.8) - source.crossing(0.2)) * NS / RAMP_SPAN
    probe = replace(tree, driver=Driver(rd, rise))
    key = (rd, tuple(mna.section_count(probe, s) for s in tree.segments))
    if cache is not None and key in cache:
        return cache[key]
    model = Reduced(tree, rd, rise)
    if cache is not None:
        cache[key] = model
    return model


# ---------------------------------------------------------------------------
# halving check
# ---------------------------------------------------------------------------

def worst_move(coarse, fine):
    """(ratio to the bound, sink, what, move in s) of the largest move between two runs' sinks."""
    worst = (0.0, None, None, 0.0)
    for name in fine:
        for k, what in enumerate(("delay", "slew")):
            a, b = coarse[name][k], fine[name][k]
            move = abs(a - b)
            ratio = move / max(HALVED * abs(b), HALVED_FLOOR)
            if ratio > worst[0]:
                worst = (ratio, name, what, move)
    return worst


def check_halving(model, source, shares, run):
    """Halving the step must move no sink delay or slew by more than 0.2% or 0.05 ps."""
    fine = model.run(source, shares, run.step / 2, run.order, run.stop)
    ratio, name, what, move = worst_move(run.sinks, fine.sinks)
    if ratio >= 1:
        raise CeffError(f"halving the step of {run.step:.4g} s moves the {what} of sink {name} by "
                        f"{move * 1e12:.4g} ps, more than {HALVED:.1%} or {HALVED_FLOOR * 1e12:g} ps")
    return ratio, name, what, move


# ---------------------------------------------------------------------------
# iteration
# ---------------------------------------------------------------------------

@dataclass
class Settled:
    ceff: float               # pF, the source of the last run
    total: float              # pF
    rd: float                 # kohm
    steps: int
    source: thevenin.Source
    run: Run
    history: list             # pF, the start and each run's charge over half the swing
    halving: tuple            # worst_move of the halving check
    model: Reduced = field(repr=False, default=None)


def _on_grid(waves, ceff):
    return waves.loads[0] <= ceff <= waves.loads[-1]


def _clamp(waves, ceff):
    return min(max(ceff, waves.loads[0]), waves.loads[-1])


def settle(tree, waves, edge, slew, thresholds, cache=None, steps=MAX_STEPS):
    """Ceff iteration from the total capacitance, or from the grid's last load where the total lies beyond
    it; a Ceff that leaves the grid on the way is held at its edge, and only a settled one off it fails."""
    shares = Shares.of(thresholds, edge)
    cache = {} if cache is None else cache
    total = total_capacitance(tree) / PF
    ceff = _clamp(waves, total)
    history = [ceff]
    for count in range(1, steps + 1):
        source = thevenin.fit(waves, edge, slew, _clamp(waves, ceff))
        thevenin.check_range(*source.source_range(), f"vth at Ceff {source.ceff:.6g} pF")
        model = reduced_tree(tree, source.rd * 1e3, source, cache)
        run = model.search(source, shares, time_step(tree, source))
        found = run.next_ceff
        history.append(found)
        if not math.isfinite(found) or found <= 0:
            raise CeffError(f"step {count} gives Ceff {found!r} pF")
        if abs(found - ceff) < SETTLED * ceff:
            for value in (ceff, found):
                if not _on_grid(waves, value):
                    raise CeffError(f"Ceff settles at {value:.6g} pF, off the {edge} waveform grid "
                                    f"({waves.loads[0]:g} to {waves.loads[-1]:g} pF)")
            halving = check_halving(model, source, shares, run)
            return Settled(source.ceff, total, source.rd, count, source, run, history, halving, model)
        ceff = found
    raise CeffError(f"Ceff has not settled to {SETTLED:.1%} within {steps} steps "
                    f"(pF: {', '.join(f'{c:.6g}' for c in history)})")


def sensitivity(tree, settled, shares, factor, cache=None):
    """Sink (delay, slew) in s with Rd scaled by `factor` at the settled Ceff; the source keeps its output
    waveform into a lumped Ceff, so vth is refitted to the new resistance."""
    source = replace(settled.source, rd=settled.source.rd * factor)
    model = reduced_tree(tree, source.rd * 1e3, source, cache)
    return model.search(source, shares, time_step(tree, source)).sinks
