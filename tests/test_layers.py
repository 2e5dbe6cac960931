# ---------------------------------------------------------------------------
# test_layers.py: layer data, temperature factor and coupling
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from uvula.kit.paths import Kit, KitError
from uvula.wires import layers
from uvula.wires.layers import LayerError

CASES = Path(__file__).resolve().parent / "cases" / "wires"


@pytest.fixture
def small_kit(tmp_path):
    """A kit root holding the hand-written LEF, RCX rules and resistor models as its nom files."""
    top = tmp_path / "sky130A"
    files = {"small.tlef":         "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
             "small.calibre":      "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre",
             "small_models.spice": "libs.tech/combined/continuous/models_resistors.spice"}
    for name, relative in files.items():
        (top / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, top / relative)
    return Kit(root=tmp_path)


def copy_with(tmp_path, source, old, new):
    text = Path(source).read_text()
    assert old in text, f"{old!r} not in {source}"
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new, 1))
    return path


def line_of(path, text):
    return next(at for at, line in enumerate(Path(path).read_text().splitlines(), 1) if text in line)


# ---------------------------------------------------------------------------
# technology LEF
# ---------------------------------------------------------------------------

def test_met5_nom_matches_lef_text(kit):
    # sky130_fd_sc_hd__nom.tlef, LAYER met5, read by eye
    met5 = layers.layer("met5", "nom", kit)
    assert met5.rpersq == 0.0285
    assert met5.cpersqdist == 6.32063e-6
    assert met5.edge_capacitance == 38.851e-6
    assert met5.thickness == 1.2
    assert met5.width == 1.6
    assert met5.spacing == 1.6


def test_met4_spacing_grows_for_wide_wires(kit):
    # SPACINGTABLE of met4: 0.3 um, 0.4 um for wires wider than 3 um
    met4 = layers.layer("met4", "nom", kit)
    assert (met4.width, met4.thickness, met4.spacing) == (0.3, 0.8, 0.3)
    assert met4.spacing_for(1.6) == 0.3
    assert met4.spacing_for(4.0) == 0.4
    assert met4.spacing_for(3.0) == 0.3


def test_variants_differ_in_sheet_resistance(kit):
    values = {variant: layers.layer("met5", variant, kit).rpersq for variant in layers.VARIANTS}
    assert values == {"nom": 0.0285, "min": 0.0212, "max": 0.0358}


def test_small_lef_every_field_in_place(small_kit):
    found = layers.read_layers(small_kit.techlef("nom"))
    assert sorted(found) == sorted(layers.LAYERS)
    li1, met1, met2, met5 = found["li1"], found["met1"], found["met2"], found["met5"]
    assert (li1.width, li1.spacing, li1.thickness) == (0.11, 0.12, 0.13)
    assert (li1.edge_capacitance, li1.cpersqdist, li1.rpersq) == (14e-6, 15e-6, 16.0)
    # plain SPACING is the minimum and the RANGE rule is left alone
    assert (met1.width, met1.spacing, met1.spacing_rules) == (0.21, 0.22, ((0.0, 0.22),))
    assert met2.spacing_for(2.0) == 0.32 and met2.spacing_for(4.0) == 0.37
    assert (met5.width, met5.spacing, met5.thickness, met5.rpersq) == (1.61, 1.62, 1.63, 0.066)


def test_spacing_table_takes_longest_run_and_larger_value(small_kit):
    # met4: PARALLELRUNLENGTH 0 10, WIDTH 0 0.52 0.58, WIDTH 3 0.59 0.57
    met4 = layers.layer("met4", "nom", small_kit)
    assert met4.spacing == 0.58
    assert met4.spacing_for(1.0) == 0.58
    assert met4.spacing_for(4.0) == 0.58


def test_unknown_layer_fails():
    with pytest.raises(LayerError, match=r"unknown layer 'met9x'; known layers: li1, met1, met2, met3, met4, met5"):
        layers.layer("met9x")


def test_unknown_variant_fails():
    with pytest.raises(LayerError, match=r"unknown variant 'typ'"):
        layers.layer("met5", "typ")


