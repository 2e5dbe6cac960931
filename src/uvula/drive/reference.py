# ---------------------------------------------------------------------------
# reference.py: a driver cell into its reference ladder, in ngspice
# ---------------------------------------------------------------------------

import copy
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..char.decks import subckt_ports
from ..char.spec import SUPPLIES, load as load_spec
from ..corners import corner as find_corner
from ..kit.models import subset_for
from ..kit.paths import Kit
from ..spice.pool import Runner
from ..spice.session import Session, SpiceError
from ..wires import ladder
from ..wires.trees import UM
from .cases import CELL_SPECS, EDGES, CaseError, table_value, total_capacitance

NS          = 1e-9
FINE        = 2               # the bench's ladders: halved section length and step, as the convergence check's
FAST_SLEW   = 0.01            # ns, edges that only set up a state
RELEASE     = 0.3e-9          # s, a flop's clear lets go
MARGIN      = 0.2e-9          # s added to the longest settle window
SWAP_SHARE  = 0.9             # the sink capacitors change this far into the first window
SWITCH_ON   = 1.0             # ohm, the switch that adds the extra sink capacitance
SWITCH_OFF  = 1e12            # ohm
BLEEDER     = 1e9             # ohm, holds an open switch's capacitor at its rail
STEP_SPREAD = 2.0             # largest ratio of the points' own steps within one session


class RunError(SpiceError):
    pass


@dataclass
class Reference:
    """One point and output edge in ngspice."""
    case: str
    edge: str
    sinks: dict                # sink -> ladder.SinkResult, s
    ceff: float                # F, charge into the ladder up to the driving point's 50% crossing over its swing


@dataclass
class Point:
    """A case with its trees by edge, the wires its ladder is cut from, and how its cell is wired."""
    case: object
    trees: dict                # edge -> WireTree
    wire: object = None        # WireTree whose driver rise sets the ladder's sections and step
    spec: object = None
    arc: object = None
    state: object = None
    index: int = 0

    @property
    def prefix(self):
        return f"p{self.index}"


@dataclass
class Schedule:
    first: float               # s, the first measured input edge starts
    second: float              # s, the second one starts
    swap: float                # s, the sink capacitors change from rise to fall values
    stop: float                # s
    step: float                # s, largest time step
    fast: float                # s, ramp of the edges that set up a state
    ramps: dict = field(default_factory=dict)   # point index -> ramp, s


def _node(text):
    return text.replace(".", "_").lower()


# ---------------------------------------------------------------------------
# how each cell is wired
# ---------------------------------------------------------------------------

def wiring(case, specs=CELL_SPECS):
    """(spec, arc, state) of a case: the arc of its pins and the side state its when names."""
    path = Path(specs) / f"{case.short}.toml"
    spec = load_spec(path)
    if spec.cell != case.cell:
        raise CaseError(f"{case.path}: {path} describes {spec.cell}, not {case.cell}")
    arcs = [arc for arc in spec.arcs if arc.related_pin == case.related_pin and arc.pin == case.pin]
    if not arcs:
        raise CaseError(f"{case.path}: {path} has no arc {case.related_pin} to {case.pin}")
    arc = arcs[0]
    if arc.deck == "unate_delay" and arc.timing_sense != "positive_unate":
        raise CaseError(f"{case.path}: {case.short} {arc.name} is {arc.timing_sense}; the reference drives "
                        "positive unate and clocked arcs only")
    if arc.deck not in ("unate_delay", "flop_delay") or arc.active != "rise":
        raise CaseError(f"{case.path}: {case.short} {arc.name} ({arc.deck}) is not an arc a clock spine is "
                        "driven from")
    if len(arc.states) == 1:
        if case.when is not None and arc.states[0].when != case.when:
            raise CaseError(f"{case.path}: [driver] field when = {case.when!r}, but {case.short} {arc.name} "
                            f"has the one side state {arc.states[0].describe()}")
        return spec, arc, arc.states[0]
    for state in arc.states:
        if state.when == case.when:
            return spec, arc, state
    raise CaseError(f"{case.path}: [driver] field when = {case.when!r} names no side state of {case.short} "
                    f"{arc.name} ({', '.join(state.when for state in arc.states)})")


