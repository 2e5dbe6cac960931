# ---------------------------------------------------------------------------
# constraint.py: setup, hold, recovery, removal and pulse-width search
# ---------------------------------------------------------------------------

import math
import threading
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from ..spice.session import Session, SpiceError, parse_output
from . import decks
from .decks import common_fields, connections, side_sources
from .spec import SpecError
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

# stored state
LEAD_NS        = 0.2      # a run starts this long before its first edge, from the stored state
STATE_STEP_NS  = 5e-3     # largest step of a settling run and of the stored-state check
DECIDED        = "decided"   # a window that ends where the run ends: its last input edge plus the settle window
BAND_NS        = 1.0      # state times of the points of one session lie within this


class ConstraintError(Exception):
    pass


@dataclass
class Scenario:
    """Stimulus and pass rule of one constraint point; times in ns, a corner at a + b * x.

    Corners up to `stored_by` set the stored state and never move with x. A search run starts from
    that state a little before the first corner after it, and ends `window` after the last corner."""
    waves: dict                       # node -> [(a, b, level)]
    relaxed: float                    # an offset at which the cell surely works
    x_min: float
    x_max: float
    guess: float
    window: float                     # the output's settle window after the last input edge
    stored_by: float                  # corners up to here set the stored state
    stored_output: int                # the output's level in the stored state
    cross: tuple | None = None        # (output edge, reference node, reference edge, a, b) of its 50% time
    hold_until: tuple | str | None = None   # (a, b) or DECIDED: the crossed output then stays at its rail
    stay: tuple | None = None         # (level, start, stop): output stays at a rail in the window
    reach: tuple | None = None        # (level, (a, b), (a, b)): output reaches a rail in the window
    floor: bool = False               # a pulse that still works at x_min is limited by its own ramps
    before_reference: int | None = None   # the output's level just before the reference edge, if not stored_output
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
    window: float


def _frame(spec, kind, r, cr, lead):
    span = r + cr + 0.5
    x_min, x_max = -span, 1.0 + span
    w = _window(spec, max(r, cr))
    tc50 = lead + x_max + cr + r / 2
    return Frame(x_min, x_max, tc50, w)


def _setup_hold(f, r, cr, kind, guess, **rule):
    return Scenario(rule.pop("waves"), relaxed=1.0 + r + cr, x_min=f.x_min, x_max=f.x_max,
                    guess=guess if kind in ("setup", "recovery") else rule.pop("hold_guess", 0.0),
                    window=f.window, **rule)


def _stored_by(fast):
    """End of the clock pulse that stores a level and of the data move after it."""
    return 1.0 + fast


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
                           hold_until=DECIDED, stored_by=_stored_by(fast), stored_output=other)
    if (state or {}).get("stored") == "other":
        # edge 0 stores the other level, the data then settles, and moves again x after the clock
        waves[data] = [(0, 0, other), (1.0, 0, other), (1.0 + fast, 0, captured),
                       *_ramp(f.tc50, 1, cr, captured, other)]
        edge = "rise" if captured else "fall"
        return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=(edge, clock, "rise", f.tc50, 0),
                           hold_until=DECIDED, stored_by=_stored_by(fast), stored_output=other)
    # the flop already holds the level the clock takes, so no output edge is intended, and the
    # data moves away x after the clock; any glitch on the output fails
    waves[data] = [(0, 0, captured), *_ramp(f.tc50, 1, cr, captured, other)]
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, stay=(captured, (f.tc50 - r / 2, 0), DECIDED),
                       stored_by=_stored_by(fast), stored_output=captured)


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
                           hold_until=DECIDED, stored_by=0.0, stored_output=0)
    waves[clear] = [(0, 0, 0), *_ramp(f.tc50, 1, cr, 0, 1)]
    return _setup_hold(f, r, cr, kind, -0.1, waves=waves, hold_guess=0.2, stay=(0, (f.tc50 - r / 2, 0), DECIDED),
                       stored_by=0.0, stored_output=0)


def flop_clock_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest clock pulse after which the flop still captures a new level (a one unless the state says 0)."""
    clock, data = c.related_pin, c.data
    captured = (state or {}).get("captured", 1)
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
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
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, window=w,
                    stored_by=_stored_by(fast), stored_output=1 - captured,
                    cross=("rise" if captured else "fall", clock, "rise", *reference), hold_until=DECIDED,
                    floor=True)


def flop_clear_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest low pulse of an active-low clear that still clears a stored one."""
    clear, clock, data = c.related_pin, c.clock, c.data
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    # a fast clock edge stores the one; the clock then stays high or returns low, as the state says
    high = (state or {}).get("clock", 0)
    clocked = [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1)] + ([] if high else [(0.8, 0, 1), (0.8 + fast, 0, 0)])
    waves = {clear: [(0, 0, 1), *_ramp(tc50, 0, r, 1, 0), *_ramp(tc50, 1, r, 0, 1)],
             clock: clocked,
             data: [(0, 0, 1)]}
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, window=w,
                    stored_by=_stored_by(fast), stored_output=1,
                    cross=("fall", clear, "fall", tc50, 0), hold_until=DECIDED, floor=True)