def test_garbled_lef_fails_with_line():
    path = CASES / "garbled.tlef"
    with pytest.raises(LayerError) as caught:
        layers.read_layers(path)
    assert f"{path} line {line_of(path, 'THICKNESS 1.6e3x')}: cannot parse THICKNESS of LAYER met5" in str(caught.value)


def test_missing_field_fails_naming_layer(tmp_path):
    path = copy_with(tmp_path, CASES / "small.tlef", "  EDGECAPACITANCE 44E-6 ;\n", "")
    with pytest.raises(LayerError, match=rf"{path}: LAYER met3 has no EDGECAPACITANCE"):
        layers.read_layers(path)


def test_missing_semicolon_fails_with_line(tmp_path):
    path = copy_with(tmp_path, CASES / "small.tlef", "THICKNESS 0.23 ;", "THICKNESS 0.23")
    with pytest.raises(LayerError, match=rf"{path} line {line_of(path, 'THICKNESS 0.23')}: cannot parse THICKNESS"):
        layers.read_layers(path)


def test_missing_end_fails(tmp_path):
    path = copy_with(tmp_path, CASES / "small.tlef", "END met2\n", "")
    with pytest.raises(LayerError, match=r"LAYER met3 starts inside LAYER met2"):
        layers.read_layers(path)


def test_bad_spacing_table_fails_with_line(tmp_path):
    path = copy_with(tmp_path, CASES / "small.tlef", "WIDTH 3 0.59 0.57 ;", "WIDTH 3 0.59 ;")
    start = line_of(path, "PARALLELRUNLENGTH 0 10") - 1
    with pytest.raises(LayerError, match=rf"{path} line {start}: cannot parse SPACINGTABLE"):
        layers.read_layers(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LayerError, match=r"nowhere.tlef: cannot read"):
        layers.read_layers(tmp_path / "nowhere.tlef")
    with pytest.raises(KitError, match=r"kit file missing: .*sky130_fd_sc_hd__nom.tlef"):
        layers.layer("met5", "nom", Kit(root=tmp_path))


# ---------------------------------------------------------------------------
# temperature factor
# ---------------------------------------------------------------------------

def test_factor_is_one_at_25_for_every_layer(kit):
    for name in layers.LAYERS:
        assert layers.temperature_factor(name, 25.0, kit) == 1.0


def test_met5_factor_at_125_by_hand(kit):
    # models_resistors.spice: tc1sky130_fd_pr__res_generic_m5 = 3.500e-3,
    # tc2sky130_fd_pr__res_generic_m5 = -7.500e-7, .model ... tref = 30
    assert layers.coefficients("met5", kit) == (3.5e-3, -7.5e-7, 30.0)
    at_125 = 1 + 3.5e-3 * 95 - 7.5e-7 * 95 ** 2       # 1.32573125
    at_25 = 1 + 3.5e-3 * -5 - 7.5e-7 * 5 ** 2         # 0.98248125
    factor = layers.temperature_factor("met5", 125.0, kit)
    assert factor == pytest.approx(at_125 / at_25, rel=1e-12, abs=0)
    assert factor == pytest.approx(1.3493705, rel=1e-7, abs=0)
    # a factor left referred to the model's 30 C would be 1.3257, 1.8% low
    assert abs(factor - at_125) > 0.02


def test_layer_models_are_their_own(kit):
    # li1 is the model l1, and met1 differs from met3
    assert layers.coefficients("li1", kit) == (6.045e-4, -3.693e-7, 30.0)
    assert layers.coefficients("met1", kit) == (3.179e-3, 3.094e-7, 30.0)
    assert layers.coefficients("met3", kit) == (3.424e-3, -7.739e-7, 30.0)


