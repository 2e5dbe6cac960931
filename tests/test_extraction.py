# ---------------------------------------------------------------------------
# test_extraction.py: coupled-line capacitance against Magic's extraction
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvula.kit.paths import Kit, KitError
from uvula.wires import extraction, layers, trees
from uvula.wires.extraction import ExtractionError

CASE  = Path("tests/cases/coupled/magic_met5_1mm.toml")
UM    = 1e-6
BOUND = 0.10                 # builder against Magic, each line's ground and each coupling


@pytest.fixture(scope="module")
def magic_met5(tmp_path_factory):
    return extraction.extract("met5", 1.6, 1.6, tmp_path_factory.mktemp("magic_met5"))


def off(value, reference):
    return (value - reference) / reference


# ---------------------------------------------------------------------------
# builder against Magic
# ---------------------------------------------------------------------------

def test_coupled_met5_lines_hold_magic(magic_met5, capsys):
    tree = trees.build(CASE)
    ground = [tree.segment(name).c * UM for name in extraction.LINES]
    pairs = {(k.first, k.second): k.c * UM for k in tree.couplings}
    coupling = [pairs[("first", "middle")], pairs[("middle", "third")]]
    with capsys.disabled():
        print("\nmet5 1.6 um at 1.6 um (aF/um), builder against Magic: ground "
              + ", ".join(f"{a * 1e18:.2f} / {b * 1e18:.2f}" for a, b in zip(ground, magic_met5.ground))
              + "; coupling " + ", ".join(f"{a * 1e18:.2f} / {b * 1e18:.2f}" for a, b in zip(coupling, magic_met5.coupling)))
    for built, extracted in zip(ground + coupling, magic_met5.ground + magic_met5.coupling):
        assert abs(off(built, extracted)) < BOUND
    # neither extractor couples the outer lines through the middle one
    assert pairs[("first", "third")] == 0 and magic_met5.outer == 0


def test_isolated_ground_on_coupled_lines_misses_magic(magic_met5):
    # the LEF's isolated value on every line counts the shielded fringe as open
    isolated = layers.ground_capacitance("met5", 1.6)
    assert off(isolated, magic_met5.ground[1]) > 3
    assert off(isolated, magic_met5.ground[0]) > 0.5
    middle_total = isolated + 2 * layers.coupling_capacitance("met5", 1.6)
    extracted_total = magic_met5.ground[1] + sum(magic_met5.coupling)
    assert off(middle_total, extracted_total) > 0.4


def test_magic_flavour_of_the_rules_misses_magic(magic_met5):
    coupling = layers.coupling_capacitance("met5", 1.6, flavour="magic")
    assert off(coupling, magic_met5.coupling[0]) > 0.6
    assert abs(off(layers.coupling_capacitance("met5", 1.6), magic_met5.coupling[0])) < 0.01


def test_met4_shielded_fringe_misses_magic_and_is_refused(tmp_path):
    record = layers.layer("met4")
    extracted = extraction.extract("met4", record.width, record.spacing, tmp_path)
    row, table, _ = layers.rcx_rows("met4", record.spacing)
    fringe = row[2] * 1e-12 - record.cpersqdist * table.width * 1e-12
    middle = record.cpersqdist * record.width * 1e-12 + 2 * fringe
    assert off(middle, extracted.ground[1]) > 1
    with pytest.raises(layers.LayerError, match="confirmed against Magic on met5 only"):
        layers.shielded_fringe("met4", record.spacing)
    with pytest.raises(trees.TreeError, match="coupled 1: met4: the RCX rules' shielded fringe"):
        trees.build("tests/cases/coupled/met4_lines.toml")


# ---------------------------------------------------------------------------
# the Magic run and its netlist
# ---------------------------------------------------------------------------

GOOD = """* SPICE3 file created from lines.ext - technology: sky130A

.option scale=10m

C0 third middle 73.8095f
C1 first middle 0.0738095p
C2 third SUB 54.0215f
C3 middle SUB 20106.7a
C4 first SUB 54.0215f **FLOATING
"""


def test_netlist_is_read_in_every_unit():
    found = extraction.parse(GOOD, "good.spice", 1000.0)
    assert found.ground == pytest.approx((54.0215e-18, 20.1067e-18, 54.0215e-18), rel=1e-12, abs=0)
    assert found.coupling == pytest.approx((73.8095e-18, 73.8095e-18), rel=1e-12, abs=0)
    assert found.outer == 0


@pytest.mark.parametrize("old, new, message", [
    ("C3 middle SUB 20106.7a\n", "", r"no capacitance between middle and SUB"),
    ("C1 first middle 0.0738095p\n", "", r"no capacitance between first and middle"),
    ("54.0215f **FLOATING", "54.0215 **FLOATING", r"line 9: cannot parse 'C4 first SUB 54.0215 \*\*FLOATING'"),
    ("C2 third SUB 54.0215f", "C2 third SUB 54.0215n", r"line 7: cannot parse 'C2 third SUB 54.0215n'"),
    ("C2 third SUB", "C2 third VDD", r"line 7: capacitor between third and VDD is not one of the three lines'"),
    ("C2 third SUB 54.0215f", "C2 middle third 54.0215f", r"line 7: second capacitor between middle and third"),
    ("C0 third middle", "R0 third middle", r"line 5: cannot parse 'R0 third middle 73.8095f'"),
], ids=["no_ground", "no_coupling", "no_unit", "unknown_unit", "unknown_net", "repeated_pair", "resistor"])
def test_garbled_netlist_fails(old, new, message):
    assert old in GOOD
    with pytest.raises(ExtractionError, match=message):
        extraction.parse(GOOD.replace(old, new, 1), "garbled.spice", 1000.0)


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("UVULA_MAGIC", "nomagic")
    with pytest.raises(ExtractionError, match=r"Magic not found \(looked for 'nomagic' on PATH\)"):
        extraction.extract("met5", 1.6, 1.6, tmp_path)


def test_missing_tech_file_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match=r"kit file missing: .*sky130A/libs.tech/magic/sky130A.tech"):
        extraction.extract("met5", 1.6, 1.6, tmp_path / "run", kit=Kit(root=tmp_path))


def test_magic_that_writes_no_netlist_fails(tmp_path):
    # a tech file Magic cannot load leaves it without a netlist
    top = tmp_path / "kit" / "sky130A" / "libs.tech" / "magic"
    top.mkdir(parents=True)
    (top / "sky130A.tech").write_text("tech\n  format 35\n  garbled\nend\n")
    with pytest.raises(ExtractionError, match=r"wrote no lines.spice \(log .*magic.log\)"):
        extraction.extract("met5", 1.6, 1.6, tmp_path / "run", kit=Kit(root=tmp_path / "kit"))


def test_unknown_layer_or_size_fails(tmp_path):
    with pytest.raises(ExtractionError, match="unknown layer 'met6'"):
        extraction.extract("met6", 1.6, 1.6, tmp_path)
    with pytest.raises(ExtractionError, match="must be above zero"):
        extraction.extract("met5", 1.6, 0.0, tmp_path)
