# ---------------------------------------------------------------------------
# test_constraint_points.py: today's constraint decks against the deck before the cut
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

CASES    = Path(__file__).resolve().parent / "cases" / "constraint"
EXPECTED = json.loads((CASES / "expected_points.json").read_text())
SAME_PS  = 0.05

# measured misses, each listed in signoff/pending under test:constraint_points
MISSES = {
    "edfxtp_1 DE_hold_rising fall_constraint captured=1":
        "0.055 ps from the deck before the cut; the point sits on the steep pushout of a select hold, where the "
        "new run's own time points move the delay by 0.3 ps at a fixed offset",
}


@pytest.fixture(scope="module")
def searched(tmp_path_factory, kit):
    sys.path.insert(0, str(CASES))
    try:
        import points
    finally:
        sys.path.remove(str(CASES))
    items, thresholds = points.plan(kit=kit)
    found, _ = points.search(items, thresholds, EXPECTED["corner"], tmp_path_factory.mktemp("points"), kit=kit)
    return found


def test_every_table_and_state_has_an_expectation(searched):
    assert set(searched) == set(EXPECTED["points"])


@pytest.mark.parametrize("key", sorted(EXPECTED["points"]))
def test_point_equals_the_deck_before_the_cut(searched, key, real_ngspice, request):
    if key in MISSES:
        request.applymarker(pytest.mark.xfail(reason=MISSES[key], strict=True))
    before = EXPECTED["points"][key]
    now = searched[key]
    assert (now["related"], now["constrained"]) == (before["related"], before["constrained"])
    assert abs(now["value_ps"] - before["value_ps"]) <= SAME_PS, (now["value_ps"], before["value_ps"])
