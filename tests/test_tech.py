import re
from pathlib import Path

import pytest

from glace import template
from glace.tech import techlef
from glace.tech.techlef import LefError, TechMismatch

CASES = Path(__file__).parent / "cases" / "tech"
SMALL = (CASES / "small.lef").read_text()


def fresh_tech():
    # every load is a new module, so a test may change its tables
    return techlef.load_tech()


def test_tech_agrees_with_kit_lef():
    rows = techlef.check(fresh_tech(), techlef.parse(techlef.kit_lef()))
    names = {name for name, *_ in rows}
    assert {"Metal1 spacing", "Metal2 width", "Via1 size", "Metal2 enclosure of Via1"} <= names


def test_tech_agrees_with_small_case():
    techlef.check(fresh_tech(), techlef.parse(CASES / "small.lef"))


@pytest.mark.parametrize("table, key, change, quantity", [
    ("min_spacing", ("metal1", "metal1"), 5, "Metal1 spacing"),
    ("min_spacing", ("metal1", "metal1"), -5, "Metal1 spacing"),
    ("wire_width", "metal2", -5, "Metal2 width"),
    ("via_size", "via1", 5, "Via1 size"),
    ("min_spacing", ("ndiff_contact", "ndiff_contact"), -5, "Cont spacing (ndiff_contact)"),
    ("min_area", "metal2", -5, "Metal2 area"),
])
def test_value_5nm_off_fails(table, key, change, quantity):
    tech = fresh_tech()
    getattr(tech, table)[key] += change
    with pytest.raises(TechMismatch, match=re.escape(quantity) + r": \d+ nm in the tech file"):
        techlef.check(tech, techlef.parse(techlef.kit_lef()))


def test_enclosure_at_and_under_the_lef():
    tech = fresh_tech()
    lef = techlef.parse(techlef.kit_lef())
    tech.minimum_enclosure[("metal2", "via1")] = 50
    techlef.check(tech, lef)
    tech.minimum_enclosure[("metal2", "via1")] = 45
    with pytest.raises(TechMismatch, match="Metal2 enclosure of Via1: 45 nm in the tech file, under the 50 nm"):
        techlef.check(tech, lef)


@pytest.mark.parametrize("values", ["0.01 0.05", "0.05 0.01"])
def test_enclosure_takes_the_larger_value_in_either_order(values):
    lef = techlef.parse_text(SMALL.replace("ENCLOSURE BELOW 0.01 0.05", f"ENCLOSURE BELOW {values}"))
    assert lef.enclosure("Via1", "BELOW") == 0.05


def test_spacing_prefers_the_plain_rule_over_adjacent_cuts():
    text = SMALL.replace("  SPACING 0.22 ;\n  SPACING 0.29 ADJACENTCUTS", "  SPACING 0.29 ADJACENTCUTS")
    text = text.replace("WITHIN 0.311 ;\n", "WITHIN 0.311 ;\n  SPACING 0.22 ;\n")
    assert techlef.parse_text(text).spacing("Via1") == 0.22


def test_spacing_table_gives_its_first_entry():
    assert techlef.parse_text(SMALL).spacing("Metal2") == 0.21


def test_truncated_lef_fails():
    with pytest.raises(LefError, match="ends inside LAYER Metal2"):
        techlef.parse(CASES / "truncated.lef")


def test_lef_without_end_library_fails():
    with pytest.raises(LefError, match="ends without END LIBRARY"):
        techlef.parse_text(SMALL.replace("END LIBRARY", ""))


def test_lef_cut_inside_a_statement_fails():
    with pytest.raises(LefError, match="ends inside the statement 'SPACINGTABLE"):
        techlef.parse_text(SMALL[:SMALL.index("WIDTH 0.30 0.18 0.22")])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="no technology LEF at"):
        techlef.parse(tmp_path / "nokit" / "tech.lef")


def test_lef_without_metal2_fails():
    lef = techlef.parse(CASES / "no_metal2.lef")
    with pytest.raises(LefError, match="has no layer Metal2"):
        techlef.check(fresh_tech(), lef)


def test_garbled_number_fails():
    lef = techlef.parse_text(SMALL.replace("WIDTH 0.20 ;", "WIDTH 0.2O ;"))
    with pytest.raises(LefError, match="no number at word 2 of 'WIDTH 0.2O ;'"):
        techlef.check(fresh_tech(), lef)


def test_wrong_end_name_fails():
    with pytest.raises(LefError, match="END Metal3 inside LAYER Metal2"):
        techlef.parse_text(SMALL.replace("END Metal2", "END Metal3"))


@pytest.mark.parametrize("sizes", [(0.095, 0.1), (0.1, 0.095)])
def test_via_cuts_of_two_sizes_fail(sizes):
    first, second = sizes
    extra = (f"VIA Via1_B DEFAULT\n  LAYER Via1 ;\n    RECT -{second} -{second} {second} {second} ;\nEND Via1_B\n\n")
    text = SMALL.replace("0.095 0.095 ;", f"{first} {first} ;").replace("-0.095 -0.095", f"-{first} -{first}")
    with pytest.raises(LefError, match=r"DEFAULT vias cut Via1 in sizes \[0.19, 0.2\] um"):
        techlef.parse_text(text.replace("END LIBRARY", extra + "END LIBRARY")).cut_size("Via1")


def test_off_grid_length_fails():
    tech = fresh_tech()
    tech.grid_ys = tech.grid_ys + [1002]
    with pytest.raises(TechMismatch, match="grid_ys 1002: 1002 nm is off the 5 nm manufacturing grid"):
        techlef.check(tech, techlef.parse(techlef.kit_lef()))


def test_main_reports_a_missing_lef(tmp_path, capsys):
    assert techlef.main([str(tmp_path / "nokit.lef")]) == 1
    assert "no technology LEF at" in capsys.readouterr().err


def test_tech_fits_the_row_template():
    tech = fresh_tech()
    assert tech.unit_cell_height == template.ROW_HEIGHT
    assert tech.power_rail_width == 2 * template.RAIL_HALF_WIDTH
    # pSD.j below the NMOS, pSD.i above the PMOS
    assert tech.transistor_offset_y - template.PSD_TIE_Y[1] == 300
    assert template.PSD_PMOS_Y[1] - (tech.unit_cell_height - tech.transistor_offset_y) == 300
    # NW.d above the widest NMOS finger, NW.c below the widest PMOS finger
    assert template.NWELL_Y[0] - (tech.transistor_offset_y + tech.max_finger_width_nmos) >= 310
    assert (tech.unit_cell_height - tech.transistor_offset_y - tech.max_finger_width_pmos) - template.NWELL_Y[0] >= 310


@pytest.mark.parametrize("cut", ["min_area", "gate_extension ="])
def test_truncated_tech_file_fails(tmp_path, cut):
    text = techlef.TECH_FILE.read_text()
    truncated = tmp_path / "sg13g2.py"
    truncated.write_text(text[:text.index(cut)])
    with pytest.raises(TechMismatch, match="does not define"):
        techlef.load_tech(truncated)


def test_tech_file_cut_inside_a_statement_fails(tmp_path):
    text = techlef.TECH_FILE.read_text()
    truncated = tmp_path / "sg13g2.py"
    truncated.write_text(text[:text.index("output_map = {") + len("output_map = {")])
    with pytest.raises(TechMismatch, match="cannot be loaded: SyntaxError"):
        techlef.load_tech(truncated)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(TechMismatch, match="no lclayout technology file at"):
        techlef.load_tech(tmp_path / "nokit.py")