def gate_enable(spec, c, kind, table, r, cr, fast, state=None):
    """Setup or hold of a clock gate's enable against the rising clock."""
    clock, enable = c.related_pin, c.pin
    rising = table == "rise_constraint"
    span = r + cr + 0.5
    x_min, x_max = -span, 1.0 + span
    w = _window(spec, max(r, cr))
    tc50 = 0.5 + x_max + cr + r / 2
    # the clock stays high to the end of the run, which comes the settle window after the later edge
    waves = {clock: [(0, 0, 0), *_ramp(tc50, 0, r, 0, 1)]}
    sign = -1 if kind == "setup" else 1
    start = 0 if rising else 1
    waves[enable] = [(0, 0, start), *_ramp(tc50, sign, cr, start, 1 - start)]
    pulse = (kind == "setup") == rising
    common = dict(relaxed=1.0 + r + cr, x_min=x_min, x_max=x_max, guess=0.05 if kind == "setup" else 0.0,
                  window=w, stored_by=0.0, stored_output=0)
    if pulse:
        # the gated clock must rise with the clock and stay high through the high phase
        return Scenario(waves, cross=("rise", clock, "rise", tc50, 0), hold_until=DECIDED, **common)
    # no output edge is intended: any glitch over the high phase fails
    return Scenario(waves, stay=(0, (tc50 - r / 2, 0), DECIDED), **common)


def gate_clock_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest low clock pulse after which the gated clock follows the clock, enable on.

    With the enable held on, the latch already shows it and GCLK falls with the clock. With a late
    enable, the latch closed on a low enable, so GCLK stayed low through the high phase, and the
    enable rose after it closed; the low pulse must then open the latch long enough to pass it."""
    clock = c.related_pin
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.0 + r / 2
    late = (state or {}).get("enable") == "late"
    waves = {clock: [(0, 0, 0), (0.3, 0, 0), (0.3 + fast, 0, 1), *_ramp(tc50, 0, r, 1, 0),
                     *_ramp(tc50, 1, r, 0, 1)]}
    if late:
        enable = next((pin for pin, level in c.side.items() if level == 1), None)
        if enable is None:
            raise ConstraintError(f"{spec.path}: {c.name} holds no enable pin at 1 to raise late")
        waves[enable] = [(0, 0, 0), (0.6, 0, 0), (0.6 + fast, 0, 1)]
    # GCLK is high once the clock is, unless the latch closed on a low enable
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, window=w,
                    stored_by=0.6 + fast, stored_output=0 if late else 1, before_reference=0,
                    cross=("rise", clock, "rise", tc50, 1), hold_until=DECIDED,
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
        return _setup_hold(f, r, cr, kind, 0.05, waves=waves, stay=(captured, (tc50 - r / 2, 0), DECIDED),
                           stored_by=_stored_by(fast), stored_output=stored)
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, cross=("rise" if captured else "fall", clock, "rise", tc50, 0),
                       hold_until=DECIDED, stored_by=_stored_by(fast), stored_output=stored)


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
                           hold_until=DECIDED, stored_by=0.0, stored_output=other)
    waves[data] = [(0, 0, captured), *_ramp(f.tc50, 1, cr, captured, other)]
    return _setup_hold(f, r, cr, kind, 0.05, waves=waves, stay=(captured, (f.tc50 - r / 2, 0), DECIDED),
                       stored_by=0.0, stored_output=captured)


def latch_pulse(spec, c, kind, table, r, cr, fast, state=None):
    """Shortest open window of an active-low enable that still passes a new level to the output."""
    enable, data = c.related_pin, c.data
    x_min, x_max = r + 0.002, r + 3.0
    w = _window(spec, r)
    tc50 = 1.6 + r / 2
    captured = (state or {}).get("captured", 1)
    waves = {enable: [(0, 0, 1), (0.3, 0, 1), (0.3 + fast, 0, 0), (0.8, 0, 0), (0.8 + fast, 0, 1),
                      *_ramp(tc50, 0, r, 1, 0), *_ramp(tc50, 1, r, 0, 1)],
             data: [(0, 0, 1 - captured), (1.0, 0, 1 - captured), (1.0 + fast, 0, captured)]}
    return Scenario(waves, relaxed=x_min + 2.0, x_min=x_min, x_max=x_max, guess=x_min + 0.1, window=w,
                    stored_by=_stored_by(fast), stored_output=1 - captured,
                    cross=("rise" if captured else "fall", enable, "fall", tc50, 0), hold_until=DECIDED,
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
# run frame
# ---------------------------------------------------------------------------

def _moving(s):
    """Corners after the stored state is set, per node, as (index, a, b, level)."""
    moving = {}
    for node, corners in s.waves.items():
        for k, (a, b, level) in enumerate(corners):
            if b != 0 or a > s.stored_by + 1e-12:
                moving.setdefault(node, []).append((k, a, b, level))
    return moving


def stored_levels(s):
    """Each node's level once the stored state is set."""
    levels = {}
    for node, corners in s.waves.items():
        before = [level for a, b, level in corners if b == 0 and a <= s.stored_by + 1e-12]
        if not before:
            raise ConstraintError(f"node {node} has no level before {s.stored_by} ns")
        levels[node] = before[-1]
    return levels


