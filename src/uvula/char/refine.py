# ---------------------------------------------------------------------------
# refine.py: grid refinement by midpoints and cell centres
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from itertools import product

import numpy as np

from ..liberty.table import lookup

SHARE, FLOOR_NS = 0.05, 0.002      # arc bound: 5% or 2 ps, whichever is larger
ROUNDS, CAP     = 4, 12            # refinement rounds, points per axis


class RefineError(Exception):
    pass


@dataclass
class Miss:
    ratio: float          # error over the arc bound
    error_ns: float
    table: str
    point: tuple


@dataclass
class Refined:
    index_1: list
    index_2: list
    values: dict                        # (slew, load) -> {table: ns}
    added_1: list = field(default_factory=list)
    added_2: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)   # table -> Miss at the worst midpoint or centre of the final grid
    simulated: int = 0
    fixed: bool = False                 # simulated on a given grid only, so `worst` holds nothing measured

    @property
    def passed(self):
        # a fixed grid was accepted when it was refined; anywhere else an unchecked grid fails
        if self.fixed:
            return True
        return bool(self.worst) and all(miss.ratio <= 1.0 for miss in self.worst.values())

    def table(self, name):
        return np.array([[self.values[(x1, x2)][name] for x2 in self.index_2] for x1 in self.index_1])


def bound(value, share=SHARE, floor=FLOOR_NS):
    return max(share * abs(value), floor)


def refine(index_1, index_2, simulate, tables, rounds=ROUNDS, cap=CAP, share=SHARE, floor=FLOOR_NS, known=None,
           fixed=False):
    """Simulates the grid, then adds each interval midpoint whose bilinear value misses by over half the bound.

    Each cell's centre is checked too. A centre that misses adds the midpoint of the axis along which its
    value bends more, so that the centre then lies on a grid line. `known` holds points already
    simulated, which are not simulated again. With `fixed` the grid alone is simulated, as it stands in
    a committed library, and nothing is checked or added."""
    axes = [sorted(float(x) for x in index_1), sorted(float(x) for x in index_2)]
    if len(axes[0]) > cap or len(axes[1]) > cap:
        raise RefineError(f"a starting axis holds more than {cap} points")
    if not tables:
        raise RefineError("no table to refine")
    known = dict(known or {})
    result = Refined([], [], known)

    def need(points):
        todo = [p for p in dict.fromkeys(points) if p not in known]
        if not todo:
            return
        got = simulate(todo)
        for p in todo:
            if p not in got or any(t not in got[p] for t in tables):
                raise RefineError(f"simulation returned no value at slew {p[0]:g} ns, load {p[1]:g} pF")
            known[p] = got[p]
        result.simulated += len(todo)

    def intervals(n):
        return list(zip(axes[n], axes[n][1:]))

    def misses_at(points, grids):
        misses = {}
        for p in points:
            for t in tables:
                simulated = known[p][t]
                error = abs(lookup(axes[0], axes[1], grids[t], *p) - simulated)
                ratio = error / bound(simulated, share, floor)
                if t not in misses or ratio > misses[t].ratio:
                    misses[t] = Miss(ratio, error, t, p)
        return misses

    def bend(centre, ends):
        # the largest share of the bound by which the centre leaves the straight line between two points
        return max(abs(0.5 * (known[ends[0]][t] + known[ends[1]][t]) - known[centre][t])
                   / bound(known[centre][t], share, floor) for t in tables)

    need(list(product(*axes)))
    if fixed:
        result.index_1, result.index_2 = axes
        result.fixed = True
        return result

    checked = {}    # (axis, low, high) -> {table: Miss}
    centres = {}    # ((low, high) of axis 0, (low, high) of axis 1) -> {table: Miss}
    for round_number in range(rounds + 1):
        fresh = [(n, low, high) for n in (0, 1) for low, high in intervals(n) if (n, low, high) not in checked]
        cells = [(a, b) for a in intervals(0) for b in intervals(1) if (a, b) not in centres]
        if not fresh and not cells:
            break
        points = {}
        for n, low, high in fresh:
            middle = 0.5 * (low + high)
            points[(n, low, high)] = [(middle, x) if n == 0 else (x, middle) for x in axes[1 - n]]
        middles = {(a, b): (0.5 * sum(a), 0.5 * sum(b)) for a, b in cells}
        # a centre's neighbours on its cell's edges, which pick the line a miss adds, are midpoints of the
        # other axis; every interval is fresh whenever a cell is, so they are in this round's batch already
        edges = {(a, b): [(a[0], m[1]), (a[1], m[1]), (m[0], b[0]), (m[0], b[1])] for (a, b), m in middles.items()}
        need([p for group in points.values() for p in group] + list(middles.values())
             + [p for four in edges.values() for p in four])
        grids = {t: np.array([[known[(a, b)][t] for b in axes[1]] for a in axes[0]]) for t in tables}
        candidates = {}
        for key, group in points.items():
            checked[key] = misses_at(group, grids)
            worst = max(m.ratio for m in checked[key].values())
            if round_number < rounds and worst > 0.5:
                candidates[key] = worst
        for (a, b), centre in middles.items():
            centres[(a, b)] = misses_at([centre], grids)
            worst = max(m.ratio for m in centres[(a, b)].values())
            if round_number < rounds and worst > 0.5:
                along_0, along_1 = bend(centre, edges[(a, b)][:2]), bend(centre, edges[(a, b)][2:])
                key = (0, *a) if along_0 >= along_1 else (1, *b)
                candidates[key] = max(worst, candidates.get(key, 0.0))
        if not candidates:
            break
        added = False
        for (n, low, high), worst in sorted(candidates.items(), key=lambda item: (item[1], item[0]), reverse=True):
            if len(axes[n]) >= cap:
                continue
            middle = 0.5 * (low + high)
            axes[n] = sorted(axes[n] + [middle])
            (result.added_1 if n == 0 else result.added_2).append(middle)
            added = True
        if added:
            need(list(product(*axes)))
            # every interval and cell is checked again along the new grid lines; known points are reused
            checked.clear()
            centres.clear()
    for n in (0, 1):
        for low, high in intervals(n):
            if (n, low, high) not in checked:
                raise RefineError("an interval of the final grid was never checked")
    for a in intervals(0):
        for b in intervals(1):
            if (a, b) not in centres:
                raise RefineError("a cell of the final grid was never checked at its centre")
    for misses in [*checked.values(), *centres.values()]:
        for t, miss in misses.items():
            if t not in result.worst or miss.ratio > result.worst[t].ratio:
                result.worst[t] = miss
    result.index_1, result.index_2 = axes
    return result
