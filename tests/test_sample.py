# ---------------------------------------------------------------------------
# test_sample.py: the CI sample's plan from the committed library
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvula.char.sample import SampleError, committed_grids, plan
from uvula.char.spec import load

ROOT    = Path(__file__).resolve().parents[1]
GATE    = load(ROOT / "cells" / "dlclkp_1.toml")
LIBRARY = ROOT / "tests" / "cases" / "sample" / "dlclkp_1.lib"
LISTED  = {"miss:dlclkp_1:GATE_setup_rising:fall_constraint"}


def test_committed_table_listed_miss_and_neither():
    # GATE setup fall is in neither the library nor the list, so the plan stops and names it
    with pytest.raises(SampleError, match=r"GATE_setup_rising fall_constraint \(no committed table and no "
                                          r"pending row miss:dlclkp_1:GATE_setup_rising:fall_constraint\)"):
        plan(GATE, LIBRARY, set())
    # listed, it is passed over, and the committed tables take their own grids
    result = plan(GATE, LIBRARY, LISTED)
    assert result.listed == {("con", "GATE_setup_rising", "fall_constraint"):
                             "miss:dlclkp_1:GATE_setup_rising:fall_constraint"}
    assert result.grids[("con", "GATE_setup_rising", "rise_constraint")] == ([0.01, 0.5, 1.5], [0.01, 0.25, 1.5])
    assert result.grids[("con", "CLK_min_pulse_width", "fall_constraint")] == ([0.01, 0.0531, 1.5], None)
    assert result.grids[("arc", "CLK_GCLK_combinational")] == ([0.01, 0.1, 1.5], [0.0005, 0.01, 0.15])
    assert ("con", "GATE_setup_rising", "fall_constraint") not in result.grids


def test_committed_table_wins_over_a_stale_row():
    # a table in lib/ is simulated even if an old pending row still names it
    result = plan(GATE, LIBRARY, LISTED | {"miss:dlclkp_1:GATE_hold_rising:rise_constraint"})
    assert ("con", "GATE_hold_rising", "rise_constraint") in result.grids


def test_empty_index_entry_is_refused(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(LIBRARY.read_text().replace('index_1 ("0.01, 0.5, 1.5");', 'index_1 ("0.01, , 1.5");', 1))
    with pytest.raises(SampleError, match=r"index_1 has an empty entry"):
        committed_grids(broken, GATE.cell)


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(SampleError, match=r"committed library missing"):
        plan(GATE, tmp_path / "none.lib", LISTED)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:400])
    with pytest.raises(SampleError, match=r"does not parse"):
        plan(GATE, garbled, LISTED)


def test_groups_with_different_grids_are_refused(tmp_path):
    split = tmp_path / "split.lib"
    text = LIBRARY.read_text()
    last = text.rindex('index_1 ("0.01, 0.1, 1.5");')
    split.write_text(text[:last] + 'index_1 ("0.01, 0.2, 1.5");' + text[last + len('index_1 ("0.01, 0.1, 1.5");'):])
    with pytest.raises(SampleError, match=r"groups hold different grids"):
        plan(GATE, split, LISTED)
