# ---------------------------------------------------------------------------
# thevenin.py: Thevenin source of a cell from its ECSM waveforms
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PPoly
from scipy.optimize import brentq

from ..liberty.ecsm import EcsmError, waveform_at
from ..liberty.table import interval

HALF          = 0.5        # share of the swing whose delay against load gives Rd
LIMITER       = 3.0        # Fritsch-Carlson radius; slopes inside it keep each cubic piece monotone
SAME_SHARE    = 1e-9       # two shares closer than this are the same fraction
LOW_LIMIT     = -1.0       # least vth, in swings
HIGH_LIMIT    = 2.0        # greatest vth, in swings
TIME_UNIT     = "1ns"
LOAD_UNIT     = ("1", "pf")
TABLE_MATCH   = 2e-6       # ns, relative above 1 ns: a set against the library tables, both printed to 7 digits


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# group and waveform set
# ---------------------------------------------------------------------------

def check_units(sidecar, where):
    """The sidecar's times must be in ns and its loads in pF, as the kit header has them."""
    unit = sidecar.header.get("time_unit")
    if unit != TIME_UNIT:
        raise FitError(f"{where}: field time_unit is {unit!r}, {TIME_UNIT} is needed")
    load = sidecar.header.get("capacitive_load_unit")
    if load is None or len(load) != 2 or (str(load[0]).strip(), str(load[1]).strip().lower()) != LOAD_UNIT:
        raise FitError(f"{where}: field capacitive_load_unit is {load!r}, 1 pf is needed")


def _plain(text):
    return None if text is None else "".join(str(text).split())


def same_when(first, second):
    """Two when conditions match when they are equal apart from spaces."""
    return _plain(first) == _plain(second)


def select_group(sidecar, related_pin, pin, when):
    """The timing group of the arc; `when` names it where the arc has several, None takes the only one."""
    groups = [g for g in sidecar.groups if g.related_pin == related_pin and g.pin == pin]
    if not groups:
        raise FitError(f"{sidecar.cell} has no ECSM timing group from {related_pin} to {pin}")
    if when is None:
        if len(groups) != 1:
            names = ", ".join(str(g.when) for g in groups)
            raise FitError(f"{sidecar.cell} {related_pin} to {pin} has {len(groups)} timing groups ({names}); "
                           "name one by its when")
        return groups[0]
    found = [g for g in groups if same_when(g.when, when)]
    if len(found) != 1:
        names = ", ".join(str(g.when) for g in groups)
        raise FitError(f"{sidecar.cell} {related_pin} to {pin}: {len(found)} timing groups have when {when} "
                       f"(groups: {names})")
    return found[0]


def waveform_set(group, edge):
    """The group's waveforms of the output edge. A set filed under the other edge is refused."""
    if edge not in ("rise", "fall"):
        raise FitError(f"output edge {edge!r} is neither rise nor fall")
    waves = group.sets.get(edge)
    if waves is None:
        raise FitError(f"{group.describe()} has no {edge} waveform set (it has {', '.join(sorted(group.sets))})")
    if waves.edge != edge:
        raise FitError(f"{group.describe()}: the set held for the {edge} edge is the {waves.edge} waveform set")
    return waves


def check_tables(waves, delay, transition, where, tolerance=TABLE_MATCH):
    """The set's 50% crossings and 20 to 80% spans must equal the written library's delay and transition
    tables of the same edge at every grid point; a set filed under the other edge does not. `delay` and
    `transition` are (index_1, index_2, values)."""
    half, low, high = (_share_column(waves, share) for share in (HALF, 0.2, 0.8))
    for name, (index_1, index_2, values), column in (("delay", delay, None), ("transition", transition, 1)):
        if list(index_1) != list(waves.slews) or list(index_2) != list(waves.loads):
            raise FitError(f"{where}: the {waves.edge} {name} table's grid is not the waveform set's")
        found = waves.times[:, :, half] if column is None else waves.times[:, :, high] - waves.times[:, :, low]
        miss = np.abs(found - np.asarray(values, dtype=float))
        worst = np.unravel_index(int(np.argmax(miss)), miss.shape)
        if miss[worst] > tolerance * max(1.0, abs(float(np.asarray(values)[worst]))):
            raise FitError(f"{where}: the {waves.edge} waveform set misses the {name} table by "
                           f"{miss[worst] * 1e3:.4g} ps at slew {waves.slews[worst[0]]:g} ns, load "
                           f"{waves.loads[worst[1]]:g} pF")


def _share_column(waves, share):
    for k, fraction in enumerate(waves.fractions):
        if abs(fraction - share) < SAME_SHARE:
            return k
    raise FitError(f"the {waves.edge} waveform set has no {share:g} fraction")


