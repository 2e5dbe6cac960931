# ---------------------------------------------------------------------------
# test_models.py: the device-model subset of each session
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvula.char import delay
from uvula.char.spec import load
from uvula.kit.models import ModelError, device_types, section, subset, subset_for
from uvula.spice.pool import Runner

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "models"
CELLS = ["dfrtp_2", "dlclkp_1", "sdlclkp_4", "edfxtp_1", "dlxtn_1", "sdfxtp_1"]
TYPES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}


# ---------------------------------------------------------------------------
# reading the section
# ---------------------------------------------------------------------------

def test_the_six_cells_use_three_device_types(kit):
    found = set().union(*(device_types(kit.netlist(f"sky130_fd_sc_hd__{cell}")) for cell in CELLS))
    assert found == TYPES


def test_subset_is_read_from_the_section(kit):
    params, files = section(kit.models, "tt")
    chosen = subset(kit.models, "tt", TYPES)
    names = [entry.path.name for entry in chosen.files]
    # the FET models, the parameters they read and the special nfet the tt section loads through corners/tt.spice
    assert "models_fet.spice" in names and "parameters_fet_tt.spice" in names
    assert "parameters_res_nom.spice" in names
    assert "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice" in names
    # bipolars, diodes, SONOS and the legacy discrete models stay out
    assert not {"models_bjt.spice", "models_diodes.spice", "all.spice"} & set(names)
    assert len(chosen.files) < len(files) / 5
    # the section's own parameters and its scale option come along as lines
    header = chosen.header()
    assert ".param MC_MM_SWITCH=0" in header and ".option scale=1.0u" in header


def test_unknown_section_fails(kit):
    with pytest.raises(ModelError, match="no section nokit"):
        section(kit.models, "nokit")


def test_device_type_missing_from_the_section_fails(kit):
    with pytest.raises(ModelError, match="sky130_fd_pr__nokit_fet is defined by no file of section tt"):
        subset(kit.models, "tt", TYPES | {"sky130_fd_pr__nokit_fet"})


def test_netlist_outside_the_subset_fails_with_the_device_name(kit):
    chosen = subset_for(kit, "tt", [kit.netlist("sky130_fd_sc_hd__dfrtp_2")])
    chosen.check(kit.netlist("sky130_fd_sc_hd__sdfxtp_1"))
    with pytest.raises(ModelError, match="instantiates sky130_fd_pr__nfet_01v8_lvt, outside the model subset"):
        chosen.check(CASES / "lvt_inverter.spice")


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(ModelError, match="model library missing"):
        section(tmp_path / "sky130.lib.spice", "tt")


# ---------------------------------------------------------------------------
# the subset against the whole section
# ---------------------------------------------------------------------------

def _one_point(spec, kit, kit_liberty, corner, models, folder, label):
    arc = spec.arcs[0]
    index_1, index_2 = kit_liberty.grid(spec.cell, arc.pin, arc.related_pin, arc.timing_type, arc.tables[0])
    point = (sorted(index_1)[len(index_1) // 2], sorted(index_2)[len(index_2) // 2])
    session = delay.point_session(spec, arc, arc.states[0], corner, kit, kit_liberty.thresholds, [point], label,
                                  models=models)
    Runner(folder, 1).run_many([session])
    return session.values


@pytest.mark.parametrize("cell", CELLS)
def test_subset_gives_the_values_of_the_whole_section(tmp_path, kit, corner, cell, real_ngspice):
    from uvula.kit.liberty import KitLiberty
    spec = load(ROOT / "cells" / f"{cell}.toml")
    kit_liberty = KitLiberty(kit.liberty("tt_025C_1v80"), [spec.cell])
    whole = _one_point(spec, kit, kit_liberty, corner, f'.lib "{kit.models}" tt', tmp_path, "whole")
    part = _one_point(spec, kit, kit_liberty, corner, None, tmp_path, "subset")
    assert set(whole) == set(part)
    for name, value in whole.items():
        assert part[name] == pytest.approx(value, rel=1e-6, abs=0), name