def test_small_models_resolved_inline_and_continued():
    path = CASES / "small_models.spice"
    assert layers.read_coefficients(path, "sky130_fd_pr__res_generic_m1") == (1.1e-3, 2.2e-7, 30.0)
    assert layers.read_coefficients(path, "sky130_fd_pr__res_generic_m2") == (5.5e-3, -6.6e-7, 20.0)
    assert layers.read_coefficients(path, "sky130_fd_pr__res_generic_m3") == (3.3e-3, -4.4e-7, 35.0)


def test_unresolved_or_missing_coefficient_fails():
    path = CASES / "small_models.spice"
    line = line_of(path, "generic_m4 r")
    with pytest.raises(LayerError, match=rf"{path} line {line}: cannot read tc1 = {{tc1_nowhere}}"):
        layers.read_coefficients(path, "sky130_fd_pr__res_generic_m4")
    with pytest.raises(LayerError, match=r"\.model sky130_fd_pr__res_generic_m5 has no tref"):
        layers.read_coefficients(path, "sky130_fd_pr__res_generic_m5")
    with pytest.raises(LayerError, match=r"no \.model sky130_fd_pr__res_generic_l1"):
        layers.read_coefficients(path, "sky130_fd_pr__res_generic_l1")


# ---------------------------------------------------------------------------
# per-micron R and C
# ---------------------------------------------------------------------------

def test_met5_resistance_and_capacitance_by_hand(kit):
    # 4 um of met5 at 125 C: 0.0285 / 4 * 1.3493705 ohm/um
    assert layers.resistance("met5", 4.0, 125.0, "nom", kit) == pytest.approx(0.0285 / 4 * 1.3493705, rel=1e-7, abs=0)
    assert layers.resistance("met5", 4.0, 25.0, "nom", kit) == pytest.approx(0.007125, rel=1e-12, abs=0)
    # 6.32063e-6 pF/um^2 * 4 um + 2 * 38.851e-6 pF/um = 1.0298452e-4 pF/um
    assert layers.ground_capacitance("met5", 4.0, "nom", kit) == pytest.approx(1.0298452e-16, rel=1e-9, abs=0)


def test_width_below_minimum_fails(kit):
    layers.resistance("met5", 1.6, kit=kit)
    with pytest.raises(LayerError, match=r"met5: width 1.59 um is below the minimum of 1.6 um"):
        layers.resistance("met5", 1.59, kit=kit)
    with pytest.raises(LayerError, match=r"met4: width 0.29 um is below the minimum of 0.3 um"):
        layers.ground_capacitance("met4", 0.29, kit=kit)


def test_loop_resistance_adds_return_with_its_own_width_and_layer(kit):
    # met5 4 um signal, 1.6 um met5 return, 125 C
    expected = (0.0285 / 4 + 0.0285 / 1.6) * 1.3493705
    loop = layers.loop_resistance("met5", 4.0, "met5", 1.6, 125.0, "nom", kit)
    assert loop == pytest.approx(expected, rel=1e-7, abs=0)
    assert layers.loop_resistance("met5", 1.6, "met5", 4.0, 125.0, "nom", kit) == pytest.approx(loop, rel=1e-12, abs=0)
    # met4 signal, met5 return: each layer with its own sheet and its own factor
    met4_factor = layers.temperature_factor("met4", 125.0, kit)
    expected = 0.047 / 2 * met4_factor + 0.0285 / 4 * 1.3493705
    assert layers.loop_resistance("met4", 2.0, "met5", 4.0, 125.0, "nom", kit) == pytest.approx(expected, rel=1e-7, abs=0)
    assert met4_factor != pytest.approx(1.3493705, rel=1e-3, abs=0)


# ---------------------------------------------------------------------------
# coupling from the RCX rules
# ---------------------------------------------------------------------------

def test_rcx_distance_column_starts_at_lef_spacing(kit):
    # column 1 is distance: it starts at each layer's minimum spacing and width
    tables = layers.read_rcx(layers.rcx_rules(kit, "nom"))
    for metal, name in enumerate(layers.LAYERS, 1):
        record = layers.layer(name, "nom", kit)
        table = tables[(metal, "OVER 0")]
        assert table.width == record.width
        assert table.rows[0, 0] == record.spacing


