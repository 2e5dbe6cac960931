# ---------------------------------------------------------------------------
# test_kit.py: kit paths, kit Liberty, LEF and ramp length
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from uvula.kit.lef import cell_size
from uvula.kit.liberty import KitLiberty
from uvula.kit.paths import Kit, KitError

FLOP  = "sky130_fd_sc_hd__dfrtp_2"
SMALL = Path(__file__).resolve().parent / "cases" / "unit" / "small_kit.lib"


# ---------------------------------------------------------------------------
# kit paths
# ---------------------------------------------------------------------------

def test_real_kit_files_exist(kit):
    for path in (kit.models, kit.schematic_netlist, kit.lef, kit.liberty("tt_025C_1v80"), kit.techlef()):
        assert path.is_file()


def test_missing_kit_file_names_path(tmp_path):
    kit = Kit(root=tmp_path)
    with pytest.raises(KitError) as caught:
        kit.models
    assert str(tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice") in str(caught.value)
    with pytest.raises(KitError) as caught:
        kit.liberty("tt_025C_1v80")
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in str(caught.value)
    assert str(tmp_path) in str(caught.value)


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match=r"unknown kit nokit/sky130_fd_sc_hd"):
        Kit(name="nokit", root="/opt/pdk")


def test_wrong_library_name_fails():
    with pytest.raises(KitError, match=r"unknown kit sky130A/nokit"):
        Kit(library="nokit", root="/opt/pdk")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


# ---------------------------------------------------------------------------
# kit Liberty, hand-written
# ---------------------------------------------------------------------------

def test_small_library_thresholds_by_field():
    # every threshold differs, so a field read into the wrong slot shows
    thresholds = KitLiberty(SMALL, ["small_inv"]).thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (40.0, 60.0)
    assert (thresholds.output_rise, thresholds.output_fall) == (45.0, 55.0)
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise) == (20.0, 80.0)
    assert (thresholds.slew_lower_fall, thresholds.slew_upper_fall) == (10.0, 90.0)
    assert thresholds.slew_derate == 0.5


def test_small_library_grid_order():
    index_1, index_2 = KitLiberty(SMALL, ["small_inv"]).grid("small_inv", "Y", "A", "combinational")
    assert list(index_1) == [0.01, 0.1, 1.0]
    assert list(index_2) == [0.001, 0.01]


def test_grid_not_increasing_fails():
    library = KitLiberty(SMALL, ["small_flat"])
    with pytest.raises(KitError, match=r"small_flat/Y cell_rise from A index not increasing"):
        library.grid("small_flat", "Y", "A", "combinational")


def test_missing_timing_type_names_cell_and_pin():
    library = KitLiberty(SMALL, ["small_inv"])
    with pytest.raises(KitError, match=r"small_inv/Y has no cell_rise table from A \(rising_edge\)"):
        library.grid("small_inv", "Y", "A", "rising_edge")
    with pytest.raises(KitError, match=r"small_inv/Y has no cell_rise table from B \(combinational\)"):
        library.grid("small_inv", "Y", "B", "combinational")


# liberty-parser's get_group asserts on a missing group instead of returning None
GET_GROUP = "kit/liberty.py:{} calls get_group, which raises AssertionError, not KitError, on a missing group"


def test_missing_table_names_cell_and_pin():
    library = KitLiberty(SMALL, ["small_inv"])
    with pytest.raises(KitError, match=r"small_inv/Y has no cell_fall table from A \(combinational\)"):
        library.grid("small_inv", "Y", "A", "combinational", "cell_fall")


def test_missing_pin_names_cell_and_pin():
    library = KitLiberty(SMALL, ["small_inv"])
    with pytest.raises(KitError, match=r"small_inv has no pin Z"):
        library.grid("small_inv", "Z", "A", "combinational")


def test_grid_of_unread_cell_names_cell():
    library = KitLiberty(SMALL, ["small_inv"])
    with pytest.raises(KitError, match=r"cell small_flat not found"):
        library.grid("small_flat", "Y", "A", "combinational")


def test_missing_cell_fails():
    with pytest.raises(KitError, match=r"small_kit\.lib: cell nocell not found"):
        KitLiberty(SMALL, ["nocell"])