def _connections(point, netlist, given=None):
    """Nodes of the cell's ports in its subcircuit's order; `given` names the node of a port outright, as
    for a receiver whose clock comes from the ladder."""
    spec, arc, state, p = point.spec, point.arc, point.state, point.prefix
    data = state.data or arc.data
    given = given or {}
    nodes = []
    for port in subckt_ports(netlist, spec.cell):
        if port in given:
            nodes.append(given[port])
        elif port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port == arc.related_pin:
            nodes.append(f"{p}_in")
        elif port == arc.pin:
            nodes.append(f"{p}_out")
        elif port == data and arc.deck == "flop_delay":
            nodes.append(f"{p}_d")
        elif arc.deck == "flop_delay" and port == clear_pin(point):
            nodes.append(f"{p}_clear")
        elif port in state.levels:
            nodes.append("vpwr" if state.levels[port] else "vgnd")
        elif port in spec.pins and spec.pins[port]["direction"] == "output":
            nodes.append(f"{p}_{_node(port)}")
        else:
            raise CaseError(f"{point.case.path}: {spec.cell} input {port} has no level in the side state "
                            f"{state.describe()}")
    return " ".join(nodes)


# ---------------------------------------------------------------------------
# timing of the run
# ---------------------------------------------------------------------------

def clear_pin(point):
    """The flop's clear pin, which holds it at zero until it is released before the measured edges."""
    clear = (point.spec.ff or {}).get("clear", "")
    pin = clear.removeprefix("!")
    if not clear.startswith("!") or pin not in point.state.levels or point.state.levels[pin] != 1:
        raise CaseError(f"{point.case.path}: {point.case.short} {point.arc.name} needs an active-low clear held "
                        f"high in its side state to start from a known state (clear {clear!r}, side state "
                        f"{point.state.describe()})")
    return pin


def schedule(points, thresholds, scale):
    """Common edge times for every circuit of a session, so that their edges overlap in time."""
    ramps = {point.index: max(thresholds.ramp_time(point.case.slew, "rise"),
                              thresholds.ramp_time(point.case.slew, "fall")) * NS for point in points}
    fast = thresholds.ramp_time(FAST_SLEW, "rise") * NS
    window = max(ramps[point.index] + ladder.settle_time(tree) for point in points
                 for tree in point.trees.values()) + MARGIN
    flops = [point for point in points if point.arc.deck == "flop_delay"]
    first, span = 2 * MARGIN, window
    if flops:
        setup = max(point.spec.setup_ns for point in flops) * NS
        # the clear lets go, then data rises a setup time before edge 1
        first = RELEASE + 2 * fast + MARGIN + setup
        # the clock falls half way and data follows it, a setup time before edge 2
        span = max(window, 2 * (max(ramps.values()) + fast + MARGIN + setup))
    step = min(ladder.max_step(point.wire, scale) for point in points)
    second = first + span
    return Schedule(first, second, first + SWAP_SHARE * span, second + window, step, fast, ramps)


def _pwl(pairs):
    times = [t for t, _ in pairs]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise RunError(f"pwl times do not increase: {times}")
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in pairs)


def _stimulus(point, plan, vdd):
    p, ramp, fast = point.prefix, plan.ramps[point.index], plan.fast
    first, second = plan.first, plan.second
    if point.arc.deck == "unate_delay":
        clock = [(0, 0), (first, 0), (first + ramp, vdd), (second, vdd), (second + ramp, 0)]
        return [f"v{p}_in {p}_in 0 pwl({_pwl(clock)})"]

    # edge 1 captures a one (output rises), edge 2 a zero (output falls)
    middle = first + (second - first) / 2
    data_rise = RELEASE + fast + MARGIN
    data_fall = middle + ramp + MARGIN
    clear = [(0, 0), (RELEASE, 0), (RELEASE + fast, vdd)]
    clock = [(0, 0), (first, 0), (first + ramp, vdd), (middle, vdd), (middle + ramp, 0), (second, 0),
             (second + ramp, vdd)]
    data = [(0, 0), (data_rise, 0), (data_rise + fast, vdd), (data_fall, vdd), (data_fall + fast, 0)]
    return [f"v{p}_in {p}_in 0 pwl({_pwl(clock)})", f"v{p}_d {p}_d 0 pwl({_pwl(data)})",
            f"v{p}_clear {p}_clear 0 pwl({_pwl(clear)})"]


# ---------------------------------------------------------------------------
# ladder and sinks
# ---------------------------------------------------------------------------

def _unique(names, what, point):
    # node and measurement names are lower case, so names that differ only in case would share them
    seen = {}
    for name in names:
        if _node(name) in seen:
            raise CaseError(f"{point.case.path}: {what} {name} and {seen[_node(name)]} share the node name "
                            f"{_node(name)}")
        seen[_node(name)] = name


