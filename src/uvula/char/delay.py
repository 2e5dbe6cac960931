# ---------------------------------------------------------------------------
# delay.py: delay and transition tables of one arc
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..spice.session import Session, SpiceError
from . import decks
from .decks import common_fields, connections, side_sources

NS = 1e-9
FAST_SLEW_NS = 0.01       # slew of edges that only set up a state
SETTLED = 0.02            # share of the swing an output may lie off its rail at a window's end
BACKTRACK = 0.05          # share of the swing a crossed output may fall back before it is flagged

# ECSM waveform: output crossing times at these shares of the swing travelled, from the input's 50%
FRACTIONS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)


@dataclass
class StateGroup:
    """The tables of one side state, all from that state's own runs."""
    state: object                     # State
    tables: dict                      # table name -> array in ns, [slew][load]
    energy: dict = field(default_factory=dict)      # output edge -> array in pJ, leakage not yet taken off
    windows: dict = field(default_factory=dict)     # output edge -> array of window lengths in ns
    ecsm: dict = field(default_factory=dict)        # output edge -> array in ns, [slew][load][fraction]


@dataclass
class ArcResult:
    cell: str
    arc: object
    index_1: np.ndarray
    index_2: np.ndarray
    groups: list                      # StateGroup per side state, in the specification's order, on one grid
    flags: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    refinement: dict = field(default_factory=dict)  # what grid refinement did


def window_ns(spec, slew_ns, ramp_ns, load_pf):
    """Time after a ramp ends for the output to settle; the deck checks that it did."""
    return 0.5 + 6.0 * spec.drive_kohm * load_pf + 0.5 * ramp_ns


def max_step_ns(spec, ramp_ns, load_pf):
    fastest = min(ramp_ns, 0.015 + 1.4 * spec.drive_kohm * load_pf)
    return min(5e-3, max(0.5e-3, fastest / 20.0))


def thresholds_volts(thresholds, vdd):
    t = thresholds
    return {
        "vin_rise": f"{t.input_rise / 100 * vdd:.6g}", "vin_fall": f"{t.input_fall / 100 * vdd:.6g}",
        "vout_rise": f"{t.output_rise / 100 * vdd:.6g}", "vout_fall": f"{t.output_fall / 100 * vdd:.6g}",
        "vlow_rise": f"{t.slew_lower_rise / 100 * vdd:.6g}", "vhigh_rise": f"{t.slew_upper_rise / 100 * vdd:.6g}",
        "vlow_fall": f"{t.slew_lower_fall / 100 * vdd:.6g}", "vhigh_fall": f"{t.slew_upper_fall / 100 * vdd:.6g}",
    }


# ---------------------------------------------------------------------------
# point stimulus
# ---------------------------------------------------------------------------

def _times(**named):
    return {name: f"{value * NS:.9e}" for name, value in named.items()}


def flop_point(spec, arc, state, thresholds, vdd, slew, load):
    active = arc.active
    inactive = "fall" if active == "rise" else "rise"
    ta = thresholds.ramp_time(slew, active)
    ti = thresholds.ramp_time(slew, inactive)
    tf = thresholds.ramp_time(FAST_SLEW_NS, active)
    w = window_ns(spec, slew, ta, load)
    # edge 0 gets a settle window too: a flop that powers up in the other state must reach
    # its rail before edge 1, which at a large load takes longer than the setup time
    t1 = max(1.0 + spec.setup_ns, 0.3 + tf + window_ns(spec, FAST_SLEW_NS, tf, load))
    end1 = t1 + ta + w
    data_fall = end1 + ti + 0.1
    t2 = data_fall + spec.setup_ns
    end2 = t2 + ta + w
    level = (lambda v: v) if active == "rise" else (lambda v: vdd - v)
    clock = [(0, 0), (0.3, 0), (0.3 + tf, vdd), (0.8, vdd), (0.8 + tf, 0), (t1, 0), (t1 + ta, vdd),
             (end1, vdd), (end1 + ti, 0), (t2, 0), (t2 + ta, vdd)]
    data = [(0, 0), (1.0, 0), (1.0 + tf, vdd), (data_fall, vdd), (data_fall + tf, 0)]
    return {
        "related_pwl": decks.pwl([(t * NS, level(v)) for t, v in clock]),
        "data_pwl": decks.pwl([(t * NS, v) for t, v in data]),
        **_times(t1=t1, t2=t2, end1=end1, end2=end2, tstop=end2 + 0.01),
    }


