# ---------------------------------------------------------------------------
# test_constraint_again.py: constraint tables characterised again into a library
# ---------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from uvula.char import table as T
from uvula.char.constraint import ConstraintResult
from uvula.char.constraint_bench import read_tables
from uvula.char.spec import load
from uvula.liberty import constraints as groups
from uvula.liberty.writer import beside_kit_path, split_cells

TOP     = Path(__file__).resolve().parents[1]
CELLS   = TOP / "cells"
LIBRARY = TOP / "lib" / "tt_125C_1v80" / "uvula_ladder__tt_125C_1v80.lib"
EDFXTP  = "sky130_fd_sc_hd__edfxtp_1"
INDEX_1 = [0.01, 0.25, 0.5, 1.0, 1.25, 1.5]
INDEX_2 = [0.01, 0.5, 1.0, 1.5]


def _constraint(name, spec="edfxtp_1.toml"):
    return next(c for c in load(CELLS / spec).constraints if c.name == name)


def _result(name="DE_setup_rising", table="rise_constraint", passed=True):
    values = [[0.3 + 0.01 * i + 0.001 * j for j in range(len(INDEX_2))] for i in range(len(INDEX_1))]
    return ConstraintResult(EDFXTP, _constraint(name), table, INDEX_1, INDEX_2, values,
                            {"passed": passed, "worst": {table: {"ratio": 0.4 if passed else 1.2, "error_ps": 3.0}}})


# ---------------------------------------------------------------------------
# keys
# ---------------------------------------------------------------------------

def test_key_names_cell_constraint_and_table():
    spec, c, table = T.parse_key("edfxtp_1:DE_setup_rising:rise_constraint", CELLS)
    assert (spec.cell, c.name, table) == (EDFXTP, "DE_setup_rising", "rise_constraint")
    assert T.parse_key(f"{EDFXTP}:DE_setup_rising:fall_constraint", CELLS)[2] == "fall_constraint"


@pytest.mark.parametrize("key, reason", [
    ("edfxtp_1:DE_setup_rising", "not CELL:CONSTRAINT:TABLE"),
    ("edfxtp_1::rise_constraint", "not CELL:CONSTRAINT:TABLE"),
    ("nokit_1:DE_setup_rising:rise_constraint", "no cell specification"),
    ("edfxtp_1:DE_setup_falling:rise_constraint", "has no rise_constraint of DE_setup_falling"),
    ("edfxtp_1:CLK_min_pulse_width:cell_rise", "has no cell_rise of CLK_min_pulse_width")],
    ids=["two parts", "empty part", "unknown cell", "unknown constraint", "unknown table"])
def test_bad_key_fails(key, reason):
    with pytest.raises(T.TableError, match=reason):
        T.parse_key(key, CELLS)


# ---------------------------------------------------------------------------
# the splice
# ---------------------------------------------------------------------------

def _cell_text():
    return split_cells(LIBRARY.read_text())[EDFXTP]


def _setup_rise(text):
    """The DE setup_rising rise_constraint group of the cell text, with its place."""
    start = text.index('timing_type : "setup_rising";', text.index('pin ("DE")'))
    group = re.search(r' {16}rise_constraint \(.*?\n {16}\}\n', text[start:], re.S)[0]
    return group, start + text[start:].index(group)


def test_splice_replaces_that_table_only():
    text = _cell_text()
    c = _constraint("DE_setup_rising")
    lines = groups.table_lines(_result(), 16)
    spliced = T.splice(text, c, "rise_constraint", lines)
    # every line outside the old table is kept, and the new table sits where the old one was
    old, at = _setup_rise(text)
    assert spliced[:at] == text[:at] and spliced[at:].startswith("\n".join(lines) + "\n")
    assert spliced.replace("\n".join(lines) + "\n", old, 1) == text
    assert spliced.count("constraint_template_6x4") == text.count("constraint_template_6x4") + 1
    # the hold table of the same pin and the setup fall table are untouched
    assert spliced.count('timing_type : "hold_rising"') == text.count('timing_type : "hold_rising"')


@pytest.mark.parametrize("name, table, reason", [
    ("DE_setup_rising", "rise_constraint", "2 such tables in the cell group, not one"),
    ("DE_setup_rising", "rise_constraint", "0 such tables in the cell group, not one")],
    ids=["twice", "absent"])
def test_splice_needs_exactly_one_table(name, table, reason):
    text = _cell_text()
    group, at = _setup_rise(text)
    text = text[:at] + (group + group if "2 such" in reason else "") + text[at + len(group):]
    with pytest.raises(T.TableError, match=reason):
        T.splice(text, _constraint(name), table, ["x"])


# ---------------------------------------------------------------------------
# the library written again
# ---------------------------------------------------------------------------

