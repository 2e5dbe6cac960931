# ---------------------------------------------------------------------------
# constraint.py: setup, hold, recovery, removal and pulse-width search
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..spice.session import Session, SpiceError
from . import decks
from .decks import common_fields, connections, side_sources
from .delay import FAST_SLEW_NS

PUSHOUT = 1.10            # violation_delay_degrade_pct of 10
GLITCH = 0.10             # share of the swing an output that should stand may move
TOLERANCE_PS = 0.25       # bracket width at which the search stops
MAX_RUNS = 20             # transients per point after the relaxed one
FIRST_RUNS = 24           # the same for a session's first point, which has no neighbour to start from
LOAD_PF = 0.002           # output load during constraint searches
START_WIDTH_NS = 0.04     # first bracket around the neighbouring point's result
FIRST_WIDTH_NS = 0.2      # first bracket of a session, around the scenario's guess


class ConstraintError(Exception):
    pass


@dataclass
class Scenario:
    """Stimulus and pass rule of one constraint point; times in ns, a corner at a + b * x."""
    waves: dict                       # node -> [(a, b, level)]
    relaxed: float                    # an offset at which the cell surely works
    x_min: float
    x_max: float
    guess: float
    tstop: float
    cross: tuple | None = None        # (output edge, reference node, reference edge, a, b) of its 50% time
    hold_until: tuple | None = None   # (a, b): the crossed output must then stay at its rail until here
    stay: tuple | None = None         # (level, (a, b), (a, b)): output stays at a rail in the window
    reach: tuple | None = None        # (level, (a, b), (a, b)): output reaches a rail in the window
    floor: bool = False               # a pulse that still works at x_min is limited by its own ramps
    notes: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# scenarios
# ---------------------------------------------------------------------------

def _ramp(a, b, duration, start_level, end_level):
    """Corners of a ramp whose 50% crossing lies at a + b * x."""
    return [(a - duration / 2, b, start_level), (a + duration / 2, b, end_level)]


def _window(spec, ramp):
    return 0.5 + 6.0 * spec.drive_kohm * LOAD_PF + 0.5 * ramp


@dataclass
class Frame:
    """Offset range and edge times shared by the setup and hold scenarios."""
    x_min: float
    x_max: float
    tc50: float
    tend: float


def _frame(spec, kind, r, cr, lead):
    span = r + cr + 0.5
    x_min, x_max = -span, 1.0 + span
    w = _window(spec, max(r, cr))
    tc50 = lead + x_max + cr + r / 2
    tend = tc50 + r / 2 + w + (x_max + cr + 0.5 if kind in ("hold", "removal") else 0.0)
    return Frame(x_min, x_max, tc50, tend)


def _setup_hold(f, r, cr, kind, guess, **rule):
    return Scenario(rule.pop("waves"), relaxed=1.0 + r + cr, x_min=f.x_min, x_max=f.x_max,
                    guess=guess if kind in ("setup", "recovery") else rule.pop("hold_guess", 0.0),
                    tstop=f.tend + 0.01, **rule)


def flop_data(spec, c, kind, table, r, cr, fast, state=None):
    """Setup or hold of a data pin against a rising clock; the flop stores the other level first."""
    clock, data = c.related_pin, c.pin
    rising = table == "rise_constraint"
    # a setup table's edge brings the captured level; a hold table's late edge must leave it alone
    captured = (1 if rising else 0) if kind == "setup" else (0 if rising else 1)
    other = 1 - captured
    f = _frame(spec, kind, r, cr, 1.3 + fast)
    waves = {clock: _stored_then_clocked(f.tc50, r, fast)}
    if kind == "setup":
        # edge 0 stores the other level, then the data moves x before the clock
        waves[data] = [(0, 0, other), *_ramp(f.tc50, -1, cr, other, captured)]
    else:
        # edge 0 stores the other level, the data then settles, and moves again x after the clock
        waves[data] = [(0, 0, other), (1.0, 0, other), (1.0 + fast, 0, captured), *_ramp(f.tc50, 1, cr, captured, other)]
    edge = "rise" if captured else "fall"
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=(edge, clock, "rise", f.tc50, 0),
                       hold_until=(f.tend, 0))


