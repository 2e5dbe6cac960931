# ---------------------------------------------------------------------------
# energy.py: internal energy of input pins and output arcs
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..spice.session import Session, SpiceError
from . import decks
from .decks import common_fields
from .delay import NS, SETTLED, window_ns
from .leakage import STEP_NS, alter_lines, check_levels, input_lines, level_checks, step_waves

PJ     = 1e-12
GLITCH = 0.1       # share of the swing an output may move while an input toggles


@dataclass
class PinEnergy:
    pin: str
    index_1: list        # slews in ns
    rise: list           # pJ per slew
    fall: list
    when: str = ""       # the other inputs' and the outputs' levels while the pin toggles


@dataclass
class CellPower:
    """What the writer needs for one cell's leakage and internal power groups."""
    leakage: object                                  # Leakage
    pins: dict = field(default_factory=dict)         # input pin -> PinEnergy per state
    arcs: dict = field(default_factory=dict)         # arc name -> {"rise_power"/"fall_power": array in pJ} per group


def _max_step_ns(ramp_ns):
    return min(5e-3, max(0.5e-3, ramp_ns / 20.0))


# ---------------------------------------------------------------------------
# input pins
# ---------------------------------------------------------------------------

def toggle_point(spec, state, thresholds, vdd, slew):
    """The state's steps, then the pin leaves its level at the table slew and returns."""
    waves, settled = step_waves(spec, state, thresholds, vdd)
    start = state.levels[state.pin]
    first, second = ("rise", "fall") if start == 0 else ("fall", "rise")
    ramp_1, ramp_2 = thresholds.ramp_time(slew, first), thresholds.ramp_time(slew, second)
    t1 = settled + STEP_NS
    end1 = t1 + ramp_1 + window_ns(spec, slew, ramp_1, 0.0)
    t2 = end1
    end2 = t2 + ramp_2 + window_ns(spec, slew, ramp_2, 0.0)
    held, other = start * vdd, (1 - start) * vdd
    waves[state.pin] += [(t1, held), (t1 + ramp_1, other), (t2, other), (t2 + ramp_2, held)]
    times = {"t1": t1, "end1": end1, "t2": t2, "end2": end2, "tstop": end2 + 0.01}
    return waves, first, second, times, _max_step_ns(min(ramp_1, ramp_2))


def pin_energy_session(spec, corner, kit, thresholds, slews):
    """One session for the cell: every input pin in each of its states at every slew of its axis (slews by pin)."""
    where = f"{spec.cell} pin energy"
    common = common_fields(spec, corner, kit, spec.pin_energy[0].pin)
    common["input_sources"] = input_lines(spec)
    points, expected = [], {}
    for i, state in enumerate(spec.pin_energy):
        for j, slew in enumerate(slews[state.pin]):
            p = f"e{i}s{j}"
            waves, _, _, times, tmax = toggle_point(spec, state, thresholds, corner.vdd, slew)
            values = {name: f"{t * NS:.9e}" for name, t in times.items()}
            checks = level_checks(spec, p, values["t1"], values["end2"])
            checks += "".join(f"\nmeas tran {p}_before_{decks.node(out)} find v({decks.node(out)}) at={values['t1']}"
                              for out in spec.outputs())
            values.update({"p": p, "input_alters": alter_lines(waves), "tmax": f"{tmax * NS:.4e}",
                           "output_checks": checks})
            points.append(values)
            context = f"{where} {state.pin} ({state.pin_when}) at {corner.name}, slew {slew:g} ns"
            for name in ("charge_first", "charge_second"):
                expected[f"{p}_{name}"] = context
            for out in spec.outputs():
                for kind in ("min", "max", "before"):
                    expected[f"{p}_{kind}_{decks.node(out)}"] = context
    deck = decks.expand(decks.template("pin_energy"), common, points, where)
    session = Session(f"{corner.name}__{spec.short}__pin_energy", deck, expected)
    session.slews = {pin: list(axis) for pin, axis in slews.items()}
    return session


def pin_energy_result(spec, corner, session, thresholds, leakage_watts):
    """Energy per input pin, state and edge in pJ, less the leakage over each window."""
    values, vdd = session.values, corner.vdd
    result = {pin: [] for pin in spec.inputs()}
    for i, state in enumerate(spec.pin_energy):
        rise, fall = [], []
        for j, slew in enumerate(session.slews[state.pin]):
            p = f"e{i}s{j}"
            where = (f"{spec.cell} pin {state.pin} energy ({state.pin_when}) at {corner.name}, slew {slew:g} ns "
                     f"(deck {session.folder}/deck.sp)")
            for out, level in state.expect.items():
                before = values[f"{p}_before_{decks.node(out)}"]
                if abs(before - level * vdd) > SETTLED * vdd:
                    raise SpiceError(f"{where}: output {out} at {before:.4g} V before the pin toggles, "
                                     f"expected {level * vdd:g} V")
            check_levels(spec, state, values, p, vdd, GLITCH, where)
            _, first, _, times, _ = toggle_point(spec, state, thresholds, vdd, slew)
            energies = {}
            for name, start, end in (("first", "t1", "end1"), ("second", "t2", "end2")):
                window = (times[end] - times[start]) * NS
                energies[name] = (-values[f"{p}_charge_{name}"] * vdd - leakage_watts * window) / PJ
            edges = {first: energies["first"], ("fall" if first == "rise" else "rise"): energies["second"]}
            rise.append(edges["rise"])
            fall.append(edges["fall"])
        result[state.pin].append(PinEnergy(state.pin, list(session.slews[state.pin]), rise, fall, state.pin_when))
    return result


# ---------------------------------------------------------------------------
# output arcs
# ---------------------------------------------------------------------------

def arc_energy(result, leakage_watts):
    """rise_power and fall_power tables in pJ per group on the arc's final grid, less leakage over each window."""
    groups = []
    for group in result.groups:
        tables = {}
        for edge in result.arc.edges:
            energy = np.asarray(group.energy[edge], dtype=float)
            window = np.asarray(group.windows[edge], dtype=float)
            tables[f"{edge}_power"] = energy - leakage_watts * window * NS / PJ
        groups.append(tables)
    return groups