def _extremes(s, x):
    """First and last corner times (ns) after the stored state, at offset x."""
    times = [a + b * x for corners in _moving(s).values() for _, a, b, _ in corners]
    return min(times), max(times)


def frame_check(s):
    """Stops where a run would start before the stored state is set, anywhere in the offset range."""
    if not _moving(s):
        raise ConstraintError("a scenario needs an edge after its stored state")
    for x in (s.x_min, s.x_max, s.relaxed):
        first, _ = _extremes(s, x)
        if first - LEAD_NS < s.stored_by - 1e-9:
            raise ConstraintError(f"at offset {x:g} ns the first edge comes {first:g} ns, less than {LEAD_NS} ns "
                                  f"after the stored state is set at {s.stored_by:g} ns")


def _bound_lines(s, start=None):
    """Control lines that set t0, the run's start, and tstop, its end from t0, for the current x.

    With `start` (ns), the time the stored state was read, a run starts there and idles until its
    first edge, so that the state has aged as in the deck that ran every scenario from time zero; a
    run whose first edge comes sooner starts 0.2 ns before it."""
    groups = {}
    for corners in _moving(s).values():
        for _, a, b, _ in corners:
            low, high = groups.get(b, (a, a))
            groups[b] = (min(low, a), max(high, a))
    firsts = [_absolute(low, b) for b, (low, _) in sorted(groups.items())]
    lasts = [_absolute(high, b) for b, (_, high) in sorted(groups.items())]
    lines = [f"  let t0 = {firsts[0]}"]
    for term in firsts[1:]:
        lines += [f"  if {term} < t0", f"    let t0 = {term}", "  end"]
    lines += [f"  let tlast = {lasts[0]}"]
    for term in lasts[1:]:
        lines += [f"  if {term} > tlast", f"    let tlast = {term}", "  end"]
    lines += [f"  let t0 = t0 - {LEAD_NS * 1e-9:.6e}"]
    if start is not None:
        lines += [f"  if t0 > {start * 1e-9:.17g}", f"    let t0 = {start * 1e-9:.17g}", "  end"]

    # The end is rounded up to a whole picosecond, so that the tran line gets it exactly. A settling run
    # of sdfxtp_1 ending at 3.289166667 ns stopped with timestep too small at its very end, and the same
    # deck ran through with the end at 3.289 ns, 3.29 ns or at full precision.
    lines += [f"  let tstop = tlast + {s.window * 1e-9:.9e} - t0",
              "  let tstop = ceil(tstop / 1e-12) * 1e-12"]
    return lines


def _absolute(a, b):
    if b == 0:
        return f"{a * 1e-9:.17g}"
    return f"{a * 1e-9:.17g} + {b:g} * x"


def _time(when):
    """A time in seconds from the run's start, as a control-language expression of x."""
    if when == DECIDED:
        return "tstop"
    a, b = when
    return f"{_absolute(a, b)} - t0"


def _stimulus(s, vdd, measure_lines, start=None):
    # Corner times reach ngspice as a vector at full precision. A corner rounded to 10 digits can
    # land 1e-19 s after one of the simulator's own time points, and the transient then stops with
    # "timestep too small". A time substituted as $&name keeps only 6 digits.
    lines = list(_bound_lines(s, start))
    levels = stored_levels(s)
    moving = _moving(s)
    for node in s.waves:
        name = f"w_{decks.node(node)}"
        corners = moving.get(node, [])
        if not corners:
            lines += [f"  compose {name} values 0 {levels[node] * vdd:g} 1 {levels[node] * vdd:g}"]
        else:
            values = ["0", f"{levels[node] * vdd:g}"] + [w for _, _, _, level in corners for w in ("0", f"{level * vdd:g}")]
            lines += [f"  compose {name} values {' '.join(values)}"]
            lines += [f"  let {name}[{2 * j + 2}] = {_absolute(a, b)} - t0" for j, (_, a, b, _) in enumerate(corners)]
        lines += [f"  alter @v{decks.node(node)}[pwl] = {name}"]
    return "\n".join(lines + measure_lines)


def _extreme(level):
    return "max" if level == 0 else "min"


def _margin_of(name, level, vdd):
    """Margin of a rail the output must hold: positive while it moves less than the glitch limit."""
    if level == 0:
        return f"{GLITCH} - {name} / {vdd:g}"
    return f"{GLITCH} - ({vdd:g} - {name}) / {vdd:g}"


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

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


