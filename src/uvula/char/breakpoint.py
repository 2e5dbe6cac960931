# ---------------------------------------------------------------------------
# breakpoint.py: slew where a pulse width meets its floor
# ---------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass, field

from .refine import CAP

SHARE       = 0.6          # 20% to 80% share of a rail-to-rail ramp
MARGIN_NS   = 0.002        # ramp floor: ramp time plus 2 ps
SIDE_NS     = 0.00025      # ramp time between the estimate and each floor test
AT_FLOOR_NS = 1e-6         # a width this close to its floor is the floor
DIGITS      = 6            # a breakpoint is kept to 1 fs of slew, so the written grid is the simulated one


class BreakpointError(Exception):
    pass


def ramp_floor(slew, share=SHARE, margin=MARGIN_NS):
    """Shortest pulse that two ramps of this slew allow, in ns."""
    return slew / share + margin


def estimate(width, share=SHARE, margin=MARGIN_NS):
    """Slew at which the ramp floor reaches `width`."""
    return share * (width - margin)


@dataclass
class FloorTest:
    slew: float
    width: float
    floor: float
    at_floor: bool


@dataclass
class Breakpoint:
    slew: float | None
    why: str
    estimates: list = field(default_factory=list)    # ns of slew, the first and the moved one
    tests: list = field(default_factory=list)        # FloorTest per searched slew, the starting axis first
    confirmed: bool = False

    @property
    def moved(self):
        return len(self.estimates) > 1

    def record(self):
        return {"slew": self.slew, "why": self.why, "confirmed": self.confirmed, "moved": self.moved,
                "estimates": list(self.estimates), "tests": [asdict(t) for t in self.tests]}


# ---------------------------------------------------------------------------
# floor tests
# ---------------------------------------------------------------------------

def searched(slews, simulate, table, stand_in=0.0, share=SHARE, margin=MARGIN_NS):
    """One FloorTest per slew from a simulate(points) that maps (slew, stand-in) to {table: ns}."""
    points = [(s, stand_in) for s in slews]
    got = simulate(points)
    tests = []
    for p in points:
        row = got.get(p) if isinstance(got, dict) else None
        value = row.get(table) if isinstance(row, dict) else None
        if value is None:
            raise BreakpointError(f"{table}: no searched width at slew {p[0]:g} ns")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BreakpointError(f"{table}: searched width {value!r} at slew {p[0]:g} ns is not a number")
        floor = ramp_floor(p[0], share, margin)
        if value < floor - AT_FLOOR_NS:
            raise BreakpointError(f"{table}: searched width {value:g} ns at slew {p[0]:g} ns lies below "
                                  f"its ramp floor of {floor:g} ns")
        tests.append(FloorTest(p[0], float(value), floor, value <= floor + AT_FLOOR_NS))
    return tests


def judge(below, above):
    """Which way the kink lies from a pair of floor tests: here, higher, lower or neither."""
    if below.slew >= above.slew:
        raise BreakpointError(f"floor tests out of order at {below.slew:g} and {above.slew:g} ns")
    if not below.at_floor and above.at_floor:
        return "here"
    if not below.at_floor and not above.at_floor:
        return "higher"
    if below.at_floor and above.at_floor:
        return "lower"
    return "neither"


def bracket(tests):
    """Greatest slew above its floor and least slew at it, or None where a floor test contradicts another."""
    above = [t.slew for t in tests if not t.at_floor]
    at = [t.slew for t in tests if t.at_floor]
    low, high = max(above), min(at)
    return (low, high) if low < high else None


# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------

def place(axis, simulate, table, stand_in=0.0, share=SHARE, margin=MARGIN_NS, side=SIDE_NS, cap=CAP):
    """Breakpoint of a pulse-width table's slew axis, checked by one floor test either side.

    An estimate that the tests do not confirm is moved once toward the side they indicate and used
    unconfirmed; refinement then judges the table as usual."""
    axis = sorted(float(s) for s in axis)
    if len(axis) < 2 or len(set(axis)) < len(axis):
        raise BreakpointError(f"{table}: a slew axis needs two or more distinct slews, got {axis}")
    if len(axis) >= cap:
        return Breakpoint(None, f"the slew axis already holds {cap} points")
    step = share * side
    tests = searched(axis, simulate, table, stand_in, share, margin)
    result = Breakpoint(None, "", tests=list(tests))
    if tests[0].at_floor:
        result.why = f"at its floor from the smallest slew, {axis[0]:g} ns"
        return result
    if not tests[-1].at_floor:
        result.why = f"above its floor up to the largest slew, {axis[-1]:g} ns, so the floor never takes over"
        return result
    if bracket(tests) is None:
        result.why = "the starting axis is at its floor below a slew where it is not"
        return result

    guess = round(estimate(tests[0].width, share, margin), DIGITS)
    result.estimates.append(guess)
    outside = _outside(guess, axis, step)
    if outside:
        result.why = outside
        return result
    below, above = searched([guess - step, guess + step], simulate, table, stand_in, share, margin)
    result.tests += [below, above]
    side_of = judge(below, above)
    if side_of == "here":
        result.slew, result.why, result.confirmed = guess, "confirmed", True
        return result
    if side_of == "neither":
        result.why = f"the floor tests disagree: at its floor at {below.slew:g} ns, above it at {above.slew:g} ns"
        return result
    known = bracket(result.tests)
    if known is None:
        result.why = "the floor tests contradict the starting axis"
        return result

    # one move toward the side indicated, kept inside the slews known to lie either side of the kink
    low, high = known
    moved = 0.5 * (low + high)
    if side_of == "higher":
        # a secant on the width's excess over its floor, exact where the width is straight in slew
        first, last = tests[0].width - tests[0].floor, above.width - above.floor
        if first > last:
            secant = above.slew + last * (above.slew - tests[0].slew) / (first - last)
            moved = secant if low < secant < high else moved
    moved = round(moved, DIGITS)
    result.estimates.append(moved)
    outside = _outside(moved, axis, step)
    if outside:
        result.why = outside
        return result
    result.slew = moved
    result.why = f"moved {'up' if side_of == 'higher' else 'down'} once from {guess:g} ns, not confirmed"
    return result


def _outside(guess, axis, step):
    """Why an estimate cannot be a breakpoint of the axis, or None."""
    if guess + step >= axis[-1]:
        return f"the estimate {guess:g} ns lies beyond the largest slew, {axis[-1]:g} ns"
    if guess - step <= axis[0]:
        return f"the estimate {guess:g} ns lies within one floor test of the smallest slew"
    near = [s for s in axis if abs(s - guess) <= step]
    if near:
        return f"the estimate {guess:g} ns lies within one floor test of the slew {near[0]:g} ns on the axis"
    return None
