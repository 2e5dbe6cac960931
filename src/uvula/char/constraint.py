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
LOAD_PF = 0.002           # output load during constraint searches

# search
TOLERANCE_PS   = 0.25     # bracket width under which the search stops
PAST_PS        = 0.12     # Newton and secant steps land this far past the predicted root
EDGE_RUNS      = 20       # transients per point after the relaxed one, with an intended output edge
STAY_RUNS      = 24       # the same with no intended output edge
FIRST_RUNS     = 24       # the same for a session's first point, which has no neighbour to start from
EDGE_STEP_NS   = 0.02     # first widening step from the neighbour's value, then twice as long each
STAY_HALF_NS   = 0.002    # bracket either side of the predicted value where no edge is intended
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
    """Setup or hold of a data pin against a rising clock."""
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
        edge = "rise" if captured else "fall"
        return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=(edge, clock, "rise", f.tc50, 0),
                           hold_until=(f.tend, 0))
    if (state or {}).get("stored") == "other":
        # edge 0 stores the other level, the data then settles, and moves again x after the clock
        waves[data] = [(0, 0, other), (1.0, 0, other), (1.0 + fast, 0, captured),
                       *_ramp(f.tc50, 1, cr, captured, other)]
        edge = "rise" if captured else "fall"
        return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=(edge, clock, "rise", f.tc50, 0),
                           hold_until=(f.tend, 0))
    # the flop already holds the level the clock takes, so no output edge is intended, and the
    # data moves away x after the clock; any glitch on the output fails
    waves[data] = [(0, 0, captured), *_ramp(f.tc50, 1, cr, captured, other)]
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, stay=(captured, (f.tc50 - r / 2, 0), (f.tend, 0)))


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
    """Shortest clock pulse after which the flop still captures a new level (a one unless the state says 0)."""
    clock, data = c.related_pin, c.data
    captured = (state or {}).get("captured", 1)
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    tend = tc50 + x_max + r + w
    # edge 0 stores the other level, then the data moves to the captured one
    moves = [(0, 0, 1 - captured), (1.0, 0, 1 - captured), (1.0 + fast, 0, captured)]
    if table == "rise_constraint":
        # high pulse: the rising edge captures, the falling edge follows x later
        waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), (0.8, 0, 1), (0.8 + fast, 0, 0),
                         *_ramp(tc50, 0, r, 0, 1), *_ramp(tc50, 1, r, 1, 0)],
                 data: moves}
        reference = (tc50, 0)
    else:
        # low pulse: the master must take the data while the clock is low
        waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), *_ramp(tc50, 0, r, 1, 0),
                         *_ramp(tc50, 1, r, 0, 1)],
                 data: moves}
        reference = (tc50, 1)
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, tstop=tend + 0.01,
                    cross=("rise" if captured else "fall", clock, "rise", *reference), hold_until=(tend, 0),
                    floor=True)


