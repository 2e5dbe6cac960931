# ---------------------------------------------------------------------------
# capacitance.py: input pin capacitance from charge over swing
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from ..spice.session import Session, SpiceError
from . import decks
from .decks import common_fields, side_sources
from .delay import NS, max_step_ns

SETTLE_NS = 0.5


@dataclass
class PinCapacitance:
    pin: str
    rise: float          # pF
    fall: float          # pF
    rise_state: dict
    fall_state: dict

    @property
    def mean(self):
        return 0.5 * (self.rise + self.fall)


def point_times(thresholds, vdd, slew):
    tr = thresholds.ramp_time(slew, "rise")
    tf = thresholds.ramp_time(slew, "fall")
    t1 = 0.5
    end1 = t1 + tr + SETTLE_NS
    t2 = end1
    end2 = t2 + tf + SETTLE_NS
    ramp = [(0, 0), (t1, 0), (t1 + tr, vdd), (t2, vdd), (t2 + tf, 0)]
    return {
        "related_pwl": decks.pwl([(t * NS, v) for t, v in ramp]),
        "t1": f"{t1 * NS:.6e}", "end1": f"{end1 * NS:.6e}", "t2": f"{t2 * NS:.6e}",
        "end2": f"{end2 * NS:.6e}", "tstop": f"{(end2 + 0.01) * NS:.6e}",
        "tmax": f"{max(0.5e-3, min(5e-3, min(tr, tf) / 20)) * NS:.4e}",
    }


def capacitance_sessions(spec, corner, kit, thresholds, slew):
    """One session per pin, stepping through the pin's side states."""
    sessions = []
    for entry in spec.capacitance:
        where = f"{spec.cell} pin {entry.pin} capacitance"
        common = common_fields(spec, corner, kit, entry.pin)
        first = entry.states[0]
        common["side_sources"] = side_sources(spec, {entry.pin}, first, corner.vdd, where)
        points, expected = [], {}
        for k, state in enumerate(entry.states):
            missing = set(spec.inputs()) - {entry.pin} - set(state)
            if missing:
                raise SpiceError(f"{where}: state {k + 1} leaves {', '.join(sorted(missing))} without a level")
            values = point_times(thresholds, corner.vdd, slew)
            values["p"] = f"s{k}"
            values["side_alters"] = "\n".join(
                f"alter @v{decks.node(pin)}[dc] = {level * corner.vdd:g}" for pin, level in sorted(state.items()))
            points.append(values)
            context = f"{where} at {corner.name}, slew {slew:g} ns, state {state}"
            expected[f"s{k}_charge_rise"] = context
            expected[f"s{k}_charge_fall"] = context
        deck = decks.expand(decks.template("pin_capacitance"), common, points, where)
        session = Session(f"{corner.name}__{spec.short}__cap_{entry.pin}", deck, expected)
        session.entry = entry
        sessions.append(session)
    return sessions


def capacitance_result(spec, corner, session):
    entry, vdd = session.entry, corner.vdd
    best = {"rise": (None, None), "fall": (None, None)}
    for k, state in enumerate(entry.states):
        rise = -session.values[f"s{k}_charge_rise"] / vdd * 1e12
        fall = session.values[f"s{k}_charge_fall"] / vdd * 1e12
        for edge, value in (("rise", rise), ("fall", fall)):
            if value <= 0:
                raise SpiceError(f"{spec.cell} pin {entry.pin} state {state}: {edge} charge has the wrong sign "
                                 f"(deck {session.folder}/deck.sp)")
            if best[edge][0] is None or value > best[edge][0]:
                best[edge] = (value, state)
    return PinCapacitance(entry.pin, best["rise"][0], best["fall"][0], best["rise"][1], best["fall"][1])