def _stored_then_clocked(tc50, r, fast):
    """Clock: a fast edge 0 that stores a level, then the measured edge at tc50."""
    return [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), (0.8, 0, 1), (0.8 + fast, 0, 0), *_ramp(tc50, 0, r, 0, 1)]


def flop_recovery(spec, c, kind, table, r, cr, fast, state=None):
    """Recovery or removal of an active-low clear against a rising clock, data high."""
    clock, clear = c.related_pin, c.pin
    f = _frame(spec, kind, r, cr, 0.5)
    waves = {clock: [(0, 0, 0), *_ramp(f.tc50, 0, r, 0, 1)]}
    if kind == "recovery":
        waves[clear] = [(0, 0, 0), *_ramp(f.tc50, -1, cr, 0, 1)]
        return _setup_hold(f, r, cr, kind, -0.1, waves=waves, cross=("rise", clock, "rise", f.tc50, 0),
                           hold_until=(f.tend, 0))
    waves[clear] = [(0, 0, 0), *_ramp(f.tc50, 1, cr, 0, 1)]
    return _setup_hold(f, r, cr, kind, -0.1, waves=waves, hold_guess=0.2, stay=(0, (f.tc50 - r / 2, 0), (f.tend, 0)))


def flop_clock_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest clock pulse after which the flop still captures a one."""
    clock, data = c.related_pin, c.data
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    tend = tc50 + x_max + r + w
    if table == "rise_constraint":
        # high pulse: the rising edge captures, the falling edge follows x later
        waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), (0.8, 0, 1), (0.8 + fast, 0, 0),
                         *_ramp(tc50, 0, r, 0, 1), *_ramp(tc50, 1, r, 1, 0)],
                 data: [(0, 0, 0), (1.0, 0, 0), (1.0 + fast, 0, 1)]}
        reference = (tc50, 0)
    else:
        # low pulse: the master must take the data while the clock is low
        waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), *_ramp(tc50, 0, r, 1, 0),
                         *_ramp(tc50, 1, r, 0, 1)],
                 data: [(0, 0, 0), (1.0, 0, 0), (1.0 + fast, 0, 1)]}
        reference = (tc50, 1)
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, tstop=tend + 0.01,
                    cross=("rise", clock, "rise", *reference), hold_until=(tend, 0), floor=True)


def flop_clear_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest low pulse of an active-low clear that still clears a stored one."""
    clear, clock, data = c.related_pin, c.clock, c.data
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    tend = tc50 + x_max + r + w
    waves = {clear: [(0, 0, 1), *_ramp(tc50, 0, r, 1, 0), *_ramp(tc50, 1, r, 0, 1)],
             clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), (0.8, 0, 1), (0.8 + fast, 0, 0)],
             data: [(0, 0, 1)]}
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, tstop=tend + 0.01,
                    cross=("fall", clear, "fall", tc50, 0), hold_until=(tend, 0), floor=True)


def gate_enable(spec, c, kind, table, r, cr, fast, state=None):
    """Setup or hold of a clock gate's enable against the rising clock."""
    clock, enable = c.related_pin, c.pin
    rising = table == "rise_constraint"
    span = r + cr + 0.5
    x_min, x_max = -span, 1.0 + span
    w = _window(spec, max(r, cr))
    tc50 = 0.5 + x_max + cr + r / 2
    high_until = tc50 + r / 2 + max(w, x_max + cr + 0.5)
    tend = high_until + r + 0.3
    waves = {clock: [(0, 0, 0), *_ramp(tc50, 0, r, 0, 1), (high_until, 0, 1), (high_until + r, 0, 0)]}
    sign = -1 if kind == "setup" else 1
    start = 0 if rising else 1
    waves[enable] = [(0, 0, start), *_ramp(tc50, sign, cr, start, 1 - start)]
    pulse = (kind == "setup") == rising
    common = dict(relaxed=1.0 + r + cr, x_min=x_min, x_max=x_max, guess=0.05 if kind == "setup" else 0.0,
                  tstop=tend + 0.01)
    if pulse:
        # the gated clock must rise with the clock and stay high through the high phase
        return Scenario(waves, cross=("rise", clock, "rise", tc50, 0), hold_until=(high_until, 0), **common)
    # no output edge is intended: any glitch over the high phase fails
    return Scenario(waves, stay=(0, (tc50 - r / 2, 0), (high_until + r / 2, 0)), **common)


