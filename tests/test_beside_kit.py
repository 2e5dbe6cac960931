# ---------------------------------------------------------------------------
# test_beside_kit.py: written libraries read after the kit's in OpenSTA
# ---------------------------------------------------------------------------

import copy
import dataclasses
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from uvula.liberty import beside_kit, default_groups, writer
from uvula.kit.liberty import KitLiberty
from uvula.liberty.beside_kit import BesideKitError

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = {name: ROOT / "lib" / name / f"uvula_ladder__{name}.lib" for name in ("tt_025C_1v80", "tt_125C_1v80")}
VARIANTS  = {name: writer.beside_kit_path(path) for name, path in COMMITTED.items()}
SPLIT     = {("sky130_fd_sc_hd__dfrtp_2", "RESET_B", "Q"), ("sky130_fd_sc_hd__sdfxtp_1", "CLK", "Q"),
             ("sky130_fd_sc_hd__sdlclkp_4", "CLK", "GCLK")}


@pytest.fixture(scope="module")
def reports():
    """One OpenSTA run per committed library or variant, made when a test first asks for it."""
    found = {}

    def get(corner, libraries=COMMITTED):
        path = libraries[corner]
        if path not in found:
            found[path] = beside_kit.check(path)
        return found[path]
    return get


@pytest.fixture(params=sorted(COMMITTED))
def report(request, reports):
    return request.param, reports(request.param)


@pytest.fixture(params=sorted(VARIANTS))
def variant(request, reports):
    return request.param, reports(request.param, VARIANTS)


@pytest.fixture
def cool(reports):
    return reports("tt_025C_1v80")


@pytest.fixture(scope="module")
def tables():
    return beside_kit.written_tables(COMMITTED["tt_025C_1v80"]), beside_kit.kit_tables(beside_kit.Kit().liberty(
        beside_kit.HEADER_TABLE))


def _without_defaults(text):
    """The library text without its groups without when beside side states, as written before them."""
    cells = writer.split_cells(text)
    for cell, body in cells.items():
        groups = default_groups.timing_groups(cell, body)
        arcs = {g.key() for g in groups if g.when is not None}
        lines = body.split("\n")
        cut = {k for g in groups if g.when is None and g.key() in arcs for k in range(g.start, g.end + 1)}
        text = text.replace(body, "\n".join(line for k, line in enumerate(lines) if k not in cut))
    return text


# ---------------------------------------------------------------------------
# committed libraries
# ---------------------------------------------------------------------------

def test_every_arc_takes_this_librarys_values(report):
    corner, found = report
    assert not found.failures, f"{corner}:\n" + "\n".join(found.failures)
    assert {value.cell for value in found.values} == set(beside_kit.CELLS)
    # the split arcs, delay and slew, come from the groups without when
    for cell, related, pin in SPLIT:
        own = [v for v in found.values if v.cell == cell and v.arc.startswith(f"{related} ") and f"-> {pin} " in v.arc]
        assert {v.quantity for v in own} == {"delay", "slew"}, (cell, related, pin)
        assert all(abs(v.sta - v.ours) <= beside_kit.tolerance(v.sta, v.ours) < abs(v.sta - v.kit) for v in own)


def test_warnings_left_are_the_side_state_groups(report):
    corner, found = report
    pattern = re.compile(rf"^Warning 1111: cell uvula_ladder__{corner}/(\S+) (\S+) -> (\S+) timing group .+ not found "
                         r"in cell sky130_fd_sc_hd__tt_025C_1v80/(\S+)\.$")
    arcs = []
    for line in found.warnings:
        matched = pattern.match(line)
        assert matched and matched[1] == matched[4], line
        arcs.append(matched.group(1, 2, 3))
    # one per side-state group at each of the min and max analysis points
    assert sorted(set(arcs)) == sorted(SPLIT)
    assert len(arcs) == 2 * (4 + 4 + 3)


@pytest.mark.xfail(strict=True, reason="OpenSTA also looks up every timing group of the library read later in the "
                                       "kit's cell, and the kit has no group with a when, so each of the 11 "
                                       "side-state groups warns at the min and the max analysis point (22 warnings); "
                                       "-max alone leaves 11, -corner and the other read order 22. The variant in "
                                       "beside_kit/, which drops those groups, is the file to read after the kit's "
                                       "library and reads with none")
def test_reads_beside_the_kit_without_warning(report):
    corner, found = report
    assert found.warnings == [], f"{corner}: {len(found.warnings)} warnings"


# ---------------------------------------------------------------------------
# committed variants for reading after the kit's
# ---------------------------------------------------------------------------

def test_variant_reads_beside_the_kit_without_warning(variant):
    corner, found = variant
    assert found.warnings == [], f"{corner}:\n" + "\n".join(found.warnings)
    assert not found.failures, f"{corner}:\n" + "\n".join(found.failures)
    assert {value.cell for value in found.values} == set(beside_kit.CELLS)


