# ---------------------------------------------------------------------------
# prima.py: PRIMA reduced model of a wire tree
# ---------------------------------------------------------------------------
#
# PRIMA (Passive Reduced-Order Interconnect Macromodeling Algorithm), the model order reduction named in
# On-Chip Inductance Cons and Pros, section IV-C.

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
import scipy.linalg as linalg
import scipy.sparse as sparse
from scipy import signal
from scipy.sparse.linalg import splu

from .mna import ModelError, flight, quiet_lines, stamp

T0            = 10e-12     # s, the input ramp starts here
START         = 4          # first order tried
STRIDE        = 2          # single-input orders come in near-identical pairs
CAP           = 60         # highest order; reaching it unsettled is an error
AGREE         = 0.002      # largest relative move of a delay or slew between orders q and q + 2
RUNS          = 2          # successive agreeing comparisons that accept an order
RAMP_SHARE    = 100        # step at most ramp / RAMP_SHARE
FLIGHT_SHARE  = 20         # and at most the shortest segment flight / FLIGHT_SHARE
WINDOW        = 5          # first run: ramp plus this many Elmore delays or path flights
REACH         = 0.98       # share of the swing every sink must pass within the run
EXTENSIONS    = 4          # times the run is doubled before a sink that never got there fails
BREAKDOWN     = 1e-12      # Krylov vector norm, relative, below which the space is exact
CONDITION     = 1e8        # eigenvector condition number above which a sampled run marches step by step

# the tt Liberty header's thresholds, in percent, for callers without a parsed header
INPUT_POINT   = 50.0
OUTPUT_POINT  = 50.0
SLEW_LOWER    = 20.0
SLEW_UPPER    = 80.0


@dataclass
class Reduced:
    V: np.ndarray             # (n, q) orthonormal projection
    G: np.ndarray             # V^T G V
    C: np.ndarray             # V^T C V
    B: np.ndarray             # V^T B

    @property
    def order(self):
        return self.V.shape[1]


class Timing(NamedTuple):
    delay: float              # s, input 50% to sink 50%
    slew: float               # s, sink 20% to 80%


# ---------------------------------------------------------------------------
# reduction
# ---------------------------------------------------------------------------

def project(G, C, B, V):
    """The congruence of G, C and B onto the columns of V."""
    return Reduced(V, V.T @ (G @ V), V.T @ (C @ V), V.T @ B)


def prima(G, C, B, q):
    """Arnoldi basis of order q for A = G^-1 C, R = G^-1 B and the reduced matrices. Fewer than q columns
    come back when the Krylov space closes earlier; the reduced model is then exact."""
    if isinstance(q, bool) or not isinstance(q, int) or q < 1:
        raise ModelError(f"order q = {q!r} must be a whole number above 0")
    G, C = sparse.csc_matrix(G), sparse.csc_matrix(C)
    B = np.asarray(B, dtype=float)
    B = B[:, None] if B.ndim == 1 else B
    n = G.shape[0]
    if G.shape != (n, n) or C.shape != (n, n) or B.shape != (n, 1):
        raise ModelError(f"G {G.shape}, C {C.shape} and B {B.shape} do not form a single-input system")
    try:
        lu = splu(G)
    except RuntimeError as error:
        raise ModelError(f"G is singular: {error}") from None

    # starting vector
    start = lu.solve(B[:, 0])
    norm = np.linalg.norm(start)
    if not np.isfinite(norm) or norm == 0:
        raise ModelError("the input reaches no unknown (G^-1 B is zero or not finite)")
    V = np.zeros((n, min(q, n)))
    V[:, 0] = start / norm

    # Arnoldi, modified Gram-Schmidt twice
    columns = 1
    while columns < V.shape[1]:
        w = lu.solve(C @ V[:, columns - 1])
        before = np.linalg.norm(w)
        for _ in range(2):
            for j in range(columns):
                w -= (V[:, j] @ w) * V[:, j]
        after = np.linalg.norm(w)
        if not np.isfinite(after):
            raise ModelError(f"Krylov vector {columns + 1} is not finite")
        if after <= BREAKDOWN * before:
            break
        V[:, columns] = w / after
        columns += 1
    return project(G, C, B, V[:, :columns])


# ---------------------------------------------------------------------------
# integration and measurement
# ---------------------------------------------------------------------------