def gate_clock_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest low clock pulse that the gated clock still follows, enable held on."""
    clock = c.related_pin
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.0 + r / 2
    tend = tc50 + x_max + r + w
    waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), *_ramp(tc50, 0, r, 1, 0),
                     *_ramp(tc50, 1, r, 0, 1)]}
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, tstop=tend + 0.01,
                    cross=("rise", clock, "rise", tc50, 1), hold_until=(tend, 0),
                    reach=(0, (tc50 - r / 2, 0), (tc50, 1)), floor=True)


def flop_select(spec, c, kind, table, r, cr, fast, state=None):
    """A pin that chooses which level the flop captures: a data enable, or a scan enable."""
    clock, select = c.related_pin, c.pin
    high, low = c.select_high, c.select_low        # what the select picks at each of its levels
    rising = table == "rise_constraint"
    captured = state["captured"]
    other = 1 - captured
    # the select's level at the measured edge, and the source that level picks
    at_edge = (1 if rising else 0) if kind == "setup" else (0 if rising else 1)
    picked, unpicked = (high, low) if at_edge else (low, high)
    levels = {picked: captured, unpicked: other}
    stays = picked == "state"
    stored = captured if stays else other
    f = _frame(spec, kind, r, cr, 1.3 + fast)
    tc50 = f.tc50
    waves = {clock: _stored_then_clocked(tc50, r, fast)}
    # edge 0 stores `stored` through whichever data pin the select can show it on
    setter = high if high != "state" else low
    start = 1 if setter == high else 0
    before = 0 if rising else 1
    sign = -1 if kind == "setup" else 1
    waves[select] = [(0, 0, start), (1.0, 0, start), (1.0 + fast, 0, before), *_ramp(tc50, sign, cr, before, 1 - before)]
    for pin in (high, low):
        if pin == "state":
            continue
        first = stored if pin == setter else levels.get(pin, other)
        waves[pin] = [(0, 0, first), (1.0, 0, first), (1.0 + fast, 0, levels.get(pin, other))]
    if stays:
        return _setup_hold(f, r, cr, kind, 0.05, waves=waves, stay=(captured, (tc50 - r / 2, 0), (f.tend, 0)))
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=("rise" if captured else "fall", clock, "rise", tc50, 0),
                       hold_until=(f.tend, 0))


def latch_data(spec, c, kind, table, r, cr, fast, state=None):
    """Setup or hold of a latch's data against the enable edge that closes it (an active-low enable rising)."""
    enable, data = c.related_pin, c.pin
    rising = table == "rise_constraint"
    captured = (1 if rising else 0) if kind == "setup" else (0 if rising else 1)
    other = 1 - captured
    f = _frame(spec, kind, r, cr, 0.8)
    waves = {enable: [(0, 0, 0), *_ramp(f.tc50, 0, r, 0, 1)]}
    if kind == "setup":
        # the open latch shows the other level, then the data moves x before the latch closes
        waves[data] = [(0, 0, other), *_ramp(f.tc50, -1, cr, other, captured)]
        edge = "rise" if captured else "fall"
        return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=(edge, data, edge, f.tc50, -1),
                           hold_until=(f.tend, 0))
    waves[data] = [(0, 0, captured), *_ramp(f.tc50, 1, cr, captured, other)]
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, stay=(captured, (f.tc50 - r / 2, 0), (f.tend, 0)))