def test_library_holds_the_new_table_and_every_other_as_it_was(tmp_path):
    path = tmp_path / "uvula_ladder__tt_125C_1v80.lib"
    shutil.copy(LIBRARY, path)
    files = T.library_with(path, [(EDFXTP, _constraint("DE_setup_rising"), "rise_constraint", _result())],
                           "python -m uvula table tt_125C_1v80 edfxtp_1:DE_setup_rising:rise_constraint")
    assert [p for p, _ in files] == [path, beside_kit_path(path)]
    main, variant = (text for _, text in files)
    header = main[:main.index("*/")]
    assert re.search(r"cells characterised by: .+; sky130_fd_sc_hd__edfxtp_1 DE_setup_rising rise_constraint again "
                     r"by python -m uvula table tt_125C_1v80 edfxtp_1:DE_setup_rising:rise_constraint at \S+", header)
    # parsed back, the new table reads as written and every other constraint table as before
    cells = [load(CELLS / f"{name}.toml").cell for name in ("dfrtp_2", "edfxtp_1", "sdfxtp_1")]
    written = tmp_path / "written.lib"
    written.write_text(main)
    before, after = read_tables(LIBRARY, cells), read_tables(written, cells)
    key = (EDFXTP, "DE", "CLK", "setup_rising", "rise_constraint")
    assert after[key][0] == INDEX_1 and after[key][1] == INDEX_2
    assert after[key][2].ravel().tolist() == pytest.approx([v for row in _result().values for v in row], rel=1e-6)
    assert sorted(before) == sorted(after)
    for other in before:
        if other != key:
            assert before[other][0] == after[other][0] and before[other][1] == after[other][1], other
            assert (before[other][2] == after[other][2]).all(), other
    # the variant holds the same new table, and the main library's template of it is declared
    assert '"constraint_template_6x4"' in variant and 'lu_table_template ("constraint_template_6x4")' in main
    parse_liberty(main)


def test_library_of_another_cell_fails(tmp_path):
    path = tmp_path / "uvula_ladder__tt_125C_1v80.lib"
    text = LIBRARY.read_text()
    start = text.index(f'    cell ("{EDFXTP}")')
    cells = split_cells(text)
    path.write_text(text.replace(cells[EDFXTP], ""))
    assert start > 0
    with pytest.raises(T.TableError, match=f"no cell {EDFXTP}"):
        T.library_with(path, [(EDFXTP, _constraint("DE_setup_rising"), "rise_constraint", _result())], "x")


@pytest.mark.parametrize("text", ["", "library (x) { }\n"], ids=["empty", "not ours"])
def test_library_not_written_here_fails(tmp_path, text):
    path = tmp_path / "uvula_ladder__tt_125C_1v80.lib"
    path.write_text(text)
    with pytest.raises(T.TableError, match="not one library group named uvula_ladder__CORNER"):
        T.library_with(path, [(EDFXTP, _constraint("DE_setup_rising"), "rise_constraint", _result())], "x")


def _committed(tmp_path):
    folder = tmp_path / "lib" / "tt_125C_1v80"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    return tmp_path / "lib", folder / LIBRARY.name


@pytest.mark.parametrize("passed", [True, False], ids=["holds", "misses"])
def test_library_written_only_when_every_table_holds(tmp_path, monkeypatch, capsys, passed):
    committed, path = _committed(tmp_path)
    asked = []

    def flow(spec, c, table, corner, kit, thresholds, index_1, index_2, runner):
        asked.append((c.name, table, list(index_1), None if index_2 is None else list(index_2)))
        return _result(c.name, table, passed=c.name == "DE_setup_rising")
    monkeypatch.chdir(TOP)
    monkeypatch.setattr(T, "constraint_flow", flow)
    keys = ["edfxtp_1:DE_setup_rising:rise_constraint", "edfxtp_1:DE_hold_rising:rise_constraint"]
    if passed:
        keys = keys[:1]
    before = path.read_text()
    if passed:
        T.characterise_tables(keys, "tt_125C_1v80", committed, tmp_path / "build", 1, "cmd")
        assert path.read_text() != before and beside_kit_path(path).is_file()
    else:
        with pytest.raises(T.TableError, match=r"1 table\(s\) miss their bound; .* is left as it was"):
            T.characterise_tables(keys, "tt_125C_1v80", committed, tmp_path / "build", 1, "cmd")
        assert path.read_text() == before and not beside_kit_path(path).exists()
        assert "miss: sky130_fd_sc_hd__edfxtp_1 DE_hold_rising rise_constraint at tt_125C_1v80 misses its bound " \
               "by 1.20 times (3.00 ps)" in capsys.readouterr().out
    # every table starts from the kit's grid
    assert all(index_1 == [0.01, 0.5, 1.5] and index_2 == [0.01, 0.5, 1.5] for _, _, index_1, index_2 in asked)
    assert (tmp_path / "build" / "cells" / "tt_125C_1v80" / "tables.json").is_file()


def test_missing_committed_library_fails(tmp_path):
    with pytest.raises(T.TableError, match="committed library missing"):
        T.characterise_tables(["edfxtp_1:DE_setup_rising:rise_constraint"], "tt_125C_1v80", tmp_path / "lib",
                              tmp_path / "build", 1, "cmd")
