# ---------------------------------------------------------------------------
# path.py: the timed clock path, model and ngspice
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..char.delay import window_ns
from ..char.spec import SpecError, load as load_spec
from ..corners import corner as find_corner
from ..liberty.table import lookup
from ..spice.pool import Runner
from ..spice.session import Session, SpiceError
from ..wires import ladder
from ..wires.trees import TreeError, load_toml
from . import cases, reference
from .cases import CELL_SPECS, EDGES, PREFIX, Case, CaseError

NS, PS, PF, FF = 1e-9, 1e-12, 1e-12, 1e-15
BOUND_SHARE  = 0.10           # every Q arrival within 10% of ngspice's
TOP_KEYS     = {"name", "why", "temperature", "variant", "inductance", "driver", "segment", "sink", "path"}
DRIVER_KEYS  = {"cell", "related_pin", "pin", "when", "slew"}
PATH_KEYS    = {"q_load"}
PASSES       = ("rise", "fall")                   # the Q edge of each measured clock edge
CLOCK_FALL   = "clock_fall"                       # the clock's falling edge between them


class PathError(CaseError):
    pass


@dataclass
class Flop:
    """A sink of the spine: the flop on it and its clocked arc."""
    sink: str
    cell: str
    clock: str                 # the sink pin, the flop's clock
    output: str                # the arc's output pin
    spec: object = None
    arc: object = None
    state: object = None


@dataclass
class PathCase:
    path: Path
    case: Case                 # the gate and its tree, as a drive case
    q_load: float              # pF on every flop output
    flops: list                # Flop per sink, in the description's order

    @property
    def name(self):
        return self.case.name


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def _text(table, key, where, required=True):
    if key not in table:
        if required:
            raise PathError(f"{where}: field {key} missing")
        return None
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise PathError(f"{where}: field {key} = {value!r} is not a non-empty string")
    return value.strip()