# ---------------------------------------------------------------------------
# table lookups
# ---------------------------------------------------------------------------

def check_grid(waves, slew, ceff):
    """A slew or Ceff off the waveform grid is an error; nothing is extrapolated."""
    if not waves.slews[0] <= slew <= waves.slews[-1]:
        raise FitError(f"slew {slew:g} ns lies off the {waves.edge} waveform grid "
                       f"({waves.slews[0]:g} to {waves.slews[-1]:g} ns)")
    if not waves.loads[0] <= ceff <= waves.loads[-1]:
        raise FitError(f"Ceff {ceff:g} pF lies off the {waves.edge} waveform grid "
                       f"({waves.loads[0]:g} to {waves.loads[-1]:g} pF)")


def crossings(waves, slew, ceff):
    """Crossing times (ns) at the set's fractions, interpolated by the sidecar reader."""
    check_grid(waves, slew, ceff)
    try:
        return np.asarray(waveform_at(waves, slew, ceff), dtype=float)
    except EcsmError as error:
        raise FitError(str(error)) from None


def _load_slope(waves, column, slew, j):
    """d(time)/d(load) of one column over load interval j, bilinear in slew."""
    i = interval(waves.slews, slew)
    t = (slew - waves.slews[i]) / (waves.slews[i + 1] - waves.slews[i])
    w = waves.times[:, :, column]
    span = waves.loads[j + 1] - waves.loads[j]
    return ((1 - t) * (w[i, j + 1] - w[i, j]) + t * (w[i + 1, j + 1] - w[i + 1, j])) / span


def resistance(waves, slew, ceff):
    """Rd in kohm: the slope of the 50% crossing against load at Ceff over ln 2. The bilinear table has a
    kink at an inner grid load, where the two neighbouring slopes are averaged."""
    check_grid(waves, slew, ceff)
    column = _share_column(waves, HALF)
    loads = waves.loads
    j = interval(loads, ceff)
    slope = _load_slope(waves, column, slew, j)
    if 0 < j and ceff == loads[j]:
        slope = (slope + _load_slope(waves, column, slew, j - 1)) / 2
    rd = slope / math.log(2)
    if not math.isfinite(rd) or rd <= 0:
        raise FitError(f"the 50% crossing of the {waves.edge} set does not grow with load at Ceff {ceff:g} pF "
                       f"(slope {slope:.4g} ns/pF)")
    return rd


# ---------------------------------------------------------------------------
# waveform
# ---------------------------------------------------------------------------

def _end_slopes(times, shares):
    """Slopes of the exponential ends: the approach to 0 through the first two crossings and the approach to
    1 through the last two. PCHIP's own end rule can give a zero slope, which no exponential matches."""
    first = shares[0] * math.log(shares[1] / shares[0]) / (times[1] - times[0])
    last = (1 - shares[-1]) * math.log((1 - shares[-2]) / (1 - shares[-1])) / (times[-1] - times[-2])
    return first, last


def _slopes(times, shares):
    """PCHIP slopes inside, exponential ends, limited to the Fritsch-Carlson circle. The end slopes are kept
    and only their inner neighbours give way, so the ends still match their exponentials."""
    h = np.diff(times)
    delta = np.diff(shares) / h
    d = np.zeros(len(times))
    for k in range(1, len(times) - 1):
        w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
        d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    d[0], d[-1] = _end_slopes(times, shares)
    last = len(h) - 1
    for k in range(len(h)):
        alpha, beta = d[k] / delta[k], d[k + 1] / delta[k]
        if alpha * alpha + beta * beta <= LIMITER * LIMITER:
            continue
        if k == 0:
            d[1] = delta[0] * math.sqrt(max(LIMITER ** 2 - alpha ** 2, 0.0))
        elif k == last:
            d[k] = delta[k] * math.sqrt(max(LIMITER ** 2 - beta ** 2, 0.0))
        else:
            scale = LIMITER / math.hypot(alpha, beta)
            d[k], d[k + 1] = d[k] * scale, d[k + 1] * scale
    return d