def flop_clear_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest low pulse of an active-low clear that still clears a stored one."""
    clear, clock, data = c.related_pin, c.clock, c.data
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    tend = tc50 + x_max + r + w
    # a fast clock edge stores the one; the clock then stays high or returns low, as the state says
    high = (state or {}).get("clock", 0)
    clocked = [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1)] + ([] if high else [(0.8, 0, 1), (0.8 + fast, 0, 0)])
    waves = {clear: [(0, 0, 1), *_ramp(tc50, 0, r, 1, 0), *_ramp(tc50, 1, r, 0, 1)],
             clock: clocked,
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
    """Shortest low clock pulse after which the gated clock follows the clock, enable on.

    With the enable held on, the latch already shows it and GCLK falls with the clock. With a late
    enable, the latch closed on a low enable, so GCLK stayed low through the high phase, and the
    enable rose after it closed; the low pulse must then open the latch long enough to pass it."""
    clock = c.related_pin
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.0 + r / 2
    tend = tc50 + x_max + r + w
    waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), *_ramp(tc50, 0, r, 1, 0),
                     *_ramp(tc50, 1, r, 0, 1)]}
    if (state or {}).get("enable") == "late":
        enable = next((pin for pin, level in c.side.items() if level == 1), None)
        if enable is None:
            raise ConstraintError(f"{spec.path}: {c.name} holds no enable pin at 1 to raise late")
        waves[enable] = [(0, 0, 0), (0.6, 0, 0), (0.6 + fast, 0, 1)]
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
    # a hold, like a select that keeps the state, intends no output edge, except where the select
    # moves on to keep the state: a stored level equal to the captured one could then never fail
    stays = picked == "state" or (kind == "hold" and unpicked != "state"
                                  and (state or {}).get("stored") != "other")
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
    captured = (state or {}).get("captured", 1)
    waves = {enable: [(0, 0, 1), (0.3, 0, 1), (0.3 + fast, 0, 0), (0.8, 0, 0), (0.8 + fast, 0, 1),
                      *_ramp(tc50, 0, r, 1, 0), *_ramp(tc50, 1, r, 0, 1)],
             data: [(0, 0, 1 - captured), (1.0, 0, 1 - captured), (1.0 + fast, 0, captured)]}
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, tstop=tend + 0.01,
                    cross=("rise" if captured else "fall", enable, "fall", tc50, 0), hold_until=(tend, 0),
                    floor=True)


# states searched beside the specification's own for each table, the largest requirement written:
# a hold from either stored level, a pulse that captures either level or clears under either clock,
# and a clock gate's low pulse with its enable held or raised late
STORED   = [{"stored": "captured"}, {"stored": "other"}]
EXTRA    = {
    ("flop_data", "hold"):     STORED,
    ("flop_select", "hold"):   STORED,
    ("flop_clock", "pulse"):   [{"captured": 1}, {"captured": 0}],
    ("flop_clear", "pulse"):   [{"clock": 0}, {"clock": 1}],
    ("latch_enable", "pulse"): [{"captured": 1}, {"captured": 0}],
    ("gate_clock", "pulse"):   [{"enable": "held"}, {"enable": "late"}],
}


def search_states(c):
    """Every state one constraint table is searched in."""
    extra = EXTRA.get((c.scenario, c.kind))
    # a select that keeps the state fixes what is stored, so there is no second level to try
    if extra is None or (c.scenario == "flop_select" and "state" in (c.select_high, c.select_low)):
        return [dict(state) for state in c.states]
    return [{**state, **more} for state in c.states for more in extra]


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
        return f"{a * 1e-9:.17g}"
    return f"{a * 1e-9:.17g} + {b:g} * x"


def _stimulus(s, vdd, measure_lines):
    # Hand corner times to ngspice as a vector at full precision. A corner rounded to 10 digits can
    # land 1e-19 s after one of the simulator's own time points, and the transient then stops with
    # "timestep too small". A time substituted as $&name keeps only 6 digits.
    lines = []
    for node, corners in s.waves.items():
        name = f"w_{decks.node(node)}"
        values, moving = [], []
        for k, (a, b, level) in enumerate(corners):
            if b == 0:
                values.append(f"{a * 1e-9:.17g}")
            else:
                values.append("0")
                moving.append(f"  let {name}[{2 * k}] = {_time(a, b)}")
            values.append(f"{level * vdd:g}")
        lines += [f"  compose {name} values {' '.join(values)}", *moving,
                  f"  alter @v{decks.node(node)}[pwl] = {name}"]
    return "\n".join(lines + measure_lines)


def _extreme(level):
    return "max" if level == 0 else "min"


def _margin_of(name, level, vdd):
    """Margin of a rail the output must hold: positive while it moves less than the glitch limit."""
    if level == 0:
        return f"{GLITCH} - {name} / {vdd:g}"
    return f"{GLITCH} - ({vdd:g} - {name}) / {vdd:g}"


def search_fields(edge, trend=0.0):
    """Search settings of one point; `trend` extrapolates from the two points before it along a table line."""
    if edge:
        step, grow, half, most = EDGE_STEP_NS, 2, 0.0, EDGE_RUNS
        first_step = FIRST_WIDTH_NS
    else:
        # the bracket doubles outward, so each widening step is twice the width before it
        step, grow, half, most = 4 * STAY_HALF_NS, 2, STAY_HALF_NS, STAY_RUNS
        first_step = 2 * FIRST_WIDTH_NS
    return {
        "edge": "1" if edge else "0", "trend": f"{0.0 if edge else trend:.6g}",
        "past": f"{PAST_PS * 1e-12:.4e}", "half": f"{half * 1e-9:.4e}", "step": f"{step * 1e-9:.4e}",
        "grow": str(grow), "max_runs": str(most),
        "first_half": f"{FIRST_WIDTH_NS / 2 * 1e-9:.4e}", "first_step": f"{first_step * 1e-9:.4e}",
        "first_runs": str(FIRST_RUNS),
    }


def session_fields(guess):
    """Search fields shared by every point of a session."""
    # bisection from a 4 ps bracket lands on exactly 0.25 ps, which rounding must not pass as under it
    return {"first_guess": f"{guess * 1e-9:.6e}", "tolerance": f"{TOLERANCE_PS * 1e-12 * (1 - 1e-6):.9e}"}


def run_limit(s, first):
    """The transient count at which the search of a point gives up."""
    return FIRST_RUNS if first else EDGE_RUNS if s.cross else STAY_RUNS


def point_blocks(s, thresholds, vdd, out, p, tmax, trend=0.0, predict=None):
    """The fields of one point: stimulus, relaxed run, measurements, margin and search settings.

    `predict` (ns) is the value interpolated between searched points on either side of this one,
    which replaces the neighbour's value as the start."""
    half = {"rise": thresholds.output_rise / 100 * vdd, "fall": thresholds.output_fall / 100 * vdd}
    relaxed_measure, relaxed_keep, checks, measure, margin = [], [], [], [], []
    terms = []
    if s.cross:
        edge, reference, ref_edge, a, b = s.cross
        start = a + b * s.relaxed - 0.5
        low = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_upper_fall
        high = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_lower_fall
        vin = (thresholds.input_rise if ref_edge == "rise" else thresholds.input_fall) / 100 * vdd
        delay = (f"trig v({decks.node(reference)}) val={vin:.6g} {ref_edge}=1 td=TD "
                 f"targ v({out}) val={half[edge]:.6g} {edge}=1 td=TD")
        relaxed_measure += [
            f"meas tran {p}_d0 {delay.replace('TD', f'{start * 1e-9:.9e}')}",
            f"meas tran {p}_tr0 trig v({out}) val={low / 100 * vdd:.6g} {edge}=1 td={start * 1e-9:.9e} "
            f"targ v({out}) val={high / 100 * vdd:.6g} {edge}=1 td={start * 1e-9:.9e}"]
        relaxed_keep += [f"let {p}_relaxed = {{$tp}}.{p}_d0", f"let tr0 = {{$tp}}.{p}_tr0"]
        checks += [f"  let tref = {_time(a, b)}", "  let tseek = tref - 0.5e-9",
                   f"  let tchk = tref + {PUSHOUT} * {p}_relaxed"]
        # an output that never crosses is given the end of the window as its delay; an output
        # already past its threshold when the search window opens (a clock gate's GCLK still high
        # from the pulse before) must first come back, and only a crossing after that counts
        beyond, before = (">", "<") if edge == "rise" else ("<", ">")
        peak, trough = ("max", "min") if edge == "rise" else ("min", "max")
        other = "fall" if edge == "rise" else "rise"
        level, end = f"{half[edge]:.6g}", f"{s.tstop * 1e-9:.9e}"
        measure += [f"  meas tran vstart find v({out}) at=$&tseek",
                    "  let tfrom3 = tseek",
                    "  let open = 1",
                    f"  if vstart {beyond} {level}",
                    f"    meas tran vback {trough} v({out}) from=$&tseek to={end}",
                    "    let open = 0",
                    f"    if vback {before} {level}",
                    f"      meas tran tback when v({out})={level} {other}=1 td=$&tseek",
                    "      let tfrom3 = tback",
                    "      let open = 1",
                    "    end",
                    "  end",
                    f"  let dly = {end} - tref",
                    "  let nocross = 1",
                    "  if open = 1",
                    f"    meas tran vpeak {peak} v({out}) from=$&tfrom3 to={end}",
                    f"    if vpeak {beyond} {level}",
                    f"      meas tran dq trig v({decks.node(reference)}) val={vin:.6g} {ref_edge}=1 td=$&tseek "
                    f"targ v({out}) val={level} {edge}=1 td=$&tfrom3",
                    "      let dly = dq",
                    "      let nocross = 0",
                    "    end",
                    "  end"]
        margin += [f"  let m = {PUSHOUT} * {p}_relaxed - {{$tp}}.dly", "  let sat = {$tp}.nocross"]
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
    # a guard term only counts where it fails, and its margin then says no more than fail
    for k, term in enumerate(terms):
        margin += [f"  let m{k} = {term}", f"  if (m{k} < 0) & (m{k} < m)", f"    let m = m{k}", "    let sat = 1",
                   "  end"]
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
        **search_fields(s.cross is not None, trend),
        "predict": _predict_lines(s, predict),
    }