def ramp_wave(time, ramp, vdd, t0=T0):
    """0 until t0, linear to vdd over `ramp`, then flat."""
    return vdd * np.clip((np.asarray(time) - t0) / ramp, 0.0, 1.0)


def trapezoid(reduced, step):
    """M and b of the trapezoidal rule, x(n+1) = M x(n) + b (u(n) + u(n+1)) / 2, at a fixed step."""
    left = reduced.C / step + reduced.G / 2
    try:
        factor = linalg.lu_factor(left)
    except (linalg.LinAlgError, ValueError) as error:
        raise ModelError(f"trapezoidal matrix at step {step:.3e} s: {error}") from None
    M = linalg.lu_solve(factor, reduced.C / step - reduced.G / 2)
    b = linalg.lu_solve(factor, reduced.B[:, 0])
    if not (np.all(np.isfinite(M)) and np.all(np.isfinite(b))):
        raise ModelError(f"trapezoidal matrix at step {step:.3e} s is singular")
    return M, b


def simulate(reduced, outputs, ramp, vdd, t0, step, stop, resistance):
    """Trapezoidal rule at a fixed step on the reduced model driven by the ramp through the Norton source
    `resistance`; returns the time points, the input and {sink: node voltage}."""
    for name, value in (("ramp", ramp), ("step", step), ("resistance", resistance)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value!r} must be finite and above 0")
    if not math.isfinite(t0) or t0 < 0 or not math.isfinite(stop) or stop <= t0 + ramp:
        raise ModelError(f"run to {stop!r} s must end after the ramp ({t0!r} s plus {ramp!r} s)")
    count = math.ceil(stop / step)
    time = np.arange(count + 1) * step
    vin = ramp_wave(time, ramp, vdd, t0)
    u = vin / resistance

    M, b = trapezoid(reduced, step)
    names = list(outputs)
    rows = reduced.V[[outputs[name] for name in names], :]

    # march; nothing moves before the ramp starts
    drive = (u[:-1] + u[1:]) / 2
    moving = np.flatnonzero(drive)
    waves = np.zeros((count + 1, len(names)))
    x = np.zeros(reduced.order)
    for k in range(moving[0] if moving.size else count, count):
        x = M @ x + b * drive[k]
        waves[k + 1] = rows @ x
    return time, vin, {name: waves[:, n] for n, name in enumerate(names)}


def sample_times(start, stop, step):
    """The integration grid start + k step, from start to the first point at or past stop."""
    return start + np.arange(math.ceil((stop - start) / step) + 1) * step


def sampled_wave(samples, time):
    """A sampled source on the integration grid: linear between samples and held at the first and last
    value outside them, as an ngspice PWL source is."""
    at, values = (np.asarray(a, dtype=float) for a in samples)
    if at.ndim != 1 or at.shape != values.shape or at.size < 2:
        raise ModelError(f"source samples: {at.shape} times and {values.shape} values")
    if not (np.all(np.isfinite(at)) and np.all(np.isfinite(values))):
        raise ModelError("source samples hold a value that is not finite")
    if np.any(np.diff(at) <= 0):
        raise ModelError("source sample times do not rise strictly")
    return np.interp(time, at, values)


def march(M, b, drive, rows):
    """rows x(n) for x(n+1) = M x(n) + b drive(n) from x(0) = 0, one step at a time."""
    found = np.zeros((len(drive) + 1, rows.shape[0]))
    x = np.zeros(M.shape[0])
    for k in range(len(drive)):
        x = M @ x + b * drive[k]
        found[k + 1] = rows @ x
    return found


def march_modes(M, b, drive, rows):
    """The same recurrence on the eigenvectors of M, each mode a first-order filter; None where the
    eigenvectors are too close to dependent for the result to keep its digits."""
    values, vectors = np.linalg.eig(M)
    if not np.all(np.isfinite(values)) or np.linalg.cond(vectors) > CONDITION:
        return None
    weights = np.linalg.solve(vectors, b.astype(complex))
    seen = rows @ vectors
    found = np.zeros((len(drive) + 1, rows.shape[0]))

    # one mode at a time, so that memory follows the outputs and not the order
    for k, (value, weight) in enumerate(zip(values, weights)):
        mode = weight * signal.lfilter([1.0], [1.0, -value], drive)
        found[1:] += np.outer(mode.real, seen[:, k].real) - np.outer(mode.imag, seen[:, k].imag)
    return found