def latch_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest open window of an active-low enable that still passes a new level to the output."""
    enable, data = c.related_pin, c.data
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    tend = tc50 + x_max + r + w
    waves = {enable: [(0, 0, 1), (0.3, 0, 1), (0.3 + fast, 0, 0), (0.8, 0, 0), (0.8 + fast, 0, 1),
                      *_ramp(tc50, 0, r, 1, 0), *_ramp(tc50, 1, r, 0, 1)],
             data: [(0, 0, 0), (1.0, 0, 0), (1.0 + fast, 0, 1)]}
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, tstop=tend + 0.01,
                    cross=("rise", enable, "fall", tc50, 0), hold_until=(tend, 0), floor=True)


SCENARIOS = {
    ("flop_data", "setup"): flop_data, ("flop_data", "hold"): flop_data,
    ("flop_clear", "recovery"): flop_recovery, ("flop_clear", "removal"): flop_recovery,
    ("flop_clock", "pulse"): flop_clock_pulse, ("flop_clear", "pulse"): flop_clear_pulse,
    ("gate_enable", "setup"): gate_enable, ("gate_enable", "hold"): gate_enable,
    ("gate_clock", "pulse"): gate_clock_pulse,
    ("flop_select", "setup"): flop_select, ("flop_select", "hold"): flop_select,
    ("latch_data", "setup"): latch_data, ("latch_data", "hold"): latch_data,
    ("latch_enable", "pulse"): latch_pulse,
}


def scenario(spec, c, table, related_slew, constrained_slew, thresholds, state=None):
    builder = SCENARIOS.get((c.scenario, c.kind))
    if builder is None:
        raise ConstraintError(f"{spec.path}: no scenario {c.scenario} for {c.kind}")
    r = thresholds.ramp_time(related_slew)
    cr = thresholds.ramp_time(constrained_slew) if constrained_slew is not None else r
    return builder(spec, c, c.kind, table, r, cr, thresholds.ramp_time(FAST_SLEW_NS), state=state)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def _time(a, b):
    """A time in seconds as a control-language expression of x."""
    if b == 0:
        return f"{a * 1e-9:.9e}"
    return f"{a * 1e-9:.9e} + {b:g} * x"


def _stimulus(s, vdd, measure_lines):
    lines = []
    for node, corners in s.waves.items():
        values = []
        for k, (a, b, level) in enumerate(corners):
            if b == 0:
                values.append(f"{a * 1e-9:.9e}")
            else:
                lines.append(f"  let t_{decks.node(node)}_{k} = {_time(a, b)}")
                values.append(f"$&t_{decks.node(node)}_{k}")
            values.append(f"{level * vdd:g}")
        lines.append(f"  alter @v{decks.node(node)}[pwl] = [ {' '.join(values)} ]")
    return "\n".join(lines + measure_lines)


def _extreme(level):
    return "max" if level == 0 else "min"


def _margin_of(name, level, vdd):
    """Margin of a rail the output must hold: positive while it moves less than the glitch limit."""
    if level == 0:
        return f"{GLITCH} - {name} / {vdd:g}"
    return f"{GLITCH} - ({vdd:g} - {name}) / {vdd:g}"


def point_blocks(s, thresholds, vdd, out, p, tmax):
    """The fields of one point: stimulus, relaxed run, measurements and margin."""
    half = {"rise": thresholds.output_rise / 100 * vdd, "fall": thresholds.output_fall / 100 * vdd}
    relaxed_measure, relaxed_keep, checks, measure, margin = [], [], [], [], []
    terms = []
    if s.cross:
        edge, reference, ref_edge, a, b = s.cross
        start = a + b * s.relaxed - 0.5
        low = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_upper_fall
        high = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_lower_fall
        vin = (thresholds.input_rise if ref_edge == "rise" else thresholds.input_fall) / 100 * vdd
        relaxed_measure += [
            f"meas tran {p}_d0 trig v({decks.node(reference)}) val={vin:.6g} {ref_edge}=1 td={start * 1e-9:.9e} "
            f"targ v({out}) val={half[edge]:.6g} {edge}=1 td={start * 1e-9:.9e}",
            f"meas tran {p}_tr0 trig v({out}) val={low / 100 * vdd:.6g} {edge}=1 td={start * 1e-9:.9e} "
            f"targ v({out}) val={high / 100 * vdd:.6g} {edge}=1 td={start * 1e-9:.9e}"]
        relaxed_keep += [f"let {p}_relaxed = {{$tp}}.{p}_d0", f"let tr0 = {{$tp}}.{p}_tr0"]
        checks += [f"  let tchk = {_time(a, b)} + {PUSHOUT} * {p}_relaxed"]
        measure += ["  meas tran vchk find v(" + out + ") at=$&tchk"]
        sign = "" if edge == "rise" else "-"
        margin += [f"  let m = {sign}(vchk_of - {half[edge]:.6g}) / {vdd:g}".replace("vchk_of", "{$tp}.vchk")]
        if s.hold_until:
            rail = 1 if edge == "rise" else 0
            checks += ["  let tlate = tchk + 2 * tr0", f"  let tuntil = {_time(*s.hold_until)}"]
            measure += [f"  meas tran vheld {_extreme(rail)} v({out}) from=$&tlate to=$&tuntil"]
            terms.append(_margin_of("{$tp}.vheld", rail, vdd))
    if s.stay:
        level, start, stop = s.stay
        checks += [f"  let tfrom = {_time(*start)}", f"  let tto = {_time(*stop)}"]
        measure += [f"  meas tran vstay {_extreme(level)} v({out}) from=$&tfrom to=$&tto"]
        if s.cross:
            terms.append(_margin_of("{$tp}.vstay", level, vdd))
        else:
            margin += [f"  let m = {_margin_of('{$tp}.vstay', level, vdd)}"]
            relaxed_measure += [f"meas tran {p}_r0 {_extreme(level)} v({out}) from="
                                f"{(start[0] + start[1] * s.relaxed) * 1e-9:.9e} to="
                                f"{(stop[0] + stop[1] * s.relaxed) * 1e-9:.9e}"]
            relaxed_keep += [f"let {p}_relaxed = {_margin_of('{$tp}.' + p + '_r0', level, vdd)}"]
    if s.reach:
        level, start, stop = s.reach
        checks += [f"  let tfrom2 = {_time(*start)}", f"  let tto2 = {_time(*stop)}"]
        measure += [f"  meas tran vreach {'min' if level == 0 else 'max'} v({out}) from=$&tfrom2 to=$&tto2"]
        terms.append(f"{GLITCH} - {{$tp}}.vreach / {vdd:g}" if level == 0 else
                     f"{GLITCH} - ({vdd:g} - {{$tp}}.vreach) / {vdd:g}")
    # a guard term only counts where it fails, so that m keeps the slope of the main rule
    for k, term in enumerate(terms):
        margin += [f"  let m{k} = {term}", f"  if (m{k} < 0) & (m{k} < m)", f"    let m = m{k}", "  end"]
    if not margin:
        raise ConstraintError("a scenario needs a cross or a stay rule")
    # the relaxed run measures before any check time is known
    relaxed_stimulus = _stimulus(s, vdd, []).replace("\n  ", "\n").removeprefix("  ")
    return {
        "p": p,
        "relaxed": f"{s.relaxed * 1e-9:.9e}",
        "stimulus": _stimulus(s, vdd, checks),
        "relaxed_stimulus": relaxed_stimulus,
        "relaxed_measure": "\n".join(relaxed_measure),
        "relaxed_keep": "\n".join(relaxed_keep),
        "simulate": "\n".join([f"  tran {tmax * 1e-9:.4e} {s.tstop * 1e-9:.9e} 0 {tmax * 1e-9:.4e}", *measure,
                                "  set tp = $curplot", "  setplot const"]),
        "discard": "  destroy $tp",
        "margin": "\n".join(margin),
        "x_min": f"{s.x_min * 1e-9:.9e}", "x_max": f"{s.x_max * 1e-9:.9e}",
        "tstop": f"{s.tstop * 1e-9:.9e}", "tmax": f"{tmax * 1e-9:.4e}",
        "start_width": f"{START_WIDTH_NS * 1e-9:.4e}", "first_width": f"{FIRST_WIDTH_NS * 1e-9:.4e}",
    }


# ---------------------------------------------------------------------------
# sessions
# ---------------------------------------------------------------------------

def _describe(state):
    return " ".join(f"{k}={v}" for k, v in sorted(state.items()))


@dataclass
class Point:
    related: float                  # ns
    constrained: float | None       # ns; None for a pulse width


def table_session(spec, c, table, corner, kit, thresholds, points, label, models=None, netlist=None, state=None):
    """One session searching each point of one constraint table in turn.

    `models` and `netlist` replace the kit's model library and cell netlist, as a bench run by signoff needs."""
    state = state if state is not None else c.states[0]
    where = f"{spec.cell} {c.name} {table}" + (f" ({_describe(state)})" if state else "")
    scenarios = [scenario(spec, c, table, p.related, p.constrained, thresholds, state) for p in points]
    levels = {**c.side, **{k: v for k, v in state.items() if k != "captured"}}
    nodes = list(scenarios[0].waves)
    out = decks.node(c.output)
    common = common_fields(spec, corner, kit, c.related_pin)
    common.update({
        "table": f"{c.name} {table}",
        "models": models if models is not None else f'.lib "{kit.models}" {corner.process}',
        **({"netlist": netlist, "connections": connections(spec, decks.subckt_ports(netlist, spec.cell))}
           if netlist is not None else {}),
        "sources": "\n".join([f"v{decks.node(n)} {decks.node(n)} 0 pwl(0 0 1 0)" for n in nodes]
                             + [side_sources(spec, set(nodes), levels, corner.vdd, where)]),
        "out": out, "cload": f"{LOAD_PF * 1e-12:.4e}",
        "saved": " ".join(f"v({decks.node(n)})" for n in [*nodes, c.output]),
        "first_guess": f"{scenarios[0].guess * 1e-9:.6e}",
        "tolerance": f"{TOLERANCE_PS * 1e-12:.3e}", "max_runs": str(MAX_RUNS), "first_runs": str(FIRST_RUNS),
    })
    blocks, expected = [], {}
    for k, (point, s) in enumerate(zip(points, scenarios)):
        shortest = min(thresholds.ramp_time(point.related), thresholds.ramp_time(point.constrained or point.related))
        tmax = min(10e-3, max(5e-3, shortest / 20))
        blocks.append(point_blocks(s, thresholds, corner.vdd, out, f"p{k}", tmax))
        context = (f"{where} at {corner.name}, related slew {point.related:g} ns"
                   + (f", constrained slew {point.constrained:g} ns" if point.constrained is not None else ""))
        for name in ("value", "width", "runs", "phase", "relaxed"):
            expected[f"p{k}_{name}"] = context
    deck = decks.expand(decks.template("constraint"), common, blocks, where)
    session = Session(label, deck, expected)
    session.points = list(points)
    session.scenarios = scenarios
    return session