def _predict_lines(s, predict):
    if predict is None:
        return "* no prediction: start from the neighbour"
    fields = search_fields(s.cross is not None)
    start = min(max(predict, s.x_min), s.x_max)
    return "\n".join([f"let x0 = {start * 1e-9:.9e}", f"let half = {fields['half']}", f"let wid = {fields['step']}"])


# ---------------------------------------------------------------------------
# sessions
# ---------------------------------------------------------------------------

def _describe(state):
    return " ".join(f"{k}={v}" for k, v in sorted(state.items()))


@dataclass
class Point:
    related: float                  # ns
    constrained: float | None       # ns; None for a pulse width


def line_trend(points, k):
    """Share of the step from point k-2 to k-1 that carries on to point k, where all three lie on one table line."""
    if k < 2:
        return 0.0
    a, b, c = points[k - 2], points[k - 1], points[k]
    if a.related == b.related == c.related:
        coords = (a.constrained, b.constrained, c.constrained)
    elif a.constrained == b.constrained == c.constrained:
        coords = (a.related, b.related, c.related)
    else:
        return 0.0
    if None in coords or coords[1] == coords[0]:
        return 0.0
    return (coords[2] - coords[1]) / (coords[1] - coords[0])


def table_session(spec, c, table, corner, kit, thresholds, points, label, models=None, netlist=None, state=None,
                  guesses=None):
    """One session searching each point of one constraint table in turn; `guesses` holds a predicted value
    in ns, or None, per point.

    `models` and `netlist` replace the kit's model library and cell netlist, as a bench run by signoff needs."""
    state = state if state is not None else c.states[0]
    where = f"{spec.cell} {c.name} {table}" + (f" ({_describe(state)})" if state else "")
    scenarios = [scenario(spec, c, table, p.related, p.constrained, thresholds, state) for p in points]
    levels = {**c.side, **{k: v for k, v in state.items() if k in spec.pins}}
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
        **session_fields(scenarios[0].guess),
    })
    blocks, expected = [], {}
    for k, (point, s) in enumerate(zip(points, scenarios)):
        shortest = min(thresholds.ramp_time(point.related), thresholds.ramp_time(point.constrained or point.related))
        tmax = min(10e-3, max(5e-3, shortest / 20))
        blocks.append(point_blocks(s, thresholds, corner.vdd, out, f"p{k}", tmax, line_trend(points, k),
                                   None if guesses is None else guesses[k]))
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
        resolved = values["phase"] == 2 and values["width"] < TOLERANCE_PS * 1e-12
        at_floor = s.floor and values["phase"] == 3 and value <= s.x_min + 1e-6
        if not (resolved or at_floor):
            limit = run_limit(s, k == 0)
            why = (f"its count limit of {limit}" if values["runs"] >= limit else
                   "the end of its offset range")
            found = (f"bracket {values['width'] * 1e12:.3g} ps wide at {value:.4g} ns" if values["phase"] == 2 else
                     f"passing at {value:.4g} ns, no failing offset found" if values["phase"] == 3 else
                     "no passing offset found")
            raise SpiceError(f"{where}: search unresolved after {values['runs']:.0f} transients, "
                             f"at {why} ({found})")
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


