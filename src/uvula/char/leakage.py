# ---------------------------------------------------------------------------
# leakage.py: settled supply current in each cell state
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

from ..spice.session import Session, SpiceError
from . import decks
from .decks import common_fields
from .delay import FAST_SLEW_NS, NS, SETTLED

STEP_NS      = 2.0          # each input step is held this long
EARLY_US     = 1000.0       # windows after the last step: early from here,
LATE_US      = 1500.0       # late from here,
HOLD_US      = 2000.0       # to the end of the transient
MAX_STEP_US  = 20.0
SETTLE_SHARE = 0.002        # the two windows' currents may differ by this share
US           = 1e-6
PREFIXES     = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Leakage:
    cell: str
    states: list          # (when, power in the library's leakage unit), in specification order

    @property
    def mean(self):
        return sum(value for _, value in self.states) / len(self.states)


def power_unit(text):
    """Watts per unit of a Liberty leakage_power_unit such as 1nW."""
    found = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?)W\s*", str(text).strip('"'))
    if found is None or float(found[1]) <= 0:
        raise ValueError(f"leakage_power_unit {text!r} does not read as a power")
    return float(found[1]) * PREFIXES[found[2]]


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------

def step_waves(spec, state, thresholds, vdd):
    """pwl pairs in ns and V per input, and the time the last step's edges end."""
    ramp = {edge: thresholds.ramp_time(FAST_SLEW_NS, edge) for edge in ("rise", "fall")}
    waves = {pin: [(0.0, state.steps[0][pin] * vdd)] for pin in spec.inputs()}
    settled = 0.0
    for k, step in enumerate(state.steps[1:], start=1):
        start = k * STEP_NS
        for pin, level in step.items():
            before = waves[pin][-1][1]
            if level * vdd == before:
                continue
            end = start + ramp["rise" if level else "fall"]
            waves[pin] += [(start, before), (end, level * vdd)]
            settled = max(settled, end)
    return waves, settled


def input_lines(spec):
    return "\n".join(f"v{decks.node(pin)} {decks.node(pin)} 0 pwl(0 0 1 0)" for pin in spec.inputs())


def alter_lines(waves):
    return "\n".join(f"alter @v{decks.node(pin)}[pwl] = [ {decks.pwl([(t * NS, v) for t, v in wave])} ]"
                     for pin, wave in waves.items())


def level_checks(spec, p, start, stop):
    return "\n".join(f"meas tran {p}_{kind}_{decks.node(out)} {kind} v({decks.node(out)}) from={start} to={stop}"
                     for out in spec.outputs() for kind in ("min", "max"))


# ---------------------------------------------------------------------------
# session and result
# ---------------------------------------------------------------------------

def leakage_session(spec, corner, kit, thresholds):
    """One session over every leakage state of the cell."""
    where = f"{spec.cell} leakage"
    common = common_fields(spec, corner, kit, spec.inputs()[0])
    common["input_sources"] = input_lines(spec)
    points, expected = [], {}
    for k, state in enumerate(spec.leakage):
        p = f"s{k}"
        waves, settled = step_waves(spec, state, thresholds, corner.vdd)
        early, late, stop = ((settled * NS + us * US) for us in (EARLY_US, LATE_US, HOLD_US))
        points.append({
            "p": p, "input_alters": alter_lines(waves), "tstep": f"{0.01 * NS:.3e}",
            "tmax": f"{MAX_STEP_US * US:.3e}", "early": f"{early:.9e}", "late": f"{late:.9e}",
            "tstop": f"{stop:.9e}", "output_checks": level_checks(spec, p, f"{early:.9e}", f"{stop:.9e}"),
        })
        context = f"{where} state {state.when} at {corner.name}"
        expected[f"{p}_current_early"] = expected[f"{p}_current"] = context
        for out in spec.outputs():
            expected[f"{p}_min_{decks.node(out)}"] = expected[f"{p}_max_{decks.node(out)}"] = context
    deck = decks.expand(decks.template("leakage"), common, points, where)
    return Session(f"{corner.name}__{spec.short}__leakage", deck, expected)


def check_levels(spec, state, values, p, vdd, share, where):
    """Every output within `share` of the swing from its expected rail over the measured span."""
    for out, level in state.expect.items():
        for kind in ("min", "max"):
            value = values[f"{p}_{kind}_{decks.node(out)}"]
            if abs(value - level * vdd) > share * vdd:
                raise SpiceError(f"{where}: output {out} reaches {value:.4g} V, expected {level * vdd:g} V")


def leakage_result(spec, corner, session, unit_watts):
    values, vdd = session.values, corner.vdd
    states = []
    for k, state in enumerate(spec.leakage):
        p = f"s{k}"
        where = f"{spec.cell} leakage state {state.when} at {corner.name} (deck {session.folder}/deck.sp)"
        check_levels(spec, state, values, p, vdd, SETTLED, where)
        # i(vvpwr) reads negative while the supply delivers current
        early, late = -values[f"{p}_current_early"], -values[f"{p}_current"]
        if late <= 0:
            raise SpiceError(f"{where}: supply current {late:.4g} A is not positive")
        if abs(early - late) > SETTLE_SHARE * late:
            raise SpiceError(f"{where}: supply current still settling ({early:.4g} A, then {late:.4g} A)")
        states.append((state.when, late * vdd / unit_watts))
    return Leakage(spec.cell, states)