def _ladder(point, scale):
    """Pi sections of every segment, as many as the reference ladder's rule gives; sink nodes by name."""
    p, tree = point.prefix, point.wire
    _unique([segment.name for segment in tree.segments], "segments", point)
    _unique([sink.name for sink in tree.sinks], "sinks", point)
    lines, ends = [], {"driver": f"{p}_w"}
    for segment in tree.segments:
        n = ladder.sections(tree, segment, scale)
        dl = segment.length * UM / n
        r, l, c = segment.r * dl, segment.l * dl, segment.c * dl
        name, node = f"{p}_{_node(segment.name)}", ends[segment.parent]
        for k in range(1, n + 1):
            nxt = f"{name}_{k}"
            lines.append(f"c{name}_{k}a {node} 0 {c / 2:.6e}")
            if l > 0:
                lines += [f"r{name}_{k} {node} {nxt}_x {r:.6e}", f"l{name}_{k} {nxt}_x {nxt} {l:.6e}"]
            else:
                lines.append(f"r{name}_{k} {node} {nxt} {r:.6e}")
            lines.append(f"c{name}_{k}b {nxt} 0 {c / 2:.6e}")
            node = nxt
        ends[segment.name] = node
    return lines, {sink.name: ends[sink.at] for sink in tree.sinks}


def _sinks(point, nodes):
    """Each sink holds its fall capacitance while the output falls and its rise capacitance while it rises.

    The smaller of the two is fixed; the difference hangs behind a switch that changes state late in the
    first window, when the sink and the switched capacitor stand at the same rail, so no charge moves."""
    p = point.prefix
    rise = {sink.name: sink.capacitance for sink in point.trees["rise"].sinks}
    fall = {sink.name: sink.capacitance for sink in point.trees["fall"].sinks}
    if set(rise) != set(fall):
        raise CaseError(f"{point.case.path}: the rise and fall trees hold different sinks")
    lines, controls = [], set()
    for name, node in nodes.items():
        label = f"{p}_{_node(name)}"
        lines.append(f"csink_{label} {node} 0 {min(rise[name], fall[name]):.6e}")
        extra = abs(rise[name] - fall[name])
        if extra == 0:
            continue
        control, rail = ("swap_rise", "0") if rise[name] > fall[name] else ("swap_fall", "vpwr")
        controls.add(control)
        lines += [f"ssink_{label} {node} {label}_x {control} 0 sink_switch",
                  f"cextra_{label} {label}_x 0 {extra:.6e}",
                  f"rbleed_{label} {label}_x {rail} {BLEEDER:g}"]
    return lines, controls


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def _edges(point, plan):
    """(output edge, input direction, start, end) of both measured edges."""
    second = "fall" if point.arc.deck == "unate_delay" else "rise"
    return [("rise", "rise", plan.first, plan.second), ("fall", second, plan.second, plan.stop)]


def _measures(point, plan, nodes, thresholds, vdd):
    p, expected, lines = point.prefix, {}, []
    where = point.case.describe()
    for edge, direction, start, end in _edges(point, plan):
        level = thresholds.input_rise if direction == "rise" else thresholds.input_fall
        vin = level / 100 * vdd
        if edge == "rise":
            half = thresholds.output_rise / 100 * vdd
            leaves, reaches = thresholds.slew_lower_rise / 100 * vdd, thresholds.slew_upper_rise / 100 * vdd
        else:
            half = thresholds.output_fall / 100 * vdd
            leaves, reaches = thresholds.slew_upper_fall / 100 * vdd, thresholds.slew_lower_fall / 100 * vdd
        settled = end - MARGIN / 2
        for sink, node in nodes.items():
            name = f"{p}_{edge}_{_node(sink)}"
            lines += [f"meas tran {name}_delay trig v({p}_in) val={vin:.6g} {direction}=1 td={start:.9e} "
                      f"targ v({node}) val={half:.6g} {edge}=1 td={start:.9e}",
                      f"meas tran {name}_slew trig v({node}) val={leaves:.6g} {edge}=1 td={start:.9e} "
                      f"targ v({node}) val={reaches:.6g} {edge}=1 td={start:.9e}",
                      f"meas tran {name}_before find v({node}) at={start:.9e}",
                      f"meas tran {name}_after find v({node}) at={settled:.9e}"]
            for what in ("delay", "slew", "before", "after"):
                expected[f"{name}_{what}"] = f"{where} {edge} sink {sink}"
        name = f"{p}_{edge}"
        lines += [f"meas tran {name}_start find v({p}_w) at={start:.9e}",
                  f"meas tran {name}_drive when v({p}_w)={half:.6g} {edge}=1 td={start:.9e}",
                  f"meas tran {name}_charge integ i(vsense_{p}) from={start:.9e} to=$&{name}_drive"]
        for what in ("start", "drive", "charge"):
            expected[f"{name}_{what}"] = f"{where} {edge} driving point"
    return lines, expected