def test_variant_times_split_arcs_with_its_own_tables(variant):
    corner, found = variant
    for cell, related, pin in SPLIT:
        own = [v for v in found.values if v.cell == cell and v.arc.startswith(f"{related} ") and f"-> {pin} " in v.arc]
        assert {v.quantity for v in own} == {"delay", "slew"}, (cell, related, pin)
        assert all(abs(v.sta - v.ours) <= beside_kit.tolerance(v.sta, v.ours) < abs(v.sta - v.kit) for v in own)


def test_variant_gives_the_values_of_its_main_library(variant, reports):
    corner, found = variant
    main = reports(corner)

    def values(report):
        return sorted((v.cell, v.arc, v.role, v.quantity, tuple(sorted(v.axes.items())), v.sta) for v in report.values)
    assert values(found) == values(main)


def test_library_without_default_groups_times_split_arcs_with_the_kits_tables(tmp_path):
    path = tmp_path / COMMITTED["tt_025C_1v80"].name
    path.write_text(_without_defaults(COMMITTED["tt_025C_1v80"].read_text()))
    found = beside_kit.check(path)
    assert len(found.warnings) == 28
    split = {(cell, f"{related} ") for cell, related, _ in SPLIT}
    assert found.failures
    for line in found.failures:
        assert "the kit's value, where" in line and any(line.startswith(f"{c} {r}") for c, r in split), line


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def _one(found, quantity):
    return next(v for v in found.values if v.quantity == quantity)