def unate_point(spec, arc, state, thresholds, vdd, slew, load):
    tr = thresholds.ramp_time(slew, "rise")
    tf = thresholds.ramp_time(slew, "fall")
    t1 = 0.5
    end1 = t1 + tr + window_ns(spec, slew, tr, load)
    t2 = end1
    end2 = t2 + tf + window_ns(spec, slew, tf, load)
    related = [(0, 0), (t1, 0), (t1 + tr, vdd), (t2, vdd), (t2 + tf, 0)]
    return {
        "related_pwl": decks.pwl([(t * NS, v) for t, v in related]),
        **_times(t1=t1, t2=t2, end1=end1, end2=end2, tstop=end2 + 0.01),
    }


def clear_point(spec, arc, state, thresholds, vdd, slew, load):
    tr = thresholds.ramp_time(slew, "fall")
    tf = thresholds.ramp_time(FAST_SLEW_NS, "rise")
    w = window_ns(spec, slew, tr, load)
    t1 = 1.0 + w      # the stored one must reach the output first
    end1 = t1 + tr + w
    clock_end = state.levels[arc.clock] * vdd
    data_end = state.levels[arc.data] * vdd
    clear = [(0, vdd), (t1, vdd), (t1 + tr, 0)]
    if clock_end > 0:
        # the clock stays high; data moves only once the master is shut
        clock = [(0, 0), (0.3, 0), (0.3 + tf, vdd)]
    else:
        clock = [(0, 0), (0.3, 0), (0.3 + tf, vdd), (0.8, vdd), (0.8 + tf, 0)]
    data = [(0, vdd), (1.0, vdd), (1.0 + tf, data_end)]
    return {
        "related_pwl": decks.pwl([(t * NS, v) for t, v in clear]),
        "clock_pwl": decks.pwl([(t * NS, v) for t, v in clock]),
        "data_pwl": decks.pwl([(t * NS, v) for t, v in data]),
        **_times(t1=t1, end1=end1, tstop=end1 + 0.01),
    }


POINTS = {"flop_delay": flop_point, "unate_delay": unate_point, "clear_delay": clear_point}

# (before, after) rails of each output edge the deck checks
EDGES = {"rise": (0.0, 1.0), "fall": (1.0, 0.0)}

# start and end of each output edge's window, over which the VPWR charge is integrated
WINDOWS = {
    "flop_delay": {"rise": ("t1", "end1"), "fall": ("t2", "end2")},
    "unate_delay": {"rise": ("t1", "end1"), "fall": ("t2", "end2")},
    "clear_delay": {"fall": ("t1", "end1")},
}
PJ = 1e-12

# input edge and start time of each output edge; None is the arc's active edge
TRIGGERS = {
    "flop_delay": {"rise": (None, "t1"), "fall": (None, "t2")},
    "unate_delay": {"rise": ("rise", "t1"), "fall": ("fall", "t2")},
    "clear_delay": {"fall": ("fall", "t1")},
}


def ecsm_name(edge, k):
    return f"ecsm_{edge}_{k:02d}"


def ecsm_measures(arc, p, values, related, out, thresholds, vdd):
    """Crossing times of the output at every ECSM fraction, from the input's 50% crossing."""
    lines = []
    for edge in arc.edges:
        direction, start = TRIGGERS[arc.deck][edge]
        direction = direction or arc.active
        share = thresholds.input_rise if direction == "rise" else thresholds.input_fall
        td = values[start]
        for k, fraction in enumerate(FRACTIONS):
            level = fraction * vdd if edge == "rise" else (1 - fraction) * vdd
            lines.append(f"meas tran {p}_{ecsm_name(edge, k)} trig v({related}) val={share / 100 * vdd:.6g} "
                         f"{direction}=1 td={td} targ v({out}) val={level:.6g} {edge}=1 td={td}")
    return "\n".join(lines)