def deck(points, corner, thresholds, header_lines, netlists, scale):
    """The deck of every point as a disjoint circuit, and the names it must print."""
    plan = schedule(points, thresholds, scale)
    vdd = corner.vdd
    body, measures, expected, controls = [], [], {}, set()

    # one circuit per point, sharing only the supplies
    for point in points:
        netlist = netlists[point.case.cell]
        body += [f"* {point.prefix}: {point.case.describe()}", *_stimulus(point, plan, vdd),
                 f"x{point.prefix} {_connections(point, netlist)} {point.spec.cell}",
                 f"vsense_{point.prefix} {point.prefix}_out {point.prefix}_w 0"]
        lines, nodes = _ladder(point, scale)
        sinks, used = _sinks(point, nodes)
        body += lines + sinks
        controls |= used
        found, names = _measures(point, plan, nodes, thresholds, vdd)
        measures += found
        expected.update(names)

    # controls of the switched sink capacitors
    after = plan.swap + plan.step
    sources = {"swap_rise": f"vswap_rise swap_rise 0 pwl(0 {vdd:g} {plan.swap:.9e} {vdd:g} {after:.9e} 0)",
               "swap_fall": f"vswap_fall swap_fall 0 pwl(0 0 {plan.swap:.9e} 0 {after:.9e} {vdd:g})"}
    includes = [f'.include "{path}"' for path in dict.fromkeys(netlists.values())]
    text = [f"* uvula-ladder drive reference: {len(points)} points at {corner.name} (sections x{scale})",
            "* generated by uvula-ladder (uvula.drive.reference)",
            *header_lines, *includes,
            f".temp {corner.temp:g}",
            f".options reltol={ladder.RELTOL:g}",
            f"vvpwr vpwr 0 {vdd:g}",
            "vvgnd vgnd 0 0",
            *[sources[name] for name in sorted(controls)],
            f".model sink_switch sw vt={vdd / 2:g} vh=0 ron={SWITCH_ON:g} roff={SWITCH_OFF:g}",
            *body,
            ".control",
            f"tran {plan.step:.6e} {plan.stop:.9e} 0 {plan.step:.6e}",
            *measures,
            ".endc", ".end", ""]
    return "\n".join(text), expected, plan


# ---------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------

def ladder_rise(case, tree, library, thresholds):
    """Rail-to-rail time (s) of the cell's faster output edge at the tree's total capacitance.

    The tree reader gives a cell driver the ramp of its smallest table load, a few tens of ps, which would
    hold a run of several ns to steps of 1 ps. The line sees the cell's edge at its own load instead; the
    halving check in the tests shows that the ladder and step it gives have converged."""
    load = total_capacitance(tree) * 1e12
    transition = min(table_value(library, case, f"{edge}_transition", load) for edge in EDGES)
    return thresholds.ramp_time(transition, "rise") * NS


def prepare(cases_and_trees, library, thresholds, specs=CELL_SPECS):
    """Points of (case, {edge: tree}) pairs, each with its cell's wiring; `library` is the corner's Liberty."""
    points = []
    for index, (case, found) in enumerate(cases_and_trees):
        if set(found) != set(EDGES):
            raise CaseError(f"{case.path}: trees for edges {sorted(found)}, not both")
        spec, arc, state = wiring(case, specs)
        wire = copy.copy(found["rise"])
        wire.driver = replace(wire.driver, rise=ladder_rise(case, wire, library, thresholds))
        points.append(Point(case, found, wire, spec, arc, state, index))
    if not points:
        raise CaseError("no point to simulate")
    return points


def kit_inputs(points, corner, kit=None, cells=()):
    """Model header lines and netlists from the kit, outside signoff; `cells` adds cells that no point drives."""
    kit = kit or Kit()
    netlists = {cell: kit.netlist(cell) for cell in [point.case.cell for point in points] + list(cells)}
    subset = subset_for(kit, corner.process, list(netlists.values()))
    for netlist in netlists.values():
        subset.check(netlist)
    return subset.header().splitlines(), netlists


