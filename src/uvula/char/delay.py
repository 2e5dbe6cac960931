# ---------------------------------------------------------------------------
# delay.py: delay and transition tables of one arc
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..spice.session import Session, SpiceError
from . import decks
from .spec import SUPPLIES, SpecError

NS = 1e-9
FAST_SLEW_NS = 0.01       # slew of edges that only set up a state
SETTLED = 0.02            # share of the swing an output may lie off its rail at a window's end
BACKTRACK = 0.05          # share of the swing a crossed output may fall back before it is flagged


@dataclass
class ArcResult:
    cell: str
    arc: object
    index_1: np.ndarray
    index_2: np.ndarray
    tables: dict                      # table name -> array in ns, [slew][load]
    flags: list = field(default_factory=list)
    cpu_seconds: float = 0.0


def window_ns(spec, slew_ns, ramp_ns, load_pf):
    """Time after a ramp ends for the output to settle; the deck checks that it did."""
    return 0.5 + 6.0 * spec.drive_kohm * load_pf + 0.5 * ramp_ns


def max_step_ns(spec, ramp_ns, load_pf):
    fastest = min(ramp_ns, 0.015 + 1.4 * spec.drive_kohm * load_pf)
    return min(5e-3, max(0.5e-3, fastest / 20.0))


def connections(spec, ports):
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in spec.pins:
            nodes.append(decks.node(port))
        else:
            raise SpecError(f"{spec.path}: netlist port {port} of {spec.cell} is not a declared pin")
    return " ".join(nodes)


def side_sources(spec, driven, levels, vdd, where):
    lines = []
    for pin in spec.inputs():
        if pin in driven:
            continue
        if pin not in levels:
            raise SpecError(f"{where}: input {pin} has no level")
        lines.append(f"v{decks.node(pin)} {decks.node(pin)} 0 {levels[pin] * vdd:g}")
    return "\n".join(lines)


def thresholds_volts(thresholds, vdd):
    t = thresholds
    return {
        "vin_rise": f"{t.input_rise / 100 * vdd:.6g}", "vin_fall": f"{t.input_fall / 100 * vdd:.6g}",
        "vout_rise": f"{t.output_rise / 100 * vdd:.6g}", "vout_fall": f"{t.output_fall / 100 * vdd:.6g}",
        "vlow_rise": f"{t.slew_lower_rise / 100 * vdd:.6g}", "vhigh_rise": f"{t.slew_upper_rise / 100 * vdd:.6g}",
        "vlow_fall": f"{t.slew_lower_fall / 100 * vdd:.6g}", "vhigh_fall": f"{t.slew_upper_fall / 100 * vdd:.6g}",
    }


def common_fields(spec, corner, kit, related):
    return {
        "cell": spec.cell, "corner": corner.name, "models": kit.models, "process": corner.process,
        "netlist": kit.netlist, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "connections": connections(spec, decks.subckt_ports(kit.netlist, spec.cell)),
        "related": decks.node(related),
    }


# ---------------------------------------------------------------------------
# point stimulus
# ---------------------------------------------------------------------------

def flop_point(spec, thresholds, vdd, slew, load):
    tr = thresholds.ramp_time(slew, "rise")
    tf = thresholds.ramp_time(FAST_SLEW_NS, "rise")
    w = window_ns(spec, slew, tr, load)
    t1 = 1.0 + spec.setup_ns
    end1 = t1 + tr + w
    data_fall = end1 + tr + 0.1
    t2 = data_fall + spec.setup_ns
    end2 = t2 + tr + w
    clock = [(0, 0), (0.3, 0), (0.3 + tf, vdd), (0.8, vdd), (0.8 + tf, 0), (t1, 0), (t1 + tr, vdd),
             (end1, vdd), (end1 + tr, 0), (t2, 0), (t2 + tr, vdd)]
    data = [(0, 0), (1.0, 0), (1.0 + tf, vdd), (data_fall, vdd), (data_fall + tf, 0)]
    return {
        "related_pwl": decks.pwl([(t * NS, v) for t, v in clock]),
        "data_pwl": decks.pwl([(t * NS, v) for t, v in data]),
        "t1": f"{t1 * NS:.6e}", "t2": f"{t2 * NS:.6e}", "end1": f"{end1 * NS:.6e}",
        "end2": f"{end2 * NS:.6e}", "tstop": f"{(end2 + 0.01) * NS:.6e}",
    }


def clock_gate_point(spec, thresholds, vdd, slew, load):
    tr = thresholds.ramp_time(slew, "rise")
    tf = thresholds.ramp_time(slew, "fall")
    t1 = 0.5
    end1 = t1 + tr + window_ns(spec, slew, tr, load)
    t2 = end1
    end2 = t2 + tf + window_ns(spec, slew, tf, load)
    clock = [(0, 0), (t1, 0), (t1 + tr, vdd), (t2, vdd), (t2 + tf, 0)]
    return {
        "related_pwl": decks.pwl([(t * NS, v) for t, v in clock]),
        "t1": f"{t1 * NS:.6e}", "t2": f"{t2 * NS:.6e}", "end1": f"{end1 * NS:.6e}",
        "end2": f"{end2 * NS:.6e}", "tstop": f"{(end2 + 0.01) * NS:.6e}",
    }


