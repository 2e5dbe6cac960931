# ---------------------------------------------------------------------------
# table.py: Liberty table lookup, bilinear as in OpenSTA
# ---------------------------------------------------------------------------

import bisect

import numpy as np


def interval(axis, x):
    """Lower index of the interval used for x; the end intervals extend outwards."""
    n = len(axis)
    if n < 2:
        raise ValueError("an axis needs at least two points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"axis does not increase: {list(axis)}")
    return min(max(bisect.bisect_right(axis, x) - 1, 0), n - 2)


def lookup(index_1, index_2, values, x1, x2):
    """Bilinear interpolation inside the grid, linear extrapolation outside it."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table is {values.shape}, indexes are {len(index_1)} by {len(index_2)}")
    i, j = interval(list(index_1), x1), interval(list(index_2), x2)
    t = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - t) * (1 - u) * values[i, j] + t * (1 - u) * values[i + 1, j]
                 + (1 - t) * u * values[i, j + 1] + t * u * values[i + 1, j + 1])