def between(known, point):
    """A value for `point` interpolated from the nearest searched points on either side of it along
    one table line, the closer pair of the two lines; None where no line holds such a pair."""
    related, constrained = point
    pairs = []
    lines = [(related, [(b, v) for (a, b), v in known.items() if a == related and b is not None], constrained)]
    if constrained is not None:
        lines.append((constrained, [(a, v) for (a, b), v in known.items() if b == constrained], related))
    else:
        lines = [(None, [(a, v) for (a, b), v in known.items()], related)]
    for _, line, at in lines:
        below = [(x, v) for x, v in line if x < at]
        above = [(x, v) for x, v in line if x > at]
        if below and above:
            (x0, v0), (x1, v1) = max(below), min(above)
            pairs.append((x1 - x0, v0 + (v1 - v0) * (at - x0) / (x1 - x0)))
    if not pairs:
        return None
    return min(pairs)[1]


def constraint_flow(spec, c, table, corner, kit, thresholds, index_1, index_2, runner, fixed=False):
    """Searches one constraint table on the kit's grid, then refines it like a delay table.

    With `fixed` the grid is taken as given (the committed library's) and searched without refinement."""
    # refine imports the table lookup, which imports nothing of ours
    from .breakpoint import place, ramp_floor
    from .refine import refine

    base = f"{corner.name}__{spec.short}__{c.name}__{table}"
    one_axis = index_2 is None
    numbers = iter(range(10_000))

    searched = {}     # a pulse width's stand-in axis maps many points onto one search
    states = search_states(c)
    by_state = [{} for _ in states]
    transients = {"edge": [], "none": []}   # per searched point and state, after the relaxed run

    def simulate(points):
        wanted = snake({(s, None if one_axis else load) for s, load in points} - set(searched))
        sessions = []
        for k, state in enumerate(states):
            for start in range(0, len(wanted), CHUNK):
                chunk = [Point(*p) for p in wanted[start:start + CHUNK]]
                guesses = [between(by_state[k], (p.related, p.constrained)) for p in chunk]
                session = table_session(spec, c, table, corner, kit, thresholds, chunk, f"{base}__{next(numbers)}",
                                        state=state, guesses=guesses)
                session.state_number = k
                sessions.append(session)
        if sessions:
            runner.run_many(sessions)
        # every state must be served, so the largest requirement is written
        found = {}
        for session in sessions:
            kind = "edge" if session.scenarios[0].cross is not None else "none"
            transients[kind].extend(int(session.values[f"p{k}_runs"]) for k in range(len(session.points)))
            for point, value in table_values(spec, c, table, session).items():
                by_state[session.state_number][point] = value[table]
                if point not in found or value[table] > found[point][table]:
                    found[point] = value
        searched.update(found)
        return {p: searched[(p[0], None if one_axis else p[1])] for p in points}

    # pulse-width floor breakpoint
    slews = sorted(float(s) for s in index_1)
    breakpoint = None
    if c.kind == "pulse" and fixed:
        breakpoint = {"slew": None, "why": "fixed grid, which holds any breakpoint already"}
    elif c.kind == "pulse":
        share = 1.0 / thresholds.ramp_time(1.0)
        first = scenario(spec, c, table, slews[0], None, thresholds, c.states[0])
        if not first.floor or abs(first.x_min - ramp_floor(slews[0], share)) > 1e-9:
            raise ConstraintError(f"{spec.cell} {c.name} {table}: the scenario's shortest pulse is not its "
                                  "ramp floor, so no breakpoint can be placed")
        found = place(slews, simulate, table, ONE_AXIS[0], share=share)
        if found.slew is not None:
            slews = sorted(slews + [found.slew])
        breakpoint = found.record()

    refined = refine(slews, ONE_AXIS if one_axis else index_2, simulate, [table], fixed=fixed)
    values = refined.table(table)
    result = ConstraintResult(spec.cell, c, table, refined.index_1, None if one_axis else refined.index_2,
                              values[:, 0] if one_axis else values)
    result.refinement = {
        "kit_points": [len(index_1), 0 if one_axis else len(index_2)],
        "points": [len(refined.index_1), 0 if one_axis else len(refined.index_2)],
        "added_related": refined.added_1, "added_constrained": [] if one_axis else refined.added_2,
        "fixed": refined.fixed,
        "passed": refined.passed,
        "states": [_describe(state) for state in states],
        "transients": transients,
        "worst": {t: {"ratio": m.ratio, "error_ps": m.error_ns * 1e3, "related": m.point[0],
                      "constrained": None if one_axis else m.point[1]} for t, m in refined.worst.items()},
    }
    if breakpoint is not None:
        result.refinement["breakpoint"] = breakpoint
    return result