def simulate_sampled(reduced, outputs, samples, resistance, step, stop, start=0.0, driver=0):
    """Trapezoidal rule at a fixed step on the reduced model, at rest at `start`, driven through
    `resistance` by a sampled source: `samples` holds (times, values), or the values themselves on the
    grid start + k step. Returns the time points, the source, {output: node voltage} and the current
    from the source into the driving point, row `driver` of the projection."""
    for name, value in (("step", step), ("resistance", resistance)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value!r} must be finite and above 0")
    if not math.isfinite(start) or not math.isfinite(stop) or stop <= start + step:
        raise ModelError(f"run from {start!r} s to {stop!r} s holds no step of {step!r} s")
    time = sample_times(start, stop, step)
    if isinstance(samples, tuple):
        vin = sampled_wave(samples, time)
    else:
        vin = np.asarray(samples, dtype=float)
        if vin.shape != time.shape or not np.all(np.isfinite(vin)):
            raise ModelError(f"{vin.shape} source values for {time.size} time points, or one not finite")
    u = vin / resistance

    M, b = trapezoid(reduced, step)

    # march
    names = list(outputs)
    rows = reduced.V[[outputs[name] for name in names] + [driver], :]
    drive = (u[:-1] + u[1:]) / 2
    waves = march_modes(M, b, drive, rows)
    if waves is None:
        waves = march(M, b, drive, rows)
    current = (vin - waves[:, -1]) / resistance
    return time, vin, {name: waves[:, n] for n, name in enumerate(names)}, current


def _crossing(time, wave, level, what):
    above = np.flatnonzero(wave >= level)
    if above.size == 0:
        raise ModelError(f"{what} never reaches {level:.6g} V")
    k = int(above[0])
    if k == 0:
        raise ModelError(f"{what} starts at or above {level:.6g} V")
    return time[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (time[k] - time[k - 1])


def measure(time, wave, vin, thresholds=None):
    """Timing of a rising sink: delay from the input's first crossing of its point to the sink's, and slew
    between the sink's first crossings of the lower and upper points, each interpolated linearly. The
    swing is the input's last value; `thresholds` (the kit header's) replaces the INPUT_POINT to SLEW_UPPER
    percentages."""
    time, wave, vin = (np.asarray(a, dtype=float) for a in (time, wave, vin))
    if not time.shape == wave.shape == vin.shape or time.ndim != 1 or time.size < 2:
        raise ModelError(f"time {time.shape}, wave {wave.shape} and input {vin.shape} do not match")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(vin))):
        raise ModelError("waveform holds a value that is not finite")
    vdd = vin[-1]
    if not vdd > 0:
        raise ModelError(f"input ends at {vdd!r} V; a rising input is needed")
    if thresholds is None:
        points = (INPUT_POINT, OUTPUT_POINT, SLEW_LOWER, SLEW_UPPER)
    else:
        points = (thresholds.input_rise, thresholds.output_rise, thresholds.slew_lower_rise,
                  thresholds.slew_upper_rise)
    entry, half, low, high = (p / 100 * vdd for p in points)
    delay = _crossing(time, wave, half, "sink") - _crossing(time, vin, entry, "input")
    slew = _crossing(time, wave, high, "sink") - _crossing(time, wave, low, "sink")
    return Timing(delay, slew)


# ---------------------------------------------------------------------------
# step and run length
# ---------------------------------------------------------------------------

def time_step(tree):
    """At most a hundredth of the ramp and a twentieth of the shortest segment flight (segments without
    inductance have none)."""
    step = tree.driver.rise / RAMP_SHARE
    flights = [flight(s) for s in tree.segments if flight(s) > 0]
    if flights:
        step = min(step, min(flights) / FLIGHT_SHARE)
    if not math.isfinite(step) or step <= 0:
        raise ModelError(f"{tree.source}: time step {step!r} s from a ramp of {tree.driver.rise!r} s")
    return step


def path_flight(tree):
    """The longest flight from the driver to a segment's far end, in s."""
    reach = {"driver": 0.0}
    for segment in tree.segments:
        reach[segment.name] = reach[segment.parent] + flight(segment)
    return max(reach.values())