def table_values(spec, c, table, session):
    """Searched value in ns per point; an unresolved search or any ngspice error stops the job."""
    log = session.folder / "ngspice.log" if session.folder else None
    if log is not None and log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if line.lower().startswith("error") or "error:" in line.lower():
                raise SpiceError(f"{spec.cell} {c.name} {table}: ngspice reported '{line.strip()}' "
                                 f"(deck {session.folder}/deck.sp)")
    results = {}
    for k, (point, s) in enumerate(zip(session.points, session.scenarios)):
        values = {name: session.values[f"p{k}_{name}"] for name in ("value", "width", "runs", "phase", "relaxed")}
        where = (f"{spec.cell} {c.name} {table} at related slew {point.related:g} ns"
                 + (f", constrained slew {point.constrained:g} ns" if point.constrained is not None else "")
                 + f" (deck {session.folder}/deck.sp)")
        if values["relaxed"] <= 0 and not s.cross:
            raise SpiceError(f"{where}: the cell fails even at the relaxed offset")
        value = values["value"] * 1e9
        resolved = values["phase"] == 2 and values["width"] <= TOLERANCE_PS * 1e-12 * 1.0001
        at_floor = s.floor and values["phase"] == 3 and value <= s.x_min + 1e-6
        if not (resolved or at_floor):
            raise SpiceError(f"{where}: search unresolved after {values['runs']:.0f} transients "
                             f"(bracket {values['width'] * 1e12:.3g} ps wide at {value:.4g} ns)")
        results[(point.related, point.constrained)] = {table: value}
    return results



