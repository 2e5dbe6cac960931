# ---------------------------------------------------------------------------
# states.py: slowest side state of an arc
# ---------------------------------------------------------------------------


class StateError(Exception):
    pass


def probe_points(index_1, index_2):
    """The four grid corners and the centre."""
    a, b = list(index_1), list(index_2)
    points = [(a[0], b[0]), (a[0], b[-1]), (a[-1], b[0]), (a[-1], b[-1]), (a[len(a) // 2], b[len(b) // 2])]
    return list(dict.fromkeys(points))


def slowest(results, edges, points):
    """Index of the slowest state per output edge, from each state's delays at the probe points."""
    if not results:
        raise StateError("no side state was simulated")
    choice, scores = {}, {}
    for edge in edges:
        totals = []
        for k, result in enumerate(results):
            try:
                totals.append(sum(result[p][f"cell_{edge}"] for p in points))
            except KeyError:
                raise StateError(f"state {k + 1} has no cell_{edge} at every probe point") from None
        best = max(range(len(totals)), key=lambda k: (totals[k], -k))
        choice[edge] = best
        scores[edge] = [t / len(points) for t in totals]
    return choice, scores