def test_rcx_capacitance_columns_are_pf_per_um(kit):
    # coupling at minimum spacing and the isolated wire's fringe, against the LEF's pF/um
    tables = layers.read_rcx(layers.rcx_rules(kit, "nom"))
    for metal, name in enumerate(layers.LAYERS, 1):
        record = layers.layer(name, "nom", kit)
        rows = tables[(metal, "OVER 0")].rows
        lef_ground = record.cpersqdist * record.width + 2 * record.edge_capacitance
        assert 0.3 < rows[0, 1] / record.edge_capacitance < 3.0
        assert rows[-1, 1] == 0.0
        assert 0.3 < rows[-1, 2] / lef_ground < 3.0


def test_met5_coupling_between_rows_by_hand(kit):
    # Metal 6 OVER 0 rows 1.6 um: 7.40852e-05 and 3.2 um: 3.91315e-05 pF/um
    expected = 7.40852e-05 + (2.4 - 1.6) / (3.2 - 1.6) * (3.91315e-05 - 7.40852e-05)
    assert layers.coupling_capacitance("met5", 2.4, "nom", kit=kit) == pytest.approx(expected * 1e-12, rel=1e-9, abs=0)
    assert layers.coupling_capacitance("met5", 1.6, "nom", kit=kit) == pytest.approx(7.40852e-17, rel=1e-12, abs=0)


def test_small_table_interpolation_off_rows(small_kit):
    # rows 1.62: 9e-5, 2: 7e-5, 3: 4e-5, 5: 1e-5, 6: 0 (isolated wire)
    assert layers.coupling_capacitance("met5", 2.5, kit=small_kit) == pytest.approx(5.5e-17, rel=1e-12, abs=0)
    assert layers.coupling_capacitance("met5", 1.81, kit=small_kit) == pytest.approx(8e-17, rel=1e-12, abs=0)
    assert layers.coupling_capacitance("met5", 4.0, kit=small_kit) == pytest.approx(2.5e-17, rel=1e-12, abs=0)
    assert layers.coupling_capacitance("met5", 5.0, kit=small_kit) == pytest.approx(1e-17, rel=1e-12, abs=0)


def test_spacing_just_outside_table_fails(kit, small_kit):
    with pytest.raises(LayerError, match=r"spacing 5.01 um is outside the RCX table's 1.62 to 5.0 um"):
        layers.coupling_capacitance("met5", 5.01, kit=small_kit)
    with pytest.raises(LayerError, match=r"spacing 1.61 um is outside"):
        layers.coupling_capacitance("met5", 1.61, kit=small_kit)
    with pytest.raises(LayerError, match=r"spacing 16.01 um is outside the RCX table's 1.6 to 16.0 um"):
        layers.coupling_capacitance("met5", 16.01, kit=kit)
    with pytest.raises(LayerError, match=r"spacing 1.59 um is outside"):
        layers.coupling_capacitance("met5", 1.59, kit=kit)


def test_empty_or_absent_table_fails(small_kit):
    with pytest.raises(LayerError, match=r"Metal 6 OVER 5 is not a table of coupling"):
        layers.coupling_capacitance("met5", 3.0, below="met4", kit=small_kit)
    with pytest.raises(LayerError, match=r"no table Metal 5 OVER 0 for met4"):
        layers.coupling_capacitance("met4", 3.0, kit=small_kit)


def test_garbled_rcx_row_fails_with_line():
    path = CASES / "garbled.calibre"
    with pytest.raises(LayerError, match=rf"{path} line {line_of(path, '3 4e-05 3e-05')}: cannot parse DIST row "
                                         r"of Metal 6 OVER 0"):
        layers.read_rcx(path)


def test_missing_rcx_rules_fail(tmp_path):
    with pytest.raises(KitError, match=r"kit file missing: .*rules.openrcx.sky130A.max.calibre"):
        layers.rcx_rules(Kit(root=tmp_path), "max")