def point_blocks(s, thresholds, vdd, out, p, tmax, trend=0.0, predict=None, start=None):
    """The fields of one point: stimulus, relaxed run, measurements, margin and search settings.

    `predict` (ns) is the value interpolated between searched points on either side of this one,
    which replaces the neighbour's value as the start. `start` (ns) is the time of the stored state."""
    frame_check(s)
    half = {"rise": thresholds.output_rise / 100 * vdd, "fall": thresholds.output_fall / 100 * vdd}
    relaxed_checks, relaxed_measure, relaxed_keep, checks, measure, margin = [], [], [], [], [], []
    terms = []
    if s.cross:
        edge, reference, ref_edge, a, b = s.cross
        low = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_upper_fall
        high = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_lower_fall
        vin = (thresholds.input_rise if ref_edge == "rise" else thresholds.input_fall) / 100 * vdd
        relaxed_checks += [f"let tref = {_time((a, b))}", "let tseek = tref - 0.5e-9", "if tseek < 0",
                           "  let tseek = 0", "end"]
        relaxed_measure += [
            f"meas tran {p}_d0 trig v({decks.node(reference)}) val={vin:.6g} {ref_edge}=1 td=$&tseek "
            f"targ v({out}) val={half[edge]:.6g} {edge}=1 td=$&tseek",
            f"meas tran {p}_tr0 trig v({out}) val={low / 100 * vdd:.6g} {edge}=1 td=$&tseek "
            f"targ v({out}) val={high / 100 * vdd:.6g} {edge}=1 td=$&tseek"]
        relaxed_keep += [f"let {p}_relaxed = {{$tp}}.{p}_d0", f"let tr0 = {{$tp}}.{p}_tr0"]
        checks += [f"  let tref = {_time((a, b))}", "  let tseek = tref - 0.5e-9", "  if tseek < 0",
                   "    let tseek = 0", "  end", f"  let tchk = tref + {PUSHOUT} * {p}_relaxed"]
        # an output that never crosses is given the end of the window as its delay; an output
        # already past its threshold when the search window opens (a clock gate's GCLK still high
        # from the pulse before) must first come back, and only a crossing after that counts
        beyond, before = (">", "<") if edge == "rise" else ("<", ">")
        peak, trough = ("max", "min") if edge == "rise" else ("min", "max")
        other = "fall" if edge == "rise" else "rise"
        level = f"{half[edge]:.6g}"
        measure += [f"  meas tran vstart find v({out}) at=$&tseek",
                    "  let tfrom3 = tseek",
                    "  let open = 1",
                    f"  if vstart {beyond} {level}",
                    f"    meas tran vback {trough} v({out}) from=$&tseek to=$&tstop",
                    "    let open = 0",
                    f"    if vback {before} {level}",
                    f"      meas tran tback when v({out})={level} {other}=1 td=$&tseek",
                    "      let tfrom3 = tback",
                    "      let open = 1",
                    "    end",
                    "  end",
                    "  let dly = tstop - tref",
                    "  let nocross = 1",
                    "  if open = 1",
                    f"    meas tran vpeak {peak} v({out}) from=$&tfrom3 to=$&tstop",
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
            checks += ["  let tlate = tchk + 2 * tr0", f"  let tuntil = {_time(s.hold_until)}"]
            measure += [f"  meas tran vheld {_extreme(rail)} v({out}) from=$&tlate to=$&tuntil"]
            terms.append(_margin_of("{$tp}.vheld", rail, vdd))
    if s.stay:
        level, opens, closes = s.stay
        checks += [f"  let tfrom = {_time(opens)}", f"  let tto = {_time(closes)}"]
        measure += [f"  meas tran vstay {_extreme(level)} v({out}) from=$&tfrom to=$&tto"]
        if s.cross:
            terms.append(_margin_of("{$tp}.vstay", level, vdd))
        else:
            margin += [f"  let m = {_margin_of('{$tp}.vstay', level, vdd)}"]
            relaxed_checks += [f"let tfrom = {_time(opens)}", f"let tto = {_time(closes)}"]
            relaxed_measure += [f"meas tran {p}_r0 {_extreme(level)} v({out}) from=$&tfrom to=$&tto"]
            relaxed_keep += [f"let {p}_relaxed = {_margin_of('{$tp}.' + p + '_r0', level, vdd)}"]
    if s.reach:
        level, opens, closes = s.reach
        checks += [f"  let tfrom2 = {_time(opens)}", f"  let tto2 = {_time(closes)}"]
        measure += [f"  meas tran vreach {'min' if level == 0 else 'max'} v({out}) from=$&tfrom2 to=$&tto2"]
        terms.append(f"{GLITCH} - {{$tp}}.vreach / {vdd:g}" if level == 0 else
                     f"{GLITCH} - ({vdd:g} - {{$tp}}.vreach) / {vdd:g}")
    # a guard term only counts where it fails, and its margin then says no more than fail
    for k, term in enumerate(terms):
        margin += [f"  let m{k} = {term}", f"  if (m{k} < 0) & (m{k} < m)", f"    let m = m{k}", "    let sat = 1",
                   "  end"]
    if not margin:
        raise ConstraintError("a scenario needs a cross or a stay rule")
    # a run that stops short of its end has not decided its outcome, so its point is unresolved
    simulate = [f"  tran {tmax * 1e-9:.4e} $&tstop 0 {tmax * 1e-9:.4e}",
                "  let tdone = time[length(time) - 1]",
                "  let early = 0",
                f"  if tdone < tstop - {END_SLACK_S:.1e}",
                "    let early = 1",
                "  end",
                "  if early = 0",
                *["  " + line for line in measure],
                "  end",
                "  set tp = $curplot", "  setplot const", "  let undecided = {$tp}.early"]
    # the relaxed run measures before any check time is known
    relaxed_stimulus = _stimulus(s, vdd, ["  " + line for line in relaxed_checks], start).replace("\n  ", "\n")
    relaxed_stimulus = relaxed_stimulus.removeprefix("  ")
    return {
        "p": p,
        "relaxed": f"{s.relaxed * 1e-9:.9e}",
        "relaxed_stimulus": relaxed_stimulus,
        "relaxed_measure": "\n".join(relaxed_measure),
        "relaxed_keep": "\n".join(relaxed_keep),
        "stimulus": _stimulus(s, vdd, checks, start),
        "simulate": "\n".join(simulate),
        "discard": "  destroy $tp",
        "margin": "\n".join(margin),
        "x_min": f"{s.x_min * 1e-9:.9e}", "x_max": f"{s.x_max * 1e-9:.9e}",
        "tmax": f"{tmax * 1e-9:.4e}",
        **search_fields(s.cross is not None, trend),
        "predict": _predict_lines(s, predict),
    }


END_SLACK_S = 1e-13       # a run's end may fall short of tstop by its 6-digit rounding, never by a step


def _predict_lines(s, predict):
    if predict is None:
        return "* no prediction: start from the neighbour"
    fields = search_fields(s.cross is not None)
    start = min(max(predict, s.x_min), s.x_max)
    return "\n".join([f"let x0 = {start * 1e-9:.9e}", f"let half = {fields['half']}", f"let wid = {fields['step']}"])


# ---------------------------------------------------------------------------
# stored states and relaxed runs
# ---------------------------------------------------------------------------

@dataclass
class StoredState:
    """Node voltages of the cell in one settled state, and the output level they must hold."""
    key: tuple
    voltages: dict                     # node name as the deck writes it (xdut.n or the output) -> V
    output: int
    described: str
    until: float = 0.0                 # ns, the time the state was read

    def ic_lines(self):
        words = [f"v({node})={volts:.9g}" for node, volts in sorted(self.voltages.items())]
        lines = [".ic " + " ".join(words[:6])]
        lines += ["+ " + " ".join(words[k:k + 6]) for k in range(6, len(words), 6)]
        return "\n".join(lines)


class _Once:
    """Results that many threads may ask for and one computes."""

    def __init__(self):
        self.lock = threading.Lock()
        self.entries = {}

    def claim(self, key):
        """(entry, True) where this caller must compute the entry."""
        with self.lock:
            if key in self.entries:
                return self.entries[key], False
            entry = {"done": threading.Event(), "value": None, "error": None}
            self.entries[key] = entry
            return entry, True

    @staticmethod
    def give(entry, value=None, error=None):
        entry["value"], entry["error"] = value, error
        entry["done"].set()

    @staticmethod
    def take(entry):
        entry["done"].wait()
        if entry["error"] is not None:
            raise entry["error"]
        return entry["value"]


_CACHE_LOCK = threading.Lock()


def _settled(runner):
    """Stored states of one runner's build, shared by its tables and never by another build's."""
    with _CACHE_LOCK:
        if not hasattr(runner, "stored_states"):
            runner.stored_states = _Once()
        return runner.stored_states
@dataclass
class Setup:
    """What the decks of one cell, corner and state share."""
    spec: object
    c: object
    table: str
    corner: object
    kit: object
    thresholds: object
    state: dict
    header: str
    netlist: object
    where: str

    def common(self, nodes):
        fields = common_fields(self.spec, self.corner, self.kit, self.c.related_pin)
        fields.update({"header": self.header, "netlist": self.netlist,
                       "connections": connections(self.spec, decks.subckt_ports(self.netlist, self.spec.cell)),
                       "out": decks.node(self.c.output), "cload": f"{LOAD_PF * 1e-12:.4e}", "table": f"{self.c.name} {self.table}"})
        if nodes is not None:
            levels = {**self.c.side, **{k: v for k, v in self.state.items() if k in self.spec.pins}}
            fields["sides"] = side_sources(self.spec, set(nodes), levels, self.corner.vdd, self.where)
        return fields


def setup_for(spec, c, table, corner, kit, thresholds, state=None, models=None, netlist=None):
    state = state if state is not None else c.states[0]
    where = f"{spec.cell} {c.name} {table}" + (f" ({_describe(state)})" if state else "")
    netlist = netlist if netlist is not None else kit.netlist(spec.cell)
    header = models if models is not None else kit.model_header(corner.process, netlist)
    return Setup(spec, c, table, corner, kit, thresholds, state, header, netlist, where)


def _state_key(setup, prefix, until, output):
    """Two states are one only where the same inputs did the same things: nodes that no transistor
    drives keep what the history left on them, which moves a delay by up to a picosecond."""
    sides = {**setup.c.side, **{k: v for k, v in setup.state.items() if k in setup.spec.pins}}
    held = tuple(sorted((k, v) for k, v in sides.items() if k not in prefix))
    history = tuple(sorted((node, tuple(corners)) for node, corners in prefix.items()))
    return (setup.spec.cell, setup.corner.name, str(setup.netlist), setup.header, decks.node(setup.c.output),
            held, history, f"{until:.12g}", output)


def settle(setup, prefix, until, output, runner, label):
    """The stored state reached by `prefix` ({node: [(time ns, level)]}) at time `until`, shared by
    every table whose inputs have the same history."""
    return settle_many([(setup, prefix, until, output)], runner, label)[0]


def settle_many(requests, runner, label):
    """Stored states of (setup, prefix, until, output) requests; the settling runs that no table has run
    yet go into one session per cell, netlist and model header."""
    found, mine, waiting = [None] * len(requests), {}, []
    for k, (setup, prefix, until, output) in enumerate(requests):
        key = _state_key(setup, prefix, until, output)
        entry, owner = _settled(runner).claim(key)
        if owner:
            group = (setup.spec.cell, setup.corner.name, str(setup.netlist), setup.header, setup.c.output)
            mine.setdefault(group, []).append((k, key, entry))
        else:
            waiting.append((k, entry))
    sessions = []
    try:
        for n, items in enumerate(mine.values()):
            sessions.append((_settle_session([(requests[k], key) for k, key, _ in items], f"{label}__settle_{n}"),
                             items))
        if sessions:
            runner.run_many([session for session, _ in sessions])
        for session, items in sessions:
            for j, (k, key, entry) in enumerate(items):
                found[k] = _settled_state(requests[k], key, session, j)
                _Once.give(entry, found[k])
    except BaseException as error:
        for items in mine.values():
            for _, _, entry in items:
                if not entry["done"].is_set():
                    _Once.give(entry, error=error)
        raise
    for k, entry in waiting:
        found[k] = _Once.take(entry)
    return found


def _settle_session(items, label):
    (setup, _, _, _), _ = items[0]
    vdd = setup.corner.vdd
    pins = setup.spec.inputs()
    names = [f"xdut.{node.lower()}" for node in decks.subckt_nodes(setup.netlist, setup.spec.cell)]
    out = decks.node(setup.c.output)
    blocks, expected = [], {}
    for j, ((request, prefix, until, output), _) in enumerate(items):
        levels = {**request.c.side, **{k: v for k, v in request.state.items() if k in request.spec.pins}}
        stimulus = []
        for pin in pins:
            if pin in prefix:
                pairs = [(0.0, prefix[pin][0][1])] + [(t, level) for t, level in prefix[pin] if t > 0]
            elif pin in levels:
                pairs = [(0.0, levels[pin])]
            else:
                raise SpecError(f"{request.where}: input {pin} has no level")
            pairs.append((max(until, pairs[-1][0]) + 1.0, pairs[-1][1]))
            vector = f"w_{decks.node(pin)}"
            stimulus += [f"compose {vector} values " + " ".join(f"{t * 1e-9:.17g} {level * vdd:g}" for t, level in pairs),
                         f"alter @v{decks.node(pin)}[pwl] = {vector}"]
        # the run goes a little past the time it reads, since a find at the very end is out of its interval
        measure = [f"meas tran b{j}_s{k} find v({name}) at={until * 1e-9:.9e}" for k, name in enumerate(names)]
        measure += [f"meas tran b{j}_out find v({out}) at={until * 1e-9:.9e}"]
        # a whole picosecond of end, as in the search runs
        blocks.append({"stimulus": "\n".join(stimulus), "tstop": f"{math.ceil((until + 0.01) * 1e3) * 1e-12:.6e}",
                       "measure": "\n".join(measure)})
        for k in range(len(names)):
            expected[f"b{j}_s{k}"] = f"{request.where} at {request.corner.name}, settling run"
        expected[f"b{j}_out"] = f"{request.where} at {request.corner.name}, settling run"
    fields = setup.common(None)
    fields.update({"sources": "\n".join(f"v{decks.node(pin)} {decks.node(pin)} 0 pwl(0 0 1 0)" for pin in pins),
                   "tmax": f"{STATE_STEP_NS * 1e-9:.4e}"})
    deck = decks.expand(decks.template("constraint_settle"), fields, blocks, setup.where)
    session = Session(label, deck, expected)
    session.names = names
    session.outputs = [output * vdd for (_, _, _, output), _ in items]
    session.kind, session.transients = "settle", len(items)
    return session


def _settled_state(request, key, session, j):
    setup, prefix, until, output = request
    vdd = setup.corner.vdd
    out = decks.node(setup.c.output)
    reads = session.values[f"b{j}_out"]
    if abs(reads - output * vdd) > GLITCH * vdd:
        raise SpiceError(f"{setup.where} at {setup.corner.name}: the settling run for the stored level {output} "
                         f"leaves {out} at {reads:.4g} V (deck {session.folder}/deck.sp)")
    voltages = {name: session.values[f"b{j}_s{k}"] for k, name in enumerate(session.names)}
    voltages[out] = reads
    described = f"{_describe(setup.state) or 'its only state'}, output {output}"
    return StoredState(key, voltages, output, described, until)


def stored_prefix(s):
    """The corners that set a search's stored state, per node, as (time ns, level)."""
    return {node: [(a, level) for a, b, level in corners if b == 0 and a <= s.stored_by + 1e-12]
            for node, corners in s.waves.items()}


def _check_fields(levels, vdd, out):
    """Deck lines that hold every source at its stored level and read the output at the first edge."""
    lines = []
    for node, level in levels.items():
        name = f"w_{decks.node(node)}"
        lines += [f"compose {name} values 0 {level * vdd:g} 1 {level * vdd:g}", f"alter @v{decks.node(node)}[pwl] = {name}"]
    lines += [f"tran {STATE_STEP_NS * 1e-9:.4e} {(LEAD_NS + 0.01) * 1e-9:.6e} 0 {STATE_STEP_NS * 1e-9:.4e}",
              f"meas tran stored_read find v({out}) at={LEAD_NS * 1e-9:.6e}",
              "set tp = $curplot", "setplot const", "let stored_level = {$tp}.stored_read", "destroy $tp",
              "print stored_level"]
    return {"state_check": "\n".join(lines)}


def check_state(setup, state):
    """Stops on a stored state that lacks a node of the cell or holds a voltage no supply can give."""
    vdd = setup.corner.vdd
    wanted = [f"xdut.{node.lower()}" for node in decks.subckt_nodes(setup.netlist, setup.spec.cell)]
    wanted.append(decks.node(setup.c.output))
    for node in wanted:
        if node not in state.voltages:
            raise ConstraintError(f"{setup.where}: the stored state has no voltage for {node}")
    for node, volts in state.voltages.items():
        if not math.isfinite(volts) or not -0.5 <= volts <= vdd + 0.5:
            raise ConstraintError(f"{setup.where}: the stored state holds {node} at {volts} V")
    return state


def check_stored(setup, session):
    """Stops where a session's stored state does not hold its level at the first measured edge."""
    state = session.stored
    level = session.scenarios[0].stored_output
    reads = session.values["stored_level"]
    vdd = setup.corner.vdd
    if abs(reads - level * vdd) > GLITCH * vdd:
        raise SpiceError(f"{setup.spec.cell} at {setup.corner.name}: the stored state ({state.described}) does not "
                         f"hold the stored level {level} at the first measured edge: "
                         f"{decks.node(setup.c.output)} reads {reads:.4g} V (deck {session.folder}/deck.sp)")


def _precheck(setup, session):
    """The stored-level check, made on the log before any search result is read."""
    def check(text, deck_path):
        found = parse_output(text, {"stored_level": f"{setup.where} at {setup.corner.name}, stored state"},
                             deck_path)
        check_stored(setup, SimpleNamespace(stored=session.stored, scenarios=session.scenarios, values=found,
                                            folder=Path(deck_path).parent))
    return check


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


def prepare(setup, points, runner, label, guesses=None):
    """The scenarios of `points` and the stored state their search starts from, as (scenarios, state);
    runs the settling run where no other table has run the same one."""
    scenarios = [scenario(setup.spec, setup.c, setup.table, p.related, p.constrained, setup.thresholds, setup.state)
                 for p in points]
    prefixes = {repr(stored_prefix(s)) for s in scenarios}
    if len(prefixes) > 1:
        raise ConstraintError(f"{setup.where}: the points of one session store their state in different ways")
    for s in scenarios:
        frame_check(s)
    stored = settle(setup, stored_prefix(scenarios[0]), settle_until(scenarios, guesses), scenarios[0].stored_output,
                    runner, f"{label}__settle")
    return scenarios, stored


def settle_ahead(searches, runner, label):
    """Runs the settling runs of many (setup, points[, guesses]) searches together, one session per cell,
    so that their model load is paid once rather than once per search session."""
    requests = []
    for setup, points, *guesses in searches:
        scenarios = [scenario(setup.spec, setup.c, setup.table, p.related, p.constrained, setup.thresholds,
                              setup.state) for p in points]
        requests.append((setup, stored_prefix(scenarios[0]), settle_until(scenarios, *guesses),
                         scenarios[0].stored_output))
    return settle_many(requests, runner, label)


def point_time(s, predict=None):
    """The time a point's stored state should be read: 0.2 ns before the first edge of its run at the
    predicted value, or at the scenario's guess where there is none.

    Nets between two transistors that are both off drift for nanoseconds after the state is set. At
    edfxtp_1 D hold fall_constraint, 1.5 ns on both slews, the value moved from -580.4 ps with the state
    read at 2.1 ns to -582.3 ps at 10.1 ns and -582.6 ps at 13.1 ns. The deck that ran every scenario
    from time zero read it where each run began, and this keeps that."""
    return _extremes(s, s.guess if predict is None else min(max(predict, s.x_min), s.x_max))[0] - LEAD_NS


def settle_until(scenarios, guesses=None):
    """The time the stored state of a session is read: the earliest of its points' own times, so that
    each point's runs idle from there to their first edge."""
    guesses = guesses or [None] * len(scenarios)
    return min(point_time(s, g) for s, g in zip(scenarios, guesses))


def bands(points, times, size):
    """Points in their order, cut into sessions of at most `size` whose state times lie within BAND_NS, so
    that no run idles for long before its first edge."""
    chunks, low, high = [], None, None
    for point, time in zip(points, times):
        if chunks and len(chunks[-1]) < size and max(high, time) - min(low, time) <= BAND_NS:
            chunks[-1].append(point)
            low, high = min(low, time), max(high, time)
        else:
            chunks.append([point])
            low = high = time
    return chunks


def table_session(setup, points, label, prepared, guesses=None):
    """One session searching each point of one constraint table in turn, from the prepared stored state
    and relaxed runs; `guesses` holds a predicted value in ns, or None, per point."""
    scenarios, stored = prepared
    check_state(setup, stored)
    nodes = list(scenarios[0].waves)
    out = decks.node(setup.c.output)
    common = setup.common(nodes)
    common.update({
        "sources": "\n".join(f"v{decks.node(n)} {decks.node(n)} 0 pwl(0 0 1 0)" for n in nodes),
        "saved": " ".join(f"v({decks.node(n)})" for n in [*nodes, setup.c.output]),
        "initial": stored.ic_lines(),
        **_check_fields(stored_levels(scenarios[0]), setup.corner.vdd, out),
        **session_fields(scenarios[0].guess),
    })
    blocks, expected = [], {"stored_level": f"{setup.where} at {setup.corner.name}, stored state"}
    for k, (point, s) in enumerate(zip(points, scenarios)):
        shortest = min(setup.thresholds.ramp_time(point.related),
                       setup.thresholds.ramp_time(point.constrained or point.related))
        tmax = min(10e-3, max(5e-3, shortest / 20))
        blocks.append(point_blocks(s, setup.thresholds, setup.corner.vdd, out, f"p{k}", tmax, line_trend(points, k),
                                   None if guesses is None else guesses[k], stored.until))
        context = (f"{setup.where} at {setup.corner.name}, related slew {point.related:g} ns"
                   + (f", constrained slew {point.constrained:g} ns" if point.constrained is not None else ""))
        for name in ("value", "width", "runs", "phase", "relaxed"):
            expected[f"p{k}_{name}"] = context
    deck = decks.expand(decks.template("constraint"), common, blocks, setup.where)
    session = Session(label, deck, expected)
    session.points = list(points)
    session.scenarios = scenarios
    session.stored = stored
    session.precheck = _precheck(setup, session)
    session.kind = "constraint_edge" if scenarios[0].cross is not None else "constraint_none"
    return session


def search(setup, points, runner, label, guesses=None):
    """Searches the points of one table in one session; returns the session, run."""
    prepared = prepare(setup, points, runner, label, guesses)
    session = table_session(setup, points, label, prepared, guesses)
    runner.run_many([session])
    return session


def table_values(setup, session):
    """Searched value in ns per point; an unresolved search or any ngspice error stops the job."""
    spec, c, table = setup.spec, setup.c, setup.table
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
        if values["phase"] < 0:
            raise SpiceError(f"{where}: search unresolved, a run ended before its settle window did, so its "
                             "outcome was not decided")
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


def keep_larger(found, point, value):
    """Keeps the larger requirement of the states searched at one point."""
    (table, number), = value.items()
    if point not in found or number > found[point][table]:
        found[point] = value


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
    setups = [setup_for(spec, c, table, corner, kit, thresholds, state) for state in states]
    by_state = [{} for _ in states]
    transients = {"edge": [], "none": []}   # per searched point and state, beside the shared relaxed runs

    def simulate(points):
        wanted = snake({(s, None if one_axis else load) for s, load in points} - set(searched))
        searches = []
        for k, setup in enumerate(setups):
            ordered = [Point(*p) for p in wanted]
            predicted = {(p.related, p.constrained): between(by_state[k], (p.related, p.constrained)) for p in ordered}
            times = [point_time(scenario(spec, c, table, p.related, p.constrained, thresholds, setup.state),
                                predicted[(p.related, p.constrained)]) for p in ordered]
            for chunk in bands(ordered, times, CHUNK):
                searches.append((k, setup, chunk, [predicted[(p.related, p.constrained)] for p in chunk]))
        # every settling run of the round in one session, so that each chunk's session finds its state made
        if searches:
            settle_ahead([(setup, chunk, guesses) for _, setup, chunk, guesses in searches], runner,
                         f"{base}__{next(numbers)}")
        sessions = []
        for k, setup, chunk, guesses in searches:
            label = f"{base}__{next(numbers)}"
            session = table_session(setup, chunk, label, prepare(setup, chunk, runner, label, guesses), guesses)
            session.state_number = k
            sessions.append(session)
        if sessions:
            runner.run_many(sessions)
        # every state must be served, so the largest requirement is written
        found = {}
        for session in sessions:
            kind = "edge" if session.scenarios[0].cross is not None else "none"
            runs = [int(session.values[f"p{k}_runs"]) for k in range(len(session.points))]
            transients[kind].extend(runs)
            # the search's runs, each point's relaxed run and the stored-level check
            session.transients = sum(runs) + len(runs) + 1
            for point, value in table_values(setups[session.state_number], session).items():
                by_state[session.state_number][point] = value[table]
                keep_larger(found, point, value)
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