def elmore(reduced, outputs):
    """Elmore delay of each output from the reduced model's first two moments, in s."""
    moment0 = linalg.solve(reduced.G, reduced.B[:, 0])
    moment1 = linalg.solve(reduced.G, reduced.C @ moment0)
    found = {}
    for name, index in outputs.items():
        row = reduced.V[index, :]
        found[name] = (row @ moment1) / (row @ moment0)
    return found


def run(reduced, outputs, resistance, ramp, step, stop, vdd=1.0, t0=T0, thresholds=None):
    """Timing of every output, doubling the run up to EXTENSIONS times until each sink passes REACH of the
    swing; returns ({sink: Timing}, the run's end)."""
    for _ in range(EXTENSIONS + 1):
        time, vin, waves = simulate(reduced, outputs, ramp, vdd, t0, step, stop, resistance)
        short = [name for name, wave in waves.items() if not np.any(wave >= REACH * vdd)]
        if not short:
            return {name: measure(time, wave, vin, thresholds) for name, wave in waves.items()}, stop
        stop *= 2
    raise ModelError(f"sinks {', '.join(short)} never reach {REACH:.0%} of the swing within {stop / 2:.3e} s "
                     f"at order {reduced.order}")


# ---------------------------------------------------------------------------
# order rule
# ---------------------------------------------------------------------------

def _moves(lower, upper, q):
    if set(lower) != set(upper):
        raise ModelError(f"orders {q} and {q + STRIDE} time different sinks")
    worst = 0.0
    for name in upper:
        for a, b in zip(lower[name], upper[name]):
            if not (math.isfinite(a) and math.isfinite(b)) or b == 0:
                raise ModelError(f"order {q + STRIDE}: sink {name} gives {b!r} s against {a!r} s")
            worst = max(worst, abs(a - b) / abs(b))
    return worst


def accepted(results):
    """The accepted order of {q: {sink: (delay, slew)}}, or None: the highest of q, q + 2 and q + 4 once
    both comparisons of q with q + 2 and of q + 2 with q + 4 move every delay and slew by less than AGREE."""
    for q in sorted(results):
        if all(q + k * STRIDE in results for k in range(1, RUNS + 1)):
            if all(_moves(results[q + k * STRIDE], results[q + (k + 1) * STRIDE], q + k * STRIDE) < AGREE
                   for k in range(RUNS)):
                return q + RUNS * STRIDE
    return None


def search(evaluate, source="tree"):
    """Orders START, START + 2, ... up to CAP through `evaluate(q) -> {sink: (delay, slew)}` until one is
    accepted; returns (that order, its results)."""
    results = {}
    for q in range(START, CAP + 1, STRIDE):
        results[q] = evaluate(q)
        order = accepted(results)
        if order is not None:
            return order, results[order]
    raise ModelError(f"{source}: no order up to {CAP} settles every sink's delay and slew to {AGREE:.1%} "
                     f"over {RUNS} comparisons of q with q + {STRIDE}")


# ---------------------------------------------------------------------------
# tree
# ---------------------------------------------------------------------------

def reduce(tree, sections=None, thresholds=None):
    """({sink: Timing(delay, slew)} in s, accepted order) of the reduced model of a built tree. Sinks on
    quiet lines are not timed. The model is linear, so a unit swing stands for any VDD."""
    stamped = stamp(tree, sections)
    quiet = quiet_lines(tree)
    outputs = {s.name: stamped.outputs[s.name] for s in tree.sinks if s.at not in quiet}
    if not outputs:
        raise ModelError(f"{tree.source}: every sink sits on a quiet line")
    resistance = stamped.resistance
    step = time_step(tree)

    # Arnoldi bases are nested, so one basis at the cap serves every order
    G, C, B = stamped.G, stamped.C, stamped.B
    basis = prima(G, C, B, CAP).V
    stop = None

    def evaluate(q):
        nonlocal stop
        reduced = project(G, C, B, basis[:, :q])
        if stop is None:
            slowest = max(max(elmore(reduced, outputs).values()), path_flight(tree))
            stop = T0 + tree.driver.rise + WINDOW * slowest
        found, stop = run(reduced, outputs, resistance, tree.driver.rise, step, stop, thresholds=thresholds)
        return found

    order, found = search(evaluate, tree.source)
    return found, order
