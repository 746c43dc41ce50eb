from pathlib import Path

import klayout.db as db
import pytest

from glace import spice
from glace.layout import strip
from glace.layout.draw import LayoutError
from layouts import build, built, library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "strip"


def case(name, tmp_path):
    return build(CASES / f"{name}.txt", tmp_path / f"{name}.gds")


def clocked(cell):
    return "PC" in spice.ports(ROOT / "cells" / cell / f"{cell}.spice", cell)


# a cell with a PC port has exactly one strip, and a cell without one has none at all
@pytest.mark.parametrize("cell", library()[0])
def test_library_cell(cell):
    if clocked(cell):
        assert len(strip.check(built(cell), cell)) == 1
    else:
        assert strip.check(built(cell), cell, clocked=False) == []
        with pytest.raises(LayoutError, match=f"{cell} has no PC pin"):
            strip.check(built(cell), cell)


def test_library_holds_a_cell_without_power_clock():
    assert not all(clocked(cell) for cell in library()[0])


def test_strip_at_the_limits_passes(tmp_path):
    assert strip.check(case("good", tmp_path), "strip_cell") == [db.Box(140, 360, 340, 3420)]


@pytest.mark.parametrize("name, message", [
    ("low_end", r"Metal2 from y = 0\.35 to 3\.42 um, outside 0\.36 to 3\.42 um"),
    ("high_end", r"Metal2 from y = 0\.36 to 3\.43 um, outside 0\.36 to 3\.42 um"),
    ("long_metal", r"Metal2 from y = 0\.35 to 3\.42 um"),
    ("off_track", r"centred 0\.005 um off the nearest Metal2 track"),
    ("wide", r"is 0\.21 um wide, not 0\.2 um"),
    ("rail_via", r"reaches a Metal1 rail through the Via1"),
    ("no_pc", r"strip_cell has no PC pin"),
    ("label_off_pin", r"the PC label at \(0\.6, 1\.89\) um lies on no Metal2 pin shape"),
])
def test_faulty_strip_fails(tmp_path, name, message):
    with pytest.raises(LayoutError, match=message):
        strip.check(case(name, tmp_path), "strip_cell")


def test_off_track_on_the_other_side(tmp_path):
    text = (CASES / "good.txt").read_text().replace("140 360 340", "135 360 335").replace("PC 240", "PC 235")
    (tmp_path / "left.txt").write_text(text)
    path = build(tmp_path / "left.txt", tmp_path / "left.gds")
    with pytest.raises(LayoutError, match=r"centred -0\.005 um off"):
        strip.check(path, "strip_cell")


def test_track_offset():
    assert strip.track_offset(240) == 0
    assert strip.track_offset(1200) == 0
    assert strip.track_offset(245) == 5
    assert strip.track_offset(715) == -5
    assert strip.track_offset(480) == 240


def test_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="no GDS file at .*absent.gds"):
        strip.check(tmp_path / "absent.gds", "strip_cell")


def test_garbled_gds():
    with pytest.raises(LayoutError, match="garbled_gds.txt cannot be read"):
        strip.check(CASES / "garbled_gds.txt", "strip_cell")


def test_cell_not_in_library(tmp_path):
    with pytest.raises(LayoutError, match="has no cell pfal_absent_1 .it holds strip_cell"):
        strip.check(case("good", tmp_path), "pfal_absent_1")


def test_command_line(tmp_path, capsys):
    assert strip.main([str(case("good", tmp_path)), "strip_cell"]) == 0
    assert "PC strip at (0.14, 0.36; 0.34, 3.42) um" in capsys.readouterr().out
    assert strip.main([str(case("low_end", tmp_path)), "strip_cell"]) == 1
    assert "outside 0.36 to 3.42 um" in capsys.readouterr().err


def test_unclocked_cell_without_strip_passes(tmp_path):
    assert strip.check(case("unclocked", tmp_path), "strip_cell", clocked=False) == []


@pytest.mark.parametrize("name, message", [
    ("unclocked_strip", r"strip_cell has no power clock but Metal2 \(10, 0\) at \(0\.14, 0\.36; 0\.34, 3\.42\) um"),
    ("unclocked_pc_label", r"strip_cell has no power clock but a PC label at \(0\.24, 1\.105\) um on Metal1\.text"),
    ("good", r"strip_cell has no power clock but a PC label at \(0\.24, 1\.89\) um on Metal2\.text"),
])
def test_unclocked_cell_with_strip_fails(tmp_path, name, message):
    with pytest.raises(LayoutError, match=message):
        strip.check(case(name, tmp_path), "strip_cell", clocked=False)


def test_unclocked_command_line(tmp_path, capsys):
    assert strip.main([str(case("unclocked", tmp_path)), "strip_cell", "--unclocked"]) == 0
    assert "strip_cell: no PC label and no Metal2" in capsys.readouterr().out
    assert strip.main([str(case("unclocked_strip", tmp_path)), "strip_cell", "--unclocked"]) == 1
    assert "has no power clock but Metal2" in capsys.readouterr().err
    assert strip.main([str(case("unclocked", tmp_path)), "strip_cell"]) == 1
    assert "strip_cell has no PC pin" in capsys.readouterr().err