# ---------------------------------------------------------------------------
# one table, refined
# ---------------------------------------------------------------------------

CHUNK = 40               # points per session; each point starts from the one before it
ONE_AXIS = (0.0, 1.0)    # stand-in second axis of a pulse-width table


@dataclass
class Unresolved:
    """A constraint table whose search did not close; it is left out of the library and listed."""
    cell: str
    constraint: object
    table: str
    reason: str


@dataclass
class ConstraintResult:
    cell: str
    constraint: object
    table: str
    index_1: list
    index_2: list | None              # None for a pulse width
    values: object                    # ns, [related][constrained], or one row for a pulse width
    refinement: dict = field(default_factory=dict)


def snake(points):
    """Points row by row, every other row reversed, so that each starts near the one before it."""
    rows = {}
    for related, constrained in points:
        rows.setdefault(related, []).append(constrained)
    ordered = []
    for k, related in enumerate(sorted(rows)):
        column = sorted(rows[related], key=lambda c: -1.0 if c is None else c)
        ordered += [(related, c) for c in (column[::-1] if k % 2 else column)]
    return ordered


def constraint_flow(spec, c, table, corner, kit, thresholds, index_1, index_2, runner):
    """Searches one constraint table on the kit's grid, then refines it like a delay table."""
    from .refine import refine     # refine imports the table lookup, which imports nothing of ours

    base = f"{corner.name}__{spec.short}__{c.name}__{table}"
    one_axis = index_2 is None
    numbers = iter(range(10_000))

    searched = {}     # a pulse width's stand-in axis maps many points onto one search

    def simulate(points):
        wanted = snake({(s, None if one_axis else load) for s, load in points} - set(searched))
        sessions = []
        for state in c.states:
            for start in range(0, len(wanted), CHUNK):
                chunk = [Point(*p) for p in wanted[start:start + CHUNK]]
                sessions.append(table_session(spec, c, table, corner, kit, thresholds, chunk,
                                              f"{base}__{next(numbers)}", state=state))
        if sessions:
            runner.run_many(sessions)
        # every state must be served, so the largest requirement is written
        found = {}
        for session in sessions:
            for point, value in table_values(spec, c, table, session).items():
                if point not in found or value[table] > found[point][table]:
                    found[point] = value
        searched.update(found)
        return {p: searched[(p[0], None if one_axis else p[1])] for p in points}

    refined = refine(index_1, ONE_AXIS if one_axis else index_2, simulate, [table])
    values = refined.table(table)
    result = ConstraintResult(spec.cell, c, table, refined.index_1, None if one_axis else refined.index_2,
                              values[:, 0] if one_axis else values)
    result.refinement = {
        "kit_points": [len(index_1), 0 if one_axis else len(index_2)],
        "points": [len(refined.index_1), 0 if one_axis else len(refined.index_2)],
        "added_related": refined.added_1, "added_constrained": [] if one_axis else refined.added_2,
        "passed": refined.passed,
        "worst": {t: {"ratio": m.ratio, "error_ps": m.error_ns * 1e3, "related": m.point[0],
                      "constrained": None if one_axis else m.point[1]} for t, m in refined.worst.items()},
    }
    return result