def point_session(spec, arc, state, corner, kit, thresholds, points, label, models=None, netlist=None):
    """One session over a list of (slew, load) points in one side state.

    `models` and `netlist` replace the kit's model library and cell netlist, as a bench run by signoff needs."""
    where = f"{spec.cell} {arc.name} ({state.describe()})"
    data = state.data or arc.data
    driven = {arc.related_pin, data, arc.clock} - {None}
    common = common_fields(spec, corner, kit, arc.related_pin)
    common.update(thresholds_volts(thresholds, corner.vdd))
    if models is not None:
        common["header"] = models
    if netlist is not None:
        common.update({"netlist": netlist, "connections": connections(spec, decks.subckt_ports(netlist, spec.cell))})
    common.update({
        "out": decks.node(arc.pin),
        "data": decks.node(data) if data else "",
        "clock": decks.node(arc.clock) if arc.clock else "",
        "side_sources": side_sources(spec, driven, state.levels, corner.vdd, where),
        "active": arc.active,
        "vin_active": common[f"vin_{arc.active}"],
    })
    stimulus, expected, windows = [], {}, []
    for k, (slew, load) in enumerate(points):
        p = f"p{k}"
        values = POINTS[arc.deck](spec, arc, state, thresholds, corner.vdd, slew, load)
        windows.append({edge: (float(values[end]) - float(values[start])) / NS
                        for edge, (start, end) in WINDOWS[arc.deck].items()})
        ramp = min(thresholds.ramp_time(slew, "rise"), thresholds.ramp_time(slew, "fall"))
        values.update({"p": p, "cload": f"{load * 1e-12:.6e}",
                       "tmax": f"{max_step_ns(spec, ramp, load) * NS:.4e}"})
        values["ecsm"] = ecsm_measures(arc, p, values, common["related"], common["out"], thresholds, corner.vdd)
        stimulus.append(values)
        context = f"{where} at {corner.name}, slew {slew:g} ns, load {load:g} pF"
        for table in arc.tables:
            expected[f"{p}_{table}"] = context
        for edge in arc.edges:
            for what in ("at", "back", "before", "after", "charge"):
                expected[f"{p}_{what}_{edge}"] = context
            for k in range(len(FRACTIONS)):
                expected[f"{p}_{ecsm_name(edge, k)}"] = context
    deck = decks.expand(decks.template(arc.deck), common, stimulus, where)
    session = Session(label, deck, expected)
    session.points = list(points)
    session.windows = windows
    return session


def point_values(spec, arc, state, corner, session, thresholds=None):
    """Table values in ns per point of a finished session, and the points' flags."""
    values, vdd = session.values, corner.vdd
    levels = {"rise": 0.5, "fall": 0.5} if thresholds is None else \
        {"rise": thresholds.output_rise / 100, "fall": thresholds.output_fall / 100}
    results, flags = {}, []
    for k, (slew, load) in enumerate(session.points):
        p = f"p{k}"
        where = (f"{spec.cell} {arc.name} ({state.describe()}) at {corner.name}, slew {slew:g} ns, "
                 f"load {load:g} pF (deck {session.folder}/deck.sp)")
        for edge in arc.edges:
            before, after = EDGES[edge]
            if abs(values[f"{p}_before_{edge}"] - before * vdd) > SETTLED * vdd:
                raise SpiceError(f"{where}: output not at {before * vdd:g} V before the {edge} edge")
            if abs(values[f"{p}_after_{edge}"] - after * vdd) > SETTLED * vdd:
                raise SpiceError(f"{where}: output not settled at {after * vdd:g} V after the {edge} edge")
            back = values[f"{p}_back_{edge}"] / vdd
            if (edge == "rise" and back < levels[edge] - BACKTRACK) or \
                    (edge == "fall" and back > levels[edge] + BACKTRACK):
                flags.append(f"{where}: output crosses its {edge} threshold more than once; first crossing used")
        point = {}
        for table in arc.tables:
            value = values[f"{p}_{table}"] / NS
            if table.endswith("transition") and value <= 0:
                raise SpiceError(f"{where}: {table} = {value:g} ns is not positive")
            point[table] = value
        for edge in arc.edges:
            # i(vvpwr) reads negative while VPWR delivers charge; a rising output took
            # load x its swing of that charge into the load
            supply = -values[f"{p}_charge_{edge}"] * vdd
            if edge == "rise":
                supply -= load * 1e-12 * vdd * (values[f"{p}_after_rise"] - values[f"{p}_before_rise"])
            point[f"energy_{edge}"] = supply / PJ
            point[f"window_{edge}"] = session.windows[k][edge]
            times = [values[f"{p}_{ecsm_name(edge, j)}"] / NS for j in range(len(FRACTIONS))]
            if any(b < a for a, b in zip(times, times[1:])):
                raise SpiceError(f"{where}: {edge} crossing times at the ECSM fractions do not increase: "
                                 + ", ".join(f"{t * 1e3:.2f}" for t in times) + " ps")
            for j, time in enumerate(times):
                point[ecsm_name(edge, j)] = time
        results[(slew, load)] = point
    return results, flags