def test_unknown_rcx_flavour_fails(kit):
    assert layers.rcx_rules(kit, "nom", "magic").name == "rules.openrcx.sky130A.nom.magic"
    with pytest.raises(LayerError, match=r"unknown RCX flavour 'spef_extractor'; known flavours: calibre, magic"):
        layers.rcx_rules(kit, "nom", "spef_extractor")


# ---------------------------------------------------------------------------
# ground capacitance beside neighbours
# ---------------------------------------------------------------------------

def test_met5_shielded_ground_by_hand(kit):
    # Metal 6 OVER 0 at 1.6 um: fringe column 1.53269e-05 pF/um, less the area term 6.32063e-06 * 1.6
    fringe = 1.53269e-05 - 6.32063e-06 * 1.6
    assert layers.shielded_fringe("met5", 1.6, kit=kit) == pytest.approx(fringe * 1e-12, rel=1e-9, abs=0)
    area, edge = 6.32063e-06 * 1.6, 3.8851e-05
    for neighbours, expected in ((0, area + 2 * edge), (1, area + edge + fringe), (2, area + 2 * fringe)):
        found = layers.ground_capacitance("met5", 1.6, "nom", kit, neighbours, 1.6)
        assert found == pytest.approx(expected * 1e-12, rel=1e-9, abs=0)
    # a wider line keeps the table's fringe and widens only its area term
    wide = layers.ground_capacitance("met5", 4.0, "nom", kit, 2, 1.6)
    assert wide == pytest.approx((6.32063e-06 * 4.0 + 2 * fringe) * 1e-12, rel=1e-9, abs=0)
    # between rows 1.6 and 3.2 um the fringe column is interpolated like the coupling
    between = 1.53269e-05 + 0.5 * (1.99228e-05 - 1.53269e-05) - 6.32063e-06 * 1.6
    assert layers.shielded_fringe("met5", 2.4, kit=kit) == pytest.approx(between * 1e-12, rel=1e-9, abs=0)


def test_neighbours_without_spacing_or_out_of_range_fail(kit):
    with pytest.raises(LayerError, match=r"met5: a wire with neighbours needs their spacing"):
        layers.ground_capacitance("met5", 1.6, "nom", kit, 1)
    with pytest.raises(LayerError, match=r"met5: a wire has 0, 1 or 2 neighbours, not 3"):
        layers.ground_capacitance("met5", 1.6, "nom", kit, 3, 1.6)
    with pytest.raises(LayerError, match=r"spacing 16.01 um is outside"):
        layers.ground_capacitance("met5", 1.6, "nom", kit, 1, 16.01)


def test_shielded_fringe_only_on_confirmed_layers(kit):
    for name in layers.LAYERS:
        if name in layers.SHIELDED_LAYERS:
            assert layers.shielded_fringe(name, layers.layer(name).spacing, kit=kit) > 0
        else:
            with pytest.raises(LayerError, match=rf"{name}: the RCX rules' shielded fringe is confirmed"):
                layers.shielded_fringe(name, layers.layer(name).spacing, kit=kit)


@pytest.mark.parametrize("fringe, passes", [
    ("1.68649e-04", True),      # area 65e-6 * 1.61 plus the edge 64e-6 is 1.6865e-4
    ("1.68651e-04", False),
    ("1.04651e-04", True),      # the area term alone is 1.0465e-4
    ("1.04649e-04", False),
], ids=["below_edge", "past_edge", "above_area", "below_area"])
def test_shielded_fringe_between_zero_and_edge(small_kit, fringe, passes):
    path = layers.rcx_rules(small_kit)
    path.write_text(path.read_text().replace("2 7e-05 2e-05 1e-05", f"2 7e-05 {fringe} 1e-05", 1))
    if passes:
        assert layers.shielded_fringe("met5", 2.0, kit=small_kit) == pytest.approx(
            (float(fringe) - 65e-6 * 1.61) * 1e-12, rel=1e-9, abs=0)
    else:
        with pytest.raises(LayerError, match=r"is not between 0 and the LEF's edge value 6.4e-05 pF/um"):
            layers.shielded_fringe("met5", 2.0, kit=small_kit)