@dataclass
class Source:
    """The output waveform into a lumped Ceff as shares of the swing travelled, against ns from the input's
    50% crossing, and the Thevenin source vth = v + Rd Ceff dv/dt behind Rd."""
    edge: str
    slew: float                # ns
    ceff: float                # pF
    rd: float                  # kohm
    shares: np.ndarray
    times: np.ndarray          # ns
    cubic: CubicHermiteSpline
    rise_time: float           # ns, leading exponential's time constant
    fall_time: float           # ns, trailing exponential's time constant

    @property
    def tau(self):
        """Rd Ceff in ns."""
        return self.rd * self.ceff

    def wave(self, t):
        t = np.asarray(t, dtype=float)
        first, last = self.times[0], self.times[-1]
        found = np.empty_like(t)
        before, after = t < first, t > last
        inside = ~(before | after)
        found[before] = self.shares[0] * np.exp((t[before] - first) / self.rise_time)
        found[after] = 1 - (1 - self.shares[-1]) * np.exp(-(t[after] - last) / self.fall_time)
        found[inside] = self.cubic(t[inside])
        return found

    def slope(self, t):
        """dv/dt in swings per ns, analytic on every piece."""
        t = np.asarray(t, dtype=float)
        first, last = self.times[0], self.times[-1]
        found = np.empty_like(t)
        before, after = t < first, t > last
        inside = ~(before | after)
        found[before] = self.shares[0] / self.rise_time * np.exp((t[before] - first) / self.rise_time)
        found[after] = (1 - self.shares[-1]) / self.fall_time * np.exp(-(t[after] - last) / self.fall_time)
        found[inside] = self.cubic(t[inside], 1)
        return found

    def source(self, t, rd=None):
        """vth in swings; `rd` (kohm) replaces Rd, as the sensitivity runs need."""
        rd = self.rd if rd is None else rd
        return self.wave(t) + rd * self.ceff * self.slope(t)

    def source_range(self, rd=None):
        """(least, greatest) vth in swings over all time: the extremes of each cubic piece, the joins, and
        the rails that the exponential ends approach."""
        tau = (self.rd if rd is None else rd) * self.ceff
        c = self.cubic.c
        pieces = np.array([c[0], c[1] + 3 * tau * c[0], c[2] + 2 * tau * c[1], c[3] + tau * c[2]])
        poly = PPoly(pieces, self.cubic.x)
        points = [self.cubic.x, poly.derivative().roots(extrapolate=False)]
        values = np.concatenate([poly(np.concatenate(points)), [0.0, 1.0]])
        values = values[np.isfinite(values)]
        return float(values.min()), float(values.max())

    def crossing(self, share):
        """Time (ns) at which the waveform passes a share of the swing."""
        if not 0 < share < 1:
            raise FitError(f"share {share!r} of the swing lies outside 0 to 1")
        for k, known in enumerate(self.shares):
            if abs(known - share) < SAME_SHARE:
                return float(self.times[k])
        if share < self.shares[0]:
            return float(self.times[0] + self.rise_time * math.log(share / self.shares[0]))
        if share > self.shares[-1]:
            return float(self.times[-1] - self.fall_time * math.log((1 - share) / (1 - self.shares[-1])))
        k = int(np.searchsorted(self.shares, share)) - 1
        return float(brentq(lambda t: float(self.cubic(t)) - share, self.times[k], self.times[k + 1],
                            xtol=1e-15, rtol=1e-14))

    def start(self, floor):
        """Time (ns) at which the leading exponential stands at `floor` swings."""
        return float(self.times[0] + self.rise_time * math.log(floor / self.shares[0]))


def waveform(shares, times, edge="rise", slew=math.nan, ceff=math.nan, rd=math.nan):
    """The monotone cubic through the crossings with exponential ends that match its value and slope."""
    shares, times = np.asarray(shares, dtype=float), np.asarray(times, dtype=float)
    if shares.ndim != 1 or shares.shape != times.shape or len(shares) < 3:
        raise FitError(f"{len(shares)} shares and {len(times)} crossing times; at least 3 of each are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))):
        raise FitError("a crossing time or share is not finite")
    if not 0 < shares[0] or not shares[-1] < 1 or np.any(np.diff(shares) <= 0):
        raise FitError(f"shares must rise strictly inside 0 to 1: {shares.tolist()}")
    if np.any(np.diff(times) <= 0):
        raise FitError(f"crossing times do not rise strictly with the share: {times.tolist()} ns")
    slopes = _slopes(times, shares)
    cubic = CubicHermiteSpline(times, shares, slopes)
    return Source(edge, slew, ceff, rd, shares, times, cubic, shares[0] / slopes[0],
                  (1 - shares[-1]) / slopes[-1])


def fit(waves, edge, slew, ceff):
    """The Thevenin source of one waveform set at an input slew (ns) and Ceff (pF), both inside its grid."""
    if waves.edge != edge:
        raise FitError(f"the {waves.edge} waveform set cannot drive a {edge} edge")
    times = crossings(waves, slew, ceff)
    rd = resistance(waves, slew, ceff)
    return waveform(waves.fractions, times, edge, slew, ceff, rd)


def check_range(low, high, where="vth"):
    """vth (in swings) must stay between -VDD and 2 VDD."""
    if not (LOW_LIMIT <= low and high <= HIGH_LIMIT):
        raise FitError(f"{where} spans {low:.4g} to {high:.4g} swings, outside {LOW_LIMIT:g} to {HIGH_LIMIT:g}")