def results(points, session, plan, thresholds, vdd):
    """{(case name, edge): Reference} of a finished session; a sink off its rail before or after its edge
    stops the job."""
    values, found = session.values, {}
    deck_path = f"{session.folder}/deck.sp" if session.folder else session.label
    for point in points:
        for edge, _, start, end in _edges(point, plan):
            before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            sinks = {}
            for sink in point.trees[edge].sinks:
                name = f"{point.prefix}_{edge}_{_node(sink.name)}"
                where = f"{point.case.describe()} {edge} sink {sink.name} (deck {deck_path})"
                if abs(values[f"{name}_before"] - before) > ladder.SETTLE * vdd:
                    raise RunError(f"{where}: at {values[f'{name}_before']:.3f} V when its edge starts, "
                                   f"not at {before:g} V")
                if abs(values[f"{name}_after"] - after) > ladder.SETTLE * vdd:
                    raise RunError(f"{where}: at {values[f'{name}_after']:.3f} V when its window ends, "
                                   f"not settled at {after:g} V")
                delay, slew = values[f"{name}_delay"], values[f"{name}_slew"]
                if not slew > 0 or not delay > 0:
                    raise RunError(f"{where}: delay {delay:g} s and slew {slew:g} s must both be positive")
                sinks[sink.name] = ladder.SinkResult(delay, slew)
            # the charge from where the driving point stood when the edge began to its 50% crossing
            half = (thresholds.output_rise if edge == "rise" else thresholds.output_fall) / 100 * vdd
            swing = abs(half - values[f"{point.prefix}_{edge}_start"])
            ceff = abs(values[f"{point.prefix}_{edge}_charge"]) / swing
            found[(point.case.name, edge)] = Reference(point.case.name, edge, sinks, ceff)
    return found


def groups(points, scale):
    """Points by session: each session holds points whose own largest steps lie within STEP_SPREAD of its
    smallest.

    A session steps at the smallest step of its points, so a short line, whose edge is fast, would hold
    the long lines' runs, whose tails are slow, to its step. A second session costs one more model load and
    saves more than that in transient time."""
    found = []
    for point in sorted(points, key=lambda point: (ladder.max_step(point.wire, scale), point.index)):
        step = ladder.max_step(point.wire, scale)
        if found and step <= STEP_SPREAD * found[-1][0]:
            found[-1][1].append(point)
        else:
            found.append((step, [point]))
    return [members for _, members in found]


def inputs(points, corner, header=None, netlist=None, kit=None, cells=()):
    """(model header lines, {cell: netlist}) of a session: signoff's model header and its one netlist holding
    every cell where given, else the kit's model subset and extracted netlists."""
    if (header is None) != (netlist is None):
        raise RunError("give both the model header and the netlist, or neither")
    if header is None:
        return kit_inputs(points, corner, kit, cells)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RunError(f"{path} missing")
    return ([f'.include "{Path(header).resolve()}"'],
            {cell: Path(netlist).resolve() for cell in [point.case.cell for point in points] + list(cells)})


def run(points, corner_name, thresholds, folder, header=None, netlist=None, scale=FINE, kit=None,
        out=sys.stdout, label=None):
    """{(case name, edge): Reference} of every point, and the CPU seconds of the sessions.

    `header` and `netlist` are the files signoff gives a bench (its model header and one netlist holding
    every cell); without them the kit's model subset and extracted netlists serve."""
    corner = find_corner(corner_name)
    header_lines, netlists = inputs(points, corner, header, netlist, kit)
    jobs = []
    for n, members in enumerate(groups(points, scale)):
        text, expected, plan = deck(members, corner, thresholds, header_lines, netlists, scale)
        session = Session(f"{label or f'drive__{corner.name}__x{scale}'}__{n + 1}", text, expected)
        count = f"{len(members)} point" + ("s" if len(members) > 1 else "")
        print(f"reference: {count}, both edges, at {corner.name} in session {n + 1} "
              f"(sections x{scale}, step {plan.step * 1e12:.3g} ps, {plan.stop * 1e9:.3g} ns): "
              + ", ".join(point.case.name for point in members), file=out, flush=True)
        jobs.append((members, session, plan))
    Runner(Path(folder), 1, out=out).run_many([session for _, session, _ in jobs])
    found = {}
    for members, session, plan in jobs:
        found.update(results(members, session, plan, thresholds, corner.vdd))
    return found, sum(session.cpu_seconds for _, session, _ in jobs)