def test_missing_liberty_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError, match=re.escape(f"{path}: cannot read")):
        KitLiberty(path, ["small_inv"])


# ---------------------------------------------------------------------------
# kit Liberty, garbled
# ---------------------------------------------------------------------------

GARBLED = [
    ("    slew_lower_threshold_pct_rise : 20;\n", "", "header lacks slew_lower_threshold_pct_rise"),
    ("    driver_model : \"ramp\";\n", "", "header lacks driver_model"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit 1ps is not 1ns"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', "capacitive_load_unit is not 1 pf"),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "voltage_unit is not 1V"),
    ('driver_model : "ramp";', 'driver_model : "nokit";', "driver_model nokit is not ramp"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 100;",
     "threshold slew_upper_rise out of range"),
    ("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 0;",
     "threshold slew_lower_fall out of range"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;",
     "slew_derate_from_library must be positive"),
    ('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", 1.8;', "header does not parse at line"),
]


@pytest.mark.parametrize("old, new, message", GARBLED, ids=[case[2].replace(" ", "_") for case in GARBLED])
def test_garbled_header_fails(variant, old, new, message):
    path = variant("small_kit.lib", old, new)
    with pytest.raises(KitError) as caught:
        KitLiberty(path, ["small_inv"])
    assert str(caught.value).startswith(f"{path}: ")
    assert message in str(caught.value)


def test_missing_driver_waveform_fails(variant):
    path = variant("small_kit.lib", "normalized_driver_waveform (", "normalized_driver_shape (")
    with pytest.raises(KitError, match=re.escape(f"{path}: header lacks normalized_driver_waveform")):
        KitLiberty(path, ["small_inv"])


def test_threshold_just_inside_range_passes(variant):
    path = variant("small_kit.lib", "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 99.9;")
    assert KitLiberty(path, ["small_inv"]).thresholds.slew_upper_rise == 99.9


def test_cut_short_mid_cell_fails(tmp_path):
    text = SMALL.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[:text.index('values ("1, 2"')])
    with pytest.raises(KitError, match=re.escape(f"{path}: cell small_inv is cut short")):
        KitLiberty(path, ["small_inv"])


def test_cut_short_in_comment_fails(tmp_path):
    text = SMALL.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[:text.index("cell_rise")] + "/* cut here")
    with pytest.raises(KitError, match=re.escape(f"{path}: cell small_inv is cut short")):
        KitLiberty(path, ["small_inv"])


def test_not_a_library_fails(tmp_path):
    path = tmp_path / "table.lib"
    path.write_text("cell_rise 1 2 3\n")
    with pytest.raises(KitError, match=re.escape(f"{path}: not a Liberty library")):
        KitLiberty(path, ["small_inv"])


def test_parse_error_names_file_line(variant):
    path = variant("small_kit.lib", 'index_1 ("0.01, 0.1, 0.1");', 'index_1 ("0.01, 0.1, 0.1";')
    line = 1 + path.read_text()[:path.read_text().index('index_1 ("0.01, 0.1, 0.1";')].count("\n")
    with pytest.raises(KitError) as caught:
        KitLiberty(path, ["small_flat"])
    assert f"line {line}," in str(caught.value)


def test_leading_comment_accepted(tmp_path):
    path = tmp_path / "commented.lib"
    path.write_text("/* kit banner */\n" + SMALL.read_text())
    assert KitLiberty(path, ["small_inv"]).thresholds.slew_derate == 0.5


# ---------------------------------------------------------------------------
# kit Liberty, real kit
# ---------------------------------------------------------------------------

def _kit_grid_by_text(path, cell, pin, related_pin, timing_type, table):
    """The same grid read with plain text searches, as a second reading."""
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    start = text.index(f'pin ("{pin}")', start)
    end = text.index("\n        pin (", start)
    for chunk in text[start:end].split("timing () {")[1:]:
        if f'related_pin : "{related_pin}";' in chunk and f'timing_type : "{timing_type}";' in chunk:
            group = chunk[chunk.index(f"{table} ("):]
            index_1 = re.search(r'index_1\("([^"]+)"\)', group)[1]
            index_2 = re.search(r'index_2\("([^"]+)"\)', group)[1]
            return [float(v) for v in index_1.split(",")], [float(v) for v in index_2.split(",")]
    raise AssertionError("no such timing group in the kit text")