def _positive(table, key, where, unit):
    if key not in table:
        raise PathError(f"{where}: field {key} missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PathError(f"{where}: field {key} = {value!r} is not a value in {unit} above zero")
    return float(value)


def _unknown(table, known, where):
    extra = sorted(set(table) - known)
    if extra:
        raise PathError(f"{where}: field {extra[0]} is not a field of a timed path")


def receiver(sink, path, specs=CELL_SPECS):
    """The sink's flop: its specification, its clocked arc from the sink pin and that arc's side state."""
    where = f"{path}: sink {sink['name']}"
    cell, pin = sink["cell"], sink["pin"]
    spec_path = Path(specs) / f"{cell.removeprefix(PREFIX)}.toml"
    try:
        spec = load_spec(spec_path)
    except (SpecError, OSError) as error:
        raise PathError(f"{where}: field cell = {cell!r}: {error}") from None
    arcs = [arc for arc in spec.arcs if arc.deck == "flop_delay" and arc.related_pin == pin]
    if len(arcs) != 1:
        raise PathError(f"{where}: field pin = {pin!r}: {cell} has {len(arcs)} clocked arcs from it, a timed "
                        "path needs one")
    # the wiring reads no slew, so any value serves
    case = Case(Path(path), sink["name"], "", cell, pin, arcs[0].pin, None, 1.0, None)
    spec, arc, state = reference.wiring(case, specs)
    return Flop(sink["name"], cell, pin, arc.pin, spec, arc, state)


def read(path, specs=CELL_SPECS):
    """A timed path: a drive case's gate and tree, the Q load, and a flop on every sink. The tree's own fields
    are checked as it is built."""
    path = Path(path)
    data = load_toml(path, PathError)
    where = str(path)
    _unknown(data, TOP_KEYS, where)
    name, why = _text(data, "name", where), _text(data, "why", where)

    # the gate
    driver = data.get("driver")
    if not isinstance(driver, dict):
        raise PathError(f"{where}: [driver] missing")
    at = f"{where}: [driver]"
    _unknown(driver, DRIVER_KEYS, at)
    cell, related, pin = (_text(driver, key, at) for key in ("cell", "related_pin", "pin"))
    when = _text(driver, "when", at, required=False)
    slew = _positive(driver, "slew", at, "ns")
    inductance = data.get("inductance")
    case = Case(path, name, why, cell, related, pin, when, slew,
                inductance if isinstance(inductance, float) else None)

    # the Q load
    table = data.get("path")
    if not isinstance(table, dict):
        raise PathError(f"{where}: [path] missing")
    _unknown(table, PATH_KEYS, f"{where}: [path]")
    q_load = _positive(table, "q_load", f"{where}: [path]", "fF") * FF / PF

    # a flop on every sink
    sinks = data.get("sink")
    if not isinstance(sinks, list) or not sinks:
        raise PathError(f"{where}: no [[sink]]")
    flops = []
    for n, sink in enumerate(sinks, 1):
        at = f"{where}: sink {n}"
        if not isinstance(sink, dict):
            raise PathError(f"{at} is not a table")
        named = {key: _text(sink, key, at) for key in ("name", "cell", "pin")}
        flops.append(receiver(named, path, specs))
    names = [flop.sink for flop in flops]
    if len(set(names)) != len(names):
        raise PathError(f"{where}: sink names repeat")
    return PathCase(path, case, q_load, flops)


def trees(path_case, corner_name, libraries=cases.LIBRARIES, kit=None):
    """{edge: built tree} at one corner, each sink holding its flop's clock pin capacitance of that edge."""
    built = cases.trees_by_edge(path_case.case, corner_name, libraries, kit)
    for edge, tree in built.items():
        found = [sink.name for sink in tree.sinks]
        if found != [flop.sink for flop in path_case.flops]:
            raise PathError(f"{path_case.path}: the tree's sinks {found} are not the path's flops")
    return built


# ---------------------------------------------------------------------------
# the model path
# ---------------------------------------------------------------------------

@dataclass
class FlopTiming:
    """One flop in the model: its clock pin and output, ns."""
    clock: dict                # clock edge -> (arrival, slew) at the clock pin
    clock_to_q: dict           # Q edge -> delay from the table at the rising clock's slew and the Q load
    q_slew: dict               # Q edge -> transition from the table
    q: dict                    # Q edge -> arrival at Q


@dataclass
class ModelPath:
    corner: str
    predictions: dict          # clock edge -> model.Prediction of the gate into the tree
    gate: dict                 # clock edge -> the driving point's arrival, ns
    gate_table: dict           # clock edge -> the gate's table delay at Ceff and the input slew, ns
    flops: dict                # sink -> FlopTiming


def _table(library, flop, name, where):
    """(index_1, index_2, values) of one table of the flop's clocked arc in the written library."""
    case = Case(where, flop.sink, "", flop.cell, flop.clock, flop.output, None, 1.0, None)
    found = cases.timing_group(library, case).get_groups(name)
    if not found:
        raise PathError(f"{where}: {library} has no {name} table for {flop.cell} {flop.clock} to {flop.output}")
    table = found[0]
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values"))


def flop_value(library, flop, name, slew, load, where):
    """A table of the flop's clocked arc at a clock slew (ns) and output load (pF), bilinear; a point off the
    grid is refused, because the table would be extrapolated."""
    index_1, index_2, values = _table(library, flop, name, where)
    if not index_1[0] <= slew <= index_1[-1]:
        raise PathError(f"{where}: sink {flop.sink}: clock slew {slew:.6g} ns lies off {flop.cell} {name}'s "
                        f"index ({index_1[0]:g} to {index_1[-1]:g} ns) in {library}")
    if not index_2[0] <= load <= index_2[-1]:
        raise PathError(f"{where}: [path] field q_load = {load * PF / FF:g} fF lies off {flop.cell} {name}'s "
                        f"index ({index_2[0]:g} to {index_2[-1]:g} pF) in {library}")
    return lookup(index_1, index_2, values, slew, load)


def model_path(path_case, built, corner_name, libraries, thresholds, model):
    """The model's arrival and slew at every clock pin and its arrival at every Q, from the input's 50%
    crossing. Both Q edges leave from the rising clock; the falling clock is timed for the SDF's wires."""
    corner = find_corner(corner_name)
    library = cases.library_path(corner.name, libraries)
    case = path_case.case
    sidecar = model.load_sidecar(Path(libraries) / corner.name / "ecsm" / f"{case.cell}.ecsm", case.cell)
    arc = model.DriverArc(case.cell, case.related_pin, case.pin, case.when, case.slew)
    predictions = {edge: model.predict(built[edge], arc, edge, sidecar, corner.vdd, thresholds, library=library)
                   for edge in EDGES}
    for edge, prediction in predictions.items():
        if prediction.edge != edge:
            raise PathError(f"{path_case.path}: the model answered a {edge} run with a {prediction.edge} edge")
        if set(prediction.sinks) != {flop.sink for flop in path_case.flops}:
            raise PathError(f"{path_case.path}: the model timed sinks {sorted(prediction.sinks)}")

    where = path_case.path
    flops = {}
    for flop in path_case.flops:
        clock = {edge: tuple(predictions[edge].sinks[flop.sink]) for edge in EDGES}
        arrival, slew = clock["rise"]
        delay = {edge: flop_value(library, flop, f"cell_{edge}", slew, path_case.q_load, where) for edge in EDGES}
        q_slew = {edge: flop_value(library, flop, f"{edge}_transition", slew, path_case.q_load, where)
                  for edge in EDGES}
        flops[flop.sink] = FlopTiming(clock, delay, q_slew, {edge: arrival + delay[edge] for edge in EDGES})
    gate = {edge: predictions[edge].driving[0] for edge in EDGES}
    gate_table = {edge: cases.table_value(library, case, f"cell_{edge}", predictions[edge].ceff) for edge in EDGES}
    return ModelPath(corner.name, predictions, gate, gate_table, flops)


# ---------------------------------------------------------------------------
# the reference run
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    edges: dict                # pass -> (start, end) s of its window; the clock starts moving at start
    data: list                 # (time, V) of the flops' shared D
    clock: list                # (time, V) at the gate's input
    step: float                # s
    stop: float                # s


@dataclass
class Measured:
    delay: float               # s, from the gate input's 50% crossing
    slew: float                # s, 20 to 80%
    peak: float                # V past the final rail, above it on a rise and below it on a fall


@dataclass
class ReferencePath:
    corner: str
    gate: dict                 # pass -> Measured at the driving point
    ceff: dict                 # pass -> F, charge into the ladder to the driving point's 50% crossing over its swing
    clock: dict                # pass -> {sink: Measured} at the clock pin
    q: dict                    # Q edge -> {sink: Measured}
    cpu_seconds: float = 0.0
    deck: str = ""


def _pass_edges(name):
    """(clock pin edge, Q edge or None) of a pass."""
    return ("fall", None) if name == CLOCK_FALL else ("rise", name)


def plan(path_case, point, thresholds, vdd, scale):
    """Edge times: edge 0 stores a zero, edge 1 captures a one (Q rises), the clock falls, edge 2 captures a
    zero (Q falls). Data moves only while the flops' clock is low and settled."""
    slew = path_case.case.slew
    ramp = {edge: thresholds.ramp_time(slew, edge) * NS for edge in EDGES}
    fast = thresholds.ramp_time(reference.FAST_SLEW, "rise") * NS
    settle = max(ramp.values()) + ladder.settle_time(point.wire) + reference.MARGIN
    output = max(window_ns(flop.spec, point.wire.driver.rise / NS, point.wire.driver.rise / NS, path_case.q_load)
                 for flop in path_case.flops) * NS
    setup = max(flop.spec.setup_ns for flop in path_case.flops) * NS

    t0 = 2 * reference.MARGIN
    fall0 = t0 + fast + settle + output
    rise1 = fall0 + fast + settle
    t1 = rise1 + fast + setup
    middle = t1 + ramp["rise"] + settle + output
    fall2 = middle + ramp["fall"] + settle
    t2 = fall2 + fast + setup
    stop = t2 + ramp["rise"] + settle + output
    clock = [(0, 0), (t0, 0), (t0 + fast, vdd), (fall0, vdd), (fall0 + fast, 0), (t1, 0), (t1 + ramp["rise"], vdd),
             (middle, vdd), (middle + ramp["fall"], 0), (t2, 0), (t2 + ramp["rise"], vdd)]
    data = [(0, 0), (rise1, 0), (rise1 + fast, vdd), (fall2, vdd), (fall2 + fast, 0)]
    edges = {"rise": (t1, middle), CLOCK_FALL: (middle, fall2), "fall": (t2, stop)}
    return Plan(edges, data, clock, ladder.max_step(point.wire, scale), stop)


def _measure(lines, expected, name, trigger, node, edge, direction, start, end, thresholds, vdd, where):
    """Delay from the gate input, slew, the levels at both ends of the window and the peak past the rail."""
    vin = (thresholds.input_rise if direction == "rise" else thresholds.input_fall) / 100 * vdd
    if edge == "rise":
        half = thresholds.output_rise / 100 * vdd
        leaves, reaches = thresholds.slew_lower_rise / 100 * vdd, thresholds.slew_upper_rise / 100 * vdd
        extreme = "max"
    else:
        half = thresholds.output_fall / 100 * vdd
        leaves, reaches = thresholds.slew_upper_fall / 100 * vdd, thresholds.slew_lower_fall / 100 * vdd
        extreme = "min"
    settled = end - reference.MARGIN / 2
    lines += [f"meas tran {name}_delay trig v({trigger}) val={vin:.6g} {direction}=1 td={start:.9e} "
              f"targ v({node}) val={half:.6g} {edge}=1 td={start:.9e}",
              f"meas tran {name}_slew trig v({node}) val={leaves:.6g} {edge}=1 td={start:.9e} "
              f"targ v({node}) val={reaches:.6g} {edge}=1 td={start:.9e}",
              f"meas tran {name}_before find v({node}) at={start:.9e}",
              f"meas tran {name}_after find v({node}) at={settled:.9e}",
              f"meas tran {name}_peak {extreme} v({node}) from={start:.9e} to={settled:.9e}"]
    for what in ("delay", "slew", "before", "after", "peak"):
        expected[f"{name}_{what}"] = where
    return half


def deck(path_case, point, flops, thresholds, corner, header_lines, netlists, scale):
    """The gate, its ladder and every flop in one circuit, and the names the run must print."""
    timing = plan(path_case, point, thresholds, corner.vdd, scale)
    vdd, p = corner.vdd, point.prefix
    lines, nodes = reference._ladder(point, scale)
    body = [f"* gate: {path_case.case.describe()}",
            f"v{p}_in {p}_in 0 pwl({reference._pwl(timing.clock)})",
            f"x{p} {reference._connections(point, netlists[path_case.case.cell])} {point.spec.cell}",
            f"vsense_{p} {p}_out {p}_w 0", *lines,
            "* flops, sharing D",
            f"vdata path_d 0 pwl({reference._pwl(timing.data)})"]
    for flop in flops:
        tied = {pin: "vpwr" if level else "vgnd" for pin, level in flop.state.levels.items()}
        given = {**tied, flop.clock: nodes[flop.sink], flop.arc.data: "path_d",
                 flop.output: f"q_{reference._node(flop.sink)}"}
        holder = reference.Point(path_case.case, {}, spec=flop.spec, arc=flop.arc, state=flop.state)
        body += [f"xf_{reference._node(flop.sink)} {reference._connections(holder, netlists[flop.cell], given)} "
                 f"{flop.spec.cell}",
                 f"cq_{reference._node(flop.sink)} q_{reference._node(flop.sink)} 0 {path_case.q_load * PF:.6e}"]

    # every clock pin and Q of each pass, and the driving point
    measures, expected = [], {}
    for name, (start, end) in timing.edges.items():
        edge, q_edge = _pass_edges(name)
        where = f"{path_case.path} at {corner.name}, {name} pass"
        half = _measure(measures, expected, f"{name}_gclk", f"{p}_in", f"{p}_w", edge, edge, start, end,
                        thresholds, vdd, f"{where}, driving point")
        measures += [f"meas tran {name}_gclk_start find v({p}_w) at={start:.9e}",
                     f"meas tran {name}_gclk_cross when v({p}_w)={half:.6g} {edge}=1 td={start:.9e}",
                     f"meas tran {name}_gclk_charge integ i(vsense_{p}) from={start:.9e} to=$&{name}_gclk_cross"]
        for what in ("start", "cross", "charge"):
            expected[f"{name}_gclk_{what}"] = f"{where}, driving point"
        for flop in flops:
            label = reference._node(flop.sink)
            _measure(measures, expected, f"{name}_{label}_clk", f"{p}_in", nodes[flop.sink], edge, edge, start,
                     end, thresholds, vdd, f"{where}, sink {flop.sink} {flop.clock}")
            if q_edge is not None:
                _measure(measures, expected, f"{name}_{label}_q", f"{p}_in", f"q_{label}", q_edge, edge, start,
                         end, thresholds, vdd, f"{where}, sink {flop.sink} {flop.output}")

    cells = dict.fromkeys([path_case.case.cell] + [flop.cell for flop in flops])
    includes = [f'.include "{netlist}"' for netlist in dict.fromkeys(netlists[cell] for cell in cells)]
    text = [f"* uvula-ladder timed path {path_case.name} at {corner.name} (sections x{scale})",
            "* generated by uvula-ladder (uvula.drive.path)",
            *header_lines, *includes,
            f".temp {corner.temp:g}",
            f".options reltol={ladder.RELTOL:g}",
            f"vvpwr vpwr 0 {vdd:g}",
            "vvgnd vgnd 0 0",
            *body,
            ".control",
            f"tran {timing.step:.6e} {timing.stop:.9e} 0 {timing.step:.6e}",
            *measures,
            ".endc", ".end", ""]
    return "\n".join(text), expected, timing


def _checked(values, name, edge, vdd, where):
    """A Measured whose node stood at its rail when the edge began and had settled on the other by the end."""
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if abs(values[f"{name}_before"] - before) > ladder.SETTLE * vdd:
        raise reference.RunError(f"{where}: at {values[f'{name}_before']:.3f} V when its edge starts, not at "
                                 f"{before:g} V")
    if abs(values[f"{name}_after"] - after) > ladder.SETTLE * vdd:
        raise reference.RunError(f"{where}: at {values[f'{name}_after']:.3f} V when its window ends, not settled "
                                 f"at {after:g} V")
    delay, slew = values[f"{name}_delay"], values[f"{name}_slew"]
    if not delay > 0 or not slew > 0:
        raise reference.RunError(f"{where}: delay {delay:g} s and slew {slew:g} s must both be positive")
    peak = values[f"{name}_peak"] - vdd if edge == "rise" else -values[f"{name}_peak"]
    return Measured(delay, slew, max(peak, 0.0))


def results(path_case, flops, values, thresholds, vdd, corner_name, deck_path):
    gate, ceff, clock, q = {}, {}, {}, {}
    for name in (*PASSES, CLOCK_FALL):
        edge, q_edge = _pass_edges(name)
        where = f"{path_case.path} at {corner_name}, {name} pass"
        gate[name] = _checked(values, f"{name}_gclk", edge, vdd, f"{where}, driving point (deck {deck_path})")
        half = (thresholds.output_rise if edge == "rise" else thresholds.output_fall) / 100 * vdd
        ceff[name] = abs(values[f"{name}_gclk_charge"]) / abs(half - values[f"{name}_gclk_start"])
        clock[name] = {}
        for flop in flops:
            label = reference._node(flop.sink)
            clock[name][flop.sink] = _checked(values, f"{name}_{label}_clk", edge, vdd,
                                              f"{where}, sink {flop.sink} {flop.clock} (deck {deck_path})")
            if q_edge is not None:
                q.setdefault(q_edge, {})[flop.sink] = _checked(
                    values, f"{name}_{label}_q", q_edge, vdd, f"{where}, sink {flop.sink} {flop.output} (deck {deck_path})")
    return ReferencePath(corner_name, gate, ceff, clock, q)


def prepare(path_case, built, corner_name, thresholds, libraries=cases.LIBRARIES):
    """The gate's point, its ladder cut from the rising tree."""
    library = cases.library_path(find_corner(corner_name).name, libraries)
    return reference.prepare([(path_case.case, built)], library, thresholds)[0]


def run(path_case, built, corner_name, thresholds, folder, header=None, netlist=None, libraries=cases.LIBRARIES,
        scale=reference.FINE, kit=None, out=None, label=None):
    """ReferencePath of one ngspice session: the gate, the reference ladder and every flop, all extracted."""
    out = out or sys.stdout
    corner = find_corner(corner_name)
    point = prepare(path_case, built, corner.name, thresholds, libraries)
    flops = path_case.flops
    header_lines, netlists = reference.inputs([point], corner, header, netlist, kit,
                                              [flop.cell for flop in flops])
    text, expected, timing = deck(path_case, point, flops, thresholds, corner, header_lines, netlists, scale)
    session = Session(label or f"path__{path_case.name}__{corner.name}__x{scale}", text, expected)
    print(f"reference: {path_case.name} at {corner.name}, the gate, {len(flops)} flops and the ladder in one "
          f"session (sections x{scale}, step {timing.step * 1e12:.3g} ps, {timing.stop * 1e9:.3g} ns)",
          file=out, flush=True)
    Runner(Path(folder), 1, out=out).run_many([session])
    deck_path = f"{session.folder}/deck.sp" if session.folder else session.label
    found = results(path_case, flops, session.values, thresholds, corner.vdd, corner.name, deck_path)
    found.cpu_seconds = session.cpu_seconds
    found.deck = deck_path
    return found


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

@dataclass
class Row:
    corner: str
    sink: str
    kind: str                  # "q" or "clock"
    pin: str
    edge: str                  # pass: the Q edge, or clock_fall
    model: float               # s
    reference: float           # s

    @property
    def error(self):
        return self.model - self.reference

    @property
    def ratio(self):
        """The error as a share of 10% of ngspice's arrival."""
        return abs(self.error) / (BOUND_SHARE * abs(self.reference))

    @property
    def percent(self):
        return self.error / abs(self.reference) * 100

    def describe(self):
        return (f"{self.corner} {self.sink}/{self.pin} {self.edge}: model {self.model * 1e12:.2f} ps, ngspice "
                f"{self.reference * 1e12:.2f} ps, error {self.error * 1e12:+.2f} ps ({self.percent:+.2f}%), "
                f"ratio {self.ratio:.3f}")


def compare(path_case, found, measured):
    """Rows of every Q arrival (both edges) and every clock pin arrival (each pass), model against ngspice."""
    rows = []
    for flop in path_case.flops:
        timing = found.flops[flop.sink]
        for edge in PASSES:
            rows.append(Row(found.corner, flop.sink, "q", flop.output, edge, timing.q[edge] * NS,
                            measured.q[edge][flop.sink].delay))
        for name in (*PASSES, CLOCK_FALL):
            clock_edge, _ = _pass_edges(name)
            rows.append(Row(found.corner, flop.sink, "clock", flop.clock, name, timing.clock[clock_edge][0] * NS,
                            measured.clock[name][flop.sink].delay))
    return rows


def outputs(rows):
    return [row for row in rows if row.kind == "q" and row.edge in PASSES]


def clocks(rows):
    """Clock pin rows of the rising edges, which time the Q arrivals."""
    return [row for row in rows if row.kind == "clock" and row.edge in PASSES]


def worst(rows):
    """The row of the largest ratio, the first one on a tie."""
    if not rows:
        raise PathError("no row to pick the worst of")
    return max(rows, key=lambda row: row.ratio)


def figures(rows):
    top, clock = worst(outputs(rows)), worst(clocks(rows))
    return {"worst_ratio": top.ratio, "worst_pct": abs(top.percent), "worst_ps": abs(top.error) * 1e12,
            "clock_worst_ratio": clock.ratio, "clock_worst_pct": abs(clock.percent),
            "clock_worst_ps": abs(clock.error) * 1e12}


def clock_share(rows, sink, edge):
    """The share of a Q arrival's error that its clock pin carries."""
    q = next(row for row in rows if row.sink == sink and row.kind == "q" and row.edge == edge)
    clock = next(row for row in rows if row.sink == sink and row.kind == "clock" and row.edge == edge)
    return clock.error / q.error if q.error else math.nan


# ---------------------------------------------------------------------------
# SDF of the model path
# ---------------------------------------------------------------------------

def sdf_path(path_case, found, top, state=None):
    """sdf.ClockPath of the model: the gate at its driving point's arrival, each wire to its clock pin, and each
    flop's table delay at its clock slew and Q load."""
    from .sdf import Arc, ClockPath, Sink, Wire
    case = path_case.case
    if state is None:
        _, _, state = reference.wiring(case)
    gate = Arc("driver", case.cell, case.related_pin, case.pin, found.gate["rise"], found.gate["fall"],
               condition=state.sdf_cond or None)
    sinks = []
    for flop in path_case.flops:
        timing = found.flops[flop.sink]
        wire = Wire(f"driver/{case.pin}", f"{flop.sink}/{flop.clock}",
                    timing.clock["rise"][0] - found.gate["rise"], timing.clock["fall"][0] - found.gate["fall"])
        arc = Arc(flop.sink, flop.cell, flop.clock, flop.output, timing.clock_to_q["rise"],
                  timing.clock_to_q["fall"], "posedge")
        sinks.append(Sink(wire, arc))
    return ClockPath(top, gate, sinks)


def model_arrivals(path_case, found):
    """{pin: {"rise", "fall"}} ns of the model path at the gate output, every clock pin and every Q."""
    case = path_case.case
    arrivals = {f"driver/{case.pin}": dict(found.gate)}
    for flop in path_case.flops:
        timing = found.flops[flop.sink]
        arrivals[f"{flop.sink}/{flop.clock}"] = {edge: timing.clock[edge][0] for edge in EDGES}
        arrivals[f"{flop.sink}/{flop.output}"] = dict(timing.q)
    return arrivals


def check_sdf(path_case, found, setup, sdf_file, liberty, tolerance=None):
    """OpenSTA times the path from the SDF and SPEF; every arrival must equal the SDF's sums and the model
    path's own arrival within `tolerance` (ns, 1 ps by default). Returns baseline.Run."""
    from . import sdf
    tolerance = sdf.TOLERANCE if tolerance is None else tolerance
    written = sdf_path(path_case, found, setup.top)
    result = sdf.check_arrivals(written, sdf_file, liberty, setup.verilog, setup.top, setup.spef, setup.clock,
                                path_case.case.slew, setup.loads, setup.ties, tolerance)
    if result.status == 0:
        timed = result.arrivals(sdf.CALCULATOR)
        result.problems += [f"model path: {problem}" for problem in
                            sdf.compare(model_arrivals(path_case, found), timed, tolerance)]
    return result


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def report(path_case, found, measured=None, out=None):
    """Per flop the model's clock and Q arrivals, beside ngspice's where it ran."""
    out = out or sys.stdout
    case = path_case.case
    print(f"{case.describe()} into {path_case.path} at {found.corner}, {path_case.q_load * 1e3:g} fF on every Q",
          file=out)
    for edge in EDGES:
        p = found.predictions[edge]
        print(f"clock {edge}: Ceff {p.ceff:.5g} pF of {p.total:.5g} pF, Rd {p.rd:.4g} kohm, GCLK at "
              f"{found.gate[edge] * 1e3:.2f} ps (table at Ceff {found.gate_table[edge] * 1e3:.2f} ps)", file=out)
    head = f"  {'sink':<6} {'CLK ps':>9} {'slew ps':>9} {'Q rise ps':>10} {'Q fall ps':>10}"
    if measured is not None:
        head += f"   {'ngspice CLK':>11} {'Q rise':>9} {'Q fall':>9}   {'error CLK':>9} {'Q rise':>8} {'Q fall':>8}"
    print(head, file=out)
    for flop in path_case.flops:
        timing = found.flops[flop.sink]
        arrival, slew = timing.clock["rise"]
        line = (f"  {flop.sink:<6} {arrival * 1e3:9.2f} {slew * 1e3:9.2f} {timing.q['rise'] * 1e3:10.2f} "
                f"{timing.q['fall'] * 1e3:10.2f}")
        if measured is not None:
            clock = measured.clock["rise"][flop.sink].delay / PS
            rise, fall = (measured.q[edge][flop.sink].delay / PS for edge in EDGES)
            line += (f"   {clock:11.2f} {rise:9.2f} {fall:9.2f}   {arrival * 1e3 - clock:+9.2f} "
                     f"{timing.q['rise'] * 1e3 - rise:+8.2f} {timing.q['fall'] * 1e3 - fall:+8.2f}")
        print(line, file=out)
    if measured is not None:
        rows = compare(path_case, found, measured)
        print(f"worst Q: {worst(outputs(rows)).describe()}", file=out)
        print(f"worst clock pin: {worst(clocks(rows)).describe()}", file=out)
        print(f"ngspice: {measured.cpu_seconds:.1f} CPU s, deck {measured.deck}", file=out)


def main(argv=None):
    import argparse
    from ..corners import HEADER_TABLE
    from ..kit.liberty import KitLiberty
    from ..kit.paths import Kit, KitError
    from ..liberty.ecsm import EcsmError
    from .bench import BenchError, model_module
    parser = argparse.ArgumentParser(prog="python -m uvula path",
                                     description="the timed clock path: the model and, with --reference, ngspice")
    parser.add_argument("path", nargs="?", default="trees/path_spine.toml", help="timed path (default: %(default)s)")
    parser.add_argument("--corner", default=HEADER_TABLE, help="corner (default: %(default)s)")
    parser.add_argument("--reference", action="store_true", help="run ngspice on the path too")
    parser.add_argument("--libraries", default=cases.LIBRARIES,
                        help="folder holding CORNER/uvula_ladder__CORNER.lib and CORNER/ecsm (default: %(default)s)")
    parser.add_argument("--folder", default="build/path", help="run folder of ngspice (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        model = model_module()
        corner = find_corner(args.corner)
        kit = Kit()
        thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
        path_case = read(args.path)
        built = trees(path_case, corner.name, args.libraries, kit)
        found = model_path(path_case, built, corner.name, args.libraries, thresholds, model)
        measured = None
        if args.reference:
            measured = run(path_case, built, corner.name, thresholds, Path(args.folder) / corner.name,
                           libraries=args.libraries, kit=kit)
    except (model.DriveError, BenchError, TreeError, KitError, EcsmError, SpiceError, OSError, ValueError) as error:
        print(f"path: error: {error}", file=sys.stderr)
        return 1
    report(path_case, found, measured)
    return 0


if __name__ == "__main__":
    sys.exit(main())
