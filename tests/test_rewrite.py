# ---------------------------------------------------------------------------
# test_rewrite.py: written libraries again from their own cells
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvula.liberty import rewrite, writer
from uvula.liberty.rewrite import RewriteError

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = [ROOT / "lib" / name / f"uvula_ladder__{name}.lib" for name in ("tt_025C_1v80", "tt_125C_1v80")]


def _body(text):
    # everything after the generator comment
    return text[text.index("*/") + 2:]


@pytest.mark.parametrize("library", COMMITTED, ids=lambda path: path.parent.name)
def test_committed_library_comes_out_the_same(library):
    assert _body(rewrite.rewritten(library)) == _body(library.read_text())


def test_rewrite_in_place_and_generator_named(tmp_path, monkeypatch, capsys):
    path = tmp_path / COMMITTED[0].name
    path.write_text(COMMITTED[0].read_text())
    monkeypatch.setattr("sys.argv", [str(Path(rewrite.__file__)), str(path)])
    assert rewrite.main([str(path)]) == 0
    text = path.read_text()
    header = text.splitlines()[:5]
    assert header[1].startswith("   cells characterised by: ") and " at " in header[1]
    assert header[3].startswith("   command: python -m uvula.liberty.rewrite ")
    assert _body(text) == _body(COMMITTED[0].read_text())
    variant = tmp_path / "beside_kit" / path.name
    assert variant.read_text().splitlines()[4].startswith("   command: python -m uvula.liberty.rewrite ")
    assert _body(variant.read_text()) == _body(writer.beside_kit_path(COMMITTED[0]).read_text())
    assert capsys.readouterr().out == f"wrote {path}\nwrote {variant}\n"


def test_variant_is_not_rewritten(tmp_path, capsys):
    variant = tmp_path / "beside_kit" / COMMITTED[0].name
    variant.parent.mkdir()
    variant.write_text(writer.beside_kit_path(COMMITTED[0]).read_text())
    assert rewrite.main([str(variant)]) == 1
    assert f"rewrite its main library {tmp_path / COMMITTED[0].name} instead" in capsys.readouterr().err
    # a copy that left its folder is known by its opening comment
    moved = tmp_path / COMMITTED[0].name
    moved.write_text(variant.read_text())
    with pytest.raises(RewriteError, match="the variant for reading after the kit's own library"):
        rewrite.rewritten(moved)
    assert not (tmp_path / "beside_kit" / "beside_kit").exists()


def test_missing_library_fails(tmp_path, capsys):
    assert rewrite.main([str(tmp_path / "none.lib")]) == 1
    assert "none.lib: cannot read" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "uvula_ladder__nokit.lib"
    path.write_text(COMMITTED[0].read_text().replace('library ("uvula_ladder__tt_025C_1v80")',
                                                     'library ("uvula_ladder__nokit")'))
    with pytest.raises(RewriteError, match="unknown corner 'nokit'"):
        rewrite.rewritten(path)


def test_other_library_and_empty_library_fail(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text('library ("other") {\n}\n')
    with pytest.raises(RewriteError, match="not one library group named uvula_ladder__CORNER"):
        rewrite.rewritten(other)
    empty = tmp_path / "empty.lib"
    empty.write_text('library ("uvula_ladder__tt_025C_1v80") {\n}\n')
    with pytest.raises(RewriteError, match="holds no cell group"):
        rewrite.rewritten(empty)


def test_a_failure_writes_no_file(tmp_path):
    good = tmp_path / "good.lib"
    good.write_text(COMMITTED[0].read_text())
    before = good.read_text()
    assert rewrite.main([str(good), str(tmp_path / "none.lib")]) == 1
    assert good.read_text() == before
    assert not (tmp_path / "beside_kit").exists()


def test_a_failing_variant_writes_no_file(tmp_path, monkeypatch, capsys):
    good = tmp_path / "good.lib"
    good.write_text(COMMITTED[0].read_text())
    before = good.read_text()

    # the writer rebuilds every group without when, so the derivation's failure is stood in for here
    def failing(text, source):
        raise writer.WriterError(f"{source}: no variant")
    monkeypatch.setattr(writer, "beside_kit_text", failing)
    assert rewrite.main([str(good)]) == 1
    assert "good.lib: no variant" in capsys.readouterr().err
    assert good.read_text() == before and not (tmp_path / "beside_kit").exists()


def test_garbled_side_state_group_fails(tmp_path):
    text = COMMITTED[0].read_text()
    at = text.index('when : "!CLK&D";')
    row = text.index('"0.', text.index("values (", at))
    path = tmp_path / "garbled.lib"
    path.write_text(text[:row + 1] + "x" + text[row + 1:])
    with pytest.raises(writer.WriterError, match="not a number"):
        rewrite.rewritten(path)
    assert rewrite.main([str(path)]) == 1


# ---------------------------------------------------------------------------
# the characterising run carried over
# ---------------------------------------------------------------------------

BUILT = ("/* uvula_ladder__tt_025C_1v80: sky130_fd_sc_hd clock-tree cells characterised with ngspice\n"
         "   Generated by uvula-ladder (uvula.liberty.writer); do not edit.\n"
         "   command: python -m uvula -j 8 library\n"
         "   commit: 1ec219d0a1b2 */\nlibrary (\"uvula_ladder__tt_025C_1v80\") {\n}\n")


def test_origin_of_a_built_library_is_its_own_run():
    assert rewrite.origin(BUILT, "built.lib") == "python -m uvula -j 8 library at 1ec219d0a1b2"


def test_origin_is_carried_through_a_second_rewrite():
    again = BUILT.replace("do not edit.\n", "do not edit.\n   cells characterised by: python -m uvula -j 8 library "
                                            "at 1ec219d0a1b2\n").replace("-j 8 library\n   commit: 1ec219d0a1b2",
                                                                         "rewrite x.lib\n   commit: 2222222")
    assert rewrite.origin(again, "again.lib") == "python -m uvula -j 8 library at 1ec219d0a1b2"


def test_header_without_its_run_fails():
    with pytest.raises(rewrite.RewriteError, match="no command and commit"):
        rewrite.origin(BUILT.replace("   commit: 1ec219d0a1b2 */", " */"), "bare.lib")