def test_real_flop_grid(kit, kit_liberty):
    index_1, index_2 = kit_liberty.grid(FLOP, "Q", "CLK", "rising_edge")
    assert len(index_1) == 7 and len(index_2) == 7
    assert np.all(np.diff(index_1) > 0) and np.all(np.diff(index_2) > 0)
    slews, loads = _kit_grid_by_text(kit.liberty("tt_025C_1v80"), FLOP, "Q", "CLK", "rising_edge", "cell_rise")
    assert np.allclose(index_1, slews, rtol=1e-9, atol=0)
    assert np.allclose(index_2, loads, rtol=1e-9, atol=0)


def test_real_thresholds(kit_liberty):
    thresholds = kit_liberty.thresholds
    assert (thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall) \
        == (50.0, 50.0, 50.0, 50.0)
    assert (thresholds.slew_lower_rise, thresholds.slew_lower_fall) == (20.0, 20.0)
    assert (thresholds.slew_upper_rise, thresholds.slew_upper_fall) == (80.0, 80.0)
    assert thresholds.slew_derate == 1.0


def test_real_missing_arc_names_cell_and_pin(kit_liberty):
    with pytest.raises(KitError) as caught:
        kit_liberty.grid(FLOP, "Q", "D", "rising_edge")
    assert f"{FLOP}/Q has no cell_rise table from D (rising_edge)" in str(caught.value)


def test_real_missing_table_names_cell_and_pin(kit_liberty):
    with pytest.raises(KitError) as caught:
        kit_liberty.grid(FLOP, "Q", "CLK", "rising_edge", "rise_constraint")
    assert f"{FLOP}/Q has no rise_constraint table from CLK" in str(caught.value)


# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------

def test_flop_cell_size(kit):
    assert cell_size(kit.lef, FLOP) == pytest.approx((9.66, 2.72), abs=1e-9)


def test_missing_macro_fails(kit):
    with pytest.raises(KitError, match=r"no MACRO sky130_fd_sc_hd__nocell"):
        cell_size(kit.lef, "sky130_fd_sc_hd__nocell")


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "small.lef"
    path.write_text("MACRO small_inv\n  CLASS CORE ;\nEND small_inv\n")
    with pytest.raises(KitError, match=r"MACRO small_inv has no SIZE"):
        cell_size(path, "small_inv")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KitError, match=r"absent\.lef: cannot read"):
        cell_size(tmp_path / "absent.lef", FLOP)


# ---------------------------------------------------------------------------
# ramp length
# ---------------------------------------------------------------------------

SLEWS = (0.01, 0.1224745, 1.5)


def test_kit_ramp_is_slew_over_span(kit_liberty):
    # a 10 to 90 ramp would be s/0.8
    for slew in SLEWS:
        assert kit_liberty.thresholds.ramp_time(slew, "rise") == pytest.approx(slew / 0.6, rel=1e-12)
        assert kit_liberty.thresholds.ramp_time(slew, "fall") == pytest.approx(slew / 0.6, rel=1e-12)


def test_ramp_uses_own_edge_thresholds(thresholds):
    unequal = thresholds(lower_rise=20, upper_rise=80, lower_fall=10, upper_fall=90)
    for slew in SLEWS:
        assert unequal.ramp_time(slew, "rise") == pytest.approx(slew / 0.6, rel=1e-12)
        assert unequal.ramp_time(slew, "fall") == pytest.approx(slew / 0.8, rel=1e-12)


def test_ramp_derate_direction(thresholds):
    # Liberty: a table slew times slew_derate_from_library is the time between the slew thresholds
    derated = thresholds(derate=0.5)
    for slew in SLEWS:
        ramp = derated.ramp_time(slew, "rise")
        between = ramp * (80 - 20) / 100
        assert between == pytest.approx(slew * 0.5, rel=1e-12)
        assert between != pytest.approx(slew / 0.5, rel=1e-3)