@pytest.mark.parametrize("share, caught", [(0.999, False), (1.001, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_value_just_inside_and_past_tolerance(cool, tables, sign, share, caught):
    found = cool
    value = _one(found, "delay")
    limit = beside_kit.tolerance(value.ours + 1e-5) if caught else beside_kit.tolerance(value.ours)
    moved = dataclasses.replace(value, sta=value.ours + sign * share * limit)
    failures = beside_kit.compare([moved], *tables)
    assert any("STA gives" in line for line in failures) == caught


def test_constraint_axes_swapped_are_caught(cool, tables):
    found = cool
    value = next(v for v in found.values if v.role == "setup")
    axes = value.axes
    swapped = dataclasses.replace(value, axes={"related_pin_transition": axes["constrained_pin_transition"],
                                               "constrained_pin_transition": axes["related_pin_transition"]})
    assert any("STA gives" in line for line in beside_kit.compare([swapped], *tables))


def test_group_left_untimed_is_caught(cool, tables):
    found = cool
    kept = [v for v in found.values if not (v.cell == "sky130_fd_sc_hd__dlxtn_1" and v.role == "Latch D to Q")]
    assert beside_kit.compare(kept, *tables) == [
        "sky130_fd_sc_hd__dlxtn_1 Q D combinational: a timing group of the written library that STA did not time"]


def test_value_the_kit_gives_as_well_is_undecided(cool, tables):
    found = cool
    value = _one(found, "slew")
    ours, kit = tables
    # a kit whose tables give this library's values
    twin = copy.copy(kit)
    twin.value = ours.value
    assert any("does not show which library" in line for line in beside_kit.compare([value], ours, twin))


# ---------------------------------------------------------------------------
# missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_sta_fails():
    with pytest.raises(BesideKitError, match="nosta.*is not on PATH"):
        beside_kit.check(COMMITTED["tt_025C_1v80"], sta="nosta")


def test_missing_library_fails(tmp_path):
    with pytest.raises(BesideKitError, match="cannot read"):
        beside_kit.check(tmp_path / "uvula_ladder__tt_025C_1v80.lib")


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(BesideKitError, match="nokit.lib"):
        beside_kit.check(COMMITTED["tt_025C_1v80"], kit_liberty=tmp_path / "nokit.lib")


def test_missing_script_fails(tmp_path):
    with pytest.raises(BesideKitError, match="script .* is missing"):
        beside_kit.check(COMMITTED["tt_025C_1v80"], script=tmp_path / "beside_kit.tcl")


def test_library_lacking_a_cell_fails(tmp_path):
    text = COMMITTED["tt_025C_1v80"].read_text()
    body = writer.split_cells(text)["sky130_fd_sc_hd__dlxtn_1"]
    path = tmp_path / "short.lib"
    path.write_text(text.replace(body, ""))
    with pytest.raises(BesideKitError, match="lacks sky130_fd_sc_hd__dlxtn_1"):
        beside_kit.check(path)


def test_script_failing_in_sta_fails(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("read_liberty $::env(KIT_LIBERTY)\nno_such_command\n")
    with pytest.raises(BesideKitError, match="exited with status|did not run to its end"):
        beside_kit.check(COMMITTED["tt_025C_1v80"], script=script)


OUTPUT = """beside_kit.tcl: read
beside_kit.tcl: arcs u/CLK u/Q -max
Library: sky130_fd_sc_hd__tt_025C_1v80
Cell: sky130_fd_sc_hd__dfrtp_2
Arc sense: non_unate
Arc type: Reg Clk to Q
CLK ^ -> Q ^
P = 1.0000000 V = 1.8000000 T = 25.0000000
------- input_net_transition = 0.0900000
|       total_output_net_capacitance = 0.0110000
|        0.0043191     0.0126940
v      --------------------
0.0531329 | 0.3590000     0.3980000
0.1224740 | 0.3840000     0.4230000
Table value = 0.4041001
PVT scale factor = 1.0000000
Delay = 0.4041001

.............................................

beside_kit.tcl: done
"""


def test_output_parses():
    values, warnings = beside_kit.parse(OUTPUT)
    assert warnings == [] and len(values) == 1
    value = values[0]
    assert (value.cell, value.arc, value.role, value.quantity, value.sta) == \
        ("sky130_fd_sc_hd__dfrtp_2", "CLK ^ -> Q ^", "Reg Clk to Q", "delay", 0.4041001)
    assert value.axes == {"input_net_transition": 0.09, "total_output_net_capacitance": 0.011}


@pytest.mark.parametrize("old, new, message", [
    ("Delay = 0.4041001", "Delay = 0.4041001 ps", "line not understood"),
    ("beside_kit.tcl: done\n", "", "did not run to its end"),
    ("beside_kit.tcl: read\n", "", "did not run to its end"),
    ("PVT scale factor = 1.0000000", "PVT scale factor = 1.1000000", "PVT scale factor 1.1"),
    ("------- input_net_transition = 0.0900000\n|       total_output_net_capacitance = 0.0110000\n", "",
     "before its cell, arc and table axes"),
], ids=["unit", "no_end", "no_start", "scaled", "no_axes"])
def test_garbled_output_fails(old, new, message):
    assert old in OUTPUT
    with pytest.raises(BesideKitError, match=message):
        beside_kit.parse(OUTPUT.replace(old, new))


def test_warning_and_error_lines_are_kept():
    text = OUTPUT.replace("beside_kit.tcl: done", "Warning 1111: something\nError 2201: other\nbeside_kit.tcl: done")
    assert beside_kit.parse(text)[1] == ["Warning 1111: something", "Error 2201: other"]


# ---------------------------------------------------------------------------
# what wins
# ---------------------------------------------------------------------------

def test_kit_read_last_wins(tmp_path):
    script = tmp_path / "kit_last.tcl"
    text = beside_kit.SCRIPT.read_text()
    reads = "read_liberty $::env(KIT_LIBERTY)\nread_liberty $::env(LIBERTY)\n"
    assert reads in text
    script.write_text(text.replace(reads, "read_liberty $::env(LIBERTY)\nread_liberty $::env(KIT_LIBERTY)\n"))
    found = beside_kit.check(VARIANTS["tt_025C_1v80"], script=script)
    # no warning, and every value is the kit's
    assert found.warnings == [] and len(found.failures) == len(found.values) > 0
    assert all(", the kit's value" in line for line in found.failures)


def test_pin_capacitance_is_the_variants(tmp_path):
    kit_liberty = beside_kit.Kit().liberty(beside_kit.HEADER_TABLE)
    ports = [port for port, _ in beside_kit.slews(beside_kit.NETLIST)]
    script = tmp_path / "pins.tcl"
    script.write_text(f"read_liberty {kit_liberty}\nread_liberty {VARIANTS['tt_025C_1v80']}\n"
                      f"read_verilog {beside_kit.NETLIST}\nlink_design {beside_kit.TOP}\n"
                      + "".join(f"report_net -digits 9 {port}\n" for port in ports))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    found = dict(re.findall(r"^Net (\S+)\n Pin capacitance: ([-\d.e]+)", done.stdout, re.M))
    assert sorted(found) == sorted(ports)

    library = parse_liberty(VARIANTS["tt_025C_1v80"].read_text())
    ours = {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}
    kit = KitLiberty(kit_liberty, list(beside_kit.CELLS)).cells
    instances = dict(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(", beside_kit.NETLIST.read_text(), re.M))
    cells = {instance: cell for cell, instance in instances.items()}
    differ = 0
    for port, text in found.items():
        instance, pin = port.split("_", 1)
        low, high = (float(number) for number in re.fullmatch(r"([\d.e]+)-([\d.e]+)", text).groups())
        pins = [(library[cells[instance]].get_groups("pin", pin.upper()) or [None])[0] for library in (ours, kit)]
        wanted, other = ([float(p[name]) for name in ("rise_capacitance", "fall_capacitance")] for p in pins)
        assert (low, high) == pytest.approx((min(wanted), max(wanted)), abs=1e-9), port
        differ += (min(other), max(other)) != pytest.approx((min(wanted), max(wanted)), abs=1e-9)
    assert differ == len(found)