def clear_point(spec, thresholds, vdd, slew, load):
    tr = thresholds.ramp_time(slew, "fall")
    tf = thresholds.ramp_time(FAST_SLEW_NS, "rise")
    w = window_ns(spec, slew, tr, load)
    t1 = 1.0 + w      # the stored one must reach the output first
    end1 = t1 + tr + w
    clear = [(0, vdd), (t1, vdd), (t1 + tr, 0)]
    clock = [(0, 0), (0.3, 0), (0.3 + tf, vdd), (0.8, vdd), (0.8 + tf, 0)]
    return {
        "related_pwl": decks.pwl([(t * NS, v) for t, v in clear]),
        "clock_pwl": decks.pwl([(t * NS, v) for t, v in clock]),
        "t1": f"{t1 * NS:.6e}", "end1": f"{end1 * NS:.6e}", "tstop": f"{(end1 + 0.01) * NS:.6e}",
    }


POINTS = {"flop_delay": flop_point, "clock_gate_delay": clock_gate_point, "clear_delay": clear_point}

# (before, after) rails of each output edge the deck checks
EDGES = {"rise": (0.0, 1.0), "fall": (1.0, 0.0)}


def arc_session(spec, arc, corner, kit, thresholds, index_1, index_2):
    where = f"{spec.cell} {arc.name}"
    driven = {arc.related_pin, arc.data, arc.clock} - {None}
    common = common_fields(spec, corner, kit, arc.related_pin)
    common.update(thresholds_volts(thresholds, corner.vdd))
    common.update({
        "out": decks.node(arc.pin),
        "data": decks.node(arc.data) if arc.data else "",
        "clock": decks.node(arc.clock) if arc.clock else "",
        "side_sources": side_sources(spec, driven, arc.side, corner.vdd, where),
    })
    edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in arc.tables]
    points, expected = [], {}
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            p = f"p{i}_{j}"
            values = POINTS[arc.deck](spec, thresholds, corner.vdd, slew, load)
            values.update({"p": p, "cload": f"{load * 1e-12:.6e}",
                           "tmax": f"{max_step_ns(spec, thresholds.ramp_time(slew), load) * NS:.4e}"})
            points.append(values)
            context = f"{where} at {corner.name}, slew {slew:g} ns, load {load:g} pF (point {i},{j})"
            for table in arc.tables:
                expected[f"{p}_{table}"] = context
            for edge in edges:
                for what in ("at", "back", "before", "after"):
                    expected[f"{p}_{what}_{edge}"] = context
    deck = decks.expand(decks.template(arc.deck), common, points, where)
    label = f"{corner.name}__{spec.short}__{arc.name}"
    return Session(label, deck, expected)


def arc_result(spec, arc, corner, index_1, index_2, session, thresholds=None):
    values, vdd = session.values, corner.vdd
    levels = {"rise": 0.5, "fall": 0.5} if thresholds is None else \
        {"rise": thresholds.output_rise / 100, "fall": thresholds.output_fall / 100}
    tables = {name: np.zeros((len(index_1), len(index_2))) for name in arc.tables}
    flags = []
    edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in arc.tables]
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            p = f"p{i}_{j}"
            where = (f"{spec.cell} {arc.name} at {corner.name}, slew {slew:g} ns, load {load:g} pF "
                     f"(point {i},{j}, deck {session.folder}/deck.sp)")
            for edge in edges:
                before, after = EDGES[edge]
                if abs(values[f"{p}_before_{edge}"] - before * vdd) > SETTLED * vdd:
                    raise SpiceError(f"{where}: output not at {before * vdd:g} V before the {edge} edge")
                if abs(values[f"{p}_after_{edge}"] - after * vdd) > SETTLED * vdd:
                    raise SpiceError(f"{where}: output not settled at {after * vdd:g} V after the {edge} edge")
                back = values[f"{p}_back_{edge}"] / vdd
                if (edge == "rise" and back < levels[edge] - BACKTRACK) or \
                        (edge == "fall" and back > levels[edge] + BACKTRACK):
                    flags.append(f"{where}: output crosses its {edge} threshold more than once; first crossing used")
            for table in arc.tables:
                value = values[f"{p}_{table}"] / NS
                if table.endswith("transition") and value <= 0:
                    raise SpiceError(f"{where}: {table} = {value:g} ns is not positive")
                tables[table][i, j] = value
    return ArcResult(spec.cell, arc, np.asarray(index_1), np.asarray(index_2), tables, flags, session.cpu_seconds)
