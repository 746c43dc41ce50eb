import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from glace import template
from layouts import built, library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "template"
SITE_LEF = CASES / "core_site.lef"

spec = importlib.util.spec_from_file_location("measure_template", ROOT / "tools" / "measure_template.py")
measure_template = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_template)

measure = measure_template.measure
TemplateError = measure_template.TemplateError


def draw_cell(layout, name, width=960, height=3780, **changes):
    """Draw a cell in the kit's row template, with some features moved by changes."""
    shape = dict(
        boundary=(0, 0, width, height),
        vss_rail=(-220, 220),
        vdd_rail=(height - 220, height + 220),
        vss_pin=None,
        nwell=(-240, 1750, width + 240, 4170),
        psd_x=(65, 65),
        psd_pmos_y=(1760, 3600),
        psd_tie_y=(-180, 180),
        vss_tie=(-150, 150),
        vdd_tie=(height - 150, height + 150),
        vss_contacts=True,
    )
    shape.update(changes)
    cell = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    if shape["boundary"]:
        box((189, 4), *shape["boundary"])
    for rail, pin in ((shape["vss_rail"], shape["vss_pin"]), (shape["vdd_rail"], None)):
        pin = pin or rail
        box((8, 0), 0, rail[0], width, rail[1])
        box((8, 2), 0, pin[0], width, pin[1])

    box((31, 0), *shape["nwell"])
    left, right = shape["psd_x"]
    box((14, 0), -left, shape["psd_pmos_y"][0], width + right, shape["psd_pmos_y"][1])
    box((14, 0), -left, shape["psd_tie_y"][0], width + right, shape["psd_tie_y"][1])

    box((1, 0), 0, shape["vss_tie"][0], width, shape["vss_tie"][1])
    box((1, 0), 0, shape["vdd_tie"][0], width, shape["vdd_tie"][1])
    for x in range(160, width, 480):
        if shape["vss_contacts"]:
            box((6, 0), x, -80, x + 160, 80)
        box((6, 0), x, height - 80, x + 160, height + 80)
    return cell


def write_library(tmp_path, cells, dbu=0.001):
    """Write cells, given as (name, changes), to one GDS and return its path."""
    layout = db.Layout()
    layout.dbu = dbu
    for name, changes in cells:
        draw_cell(layout, name, **changes)
    path = tmp_path / "library.gds"
    layout.write(str(path))
    return path


def measure_drawn(tmp_path, cells):
    path = write_library(tmp_path, cells)
    return measure(path, [name for name, _ in cells], SITE_LEF)


# kit cells against glace/template.py

def test_kit_cells_match_template():
    result = measure()
    expected = measure_template.template_values()

    assert result.site == (template.SITE_WIDTH, template.ROW_HEIGHT)
    for key in result.items:
        if key == "psd_x":
            continue
        assert result.value(key) == expected[key], key

    # the template takes the least pSD extension of the kit's cells
    assert result.range("psd_x")[0] == template.PSD_X_EXTENSION
    assert all(counts["VDD"] > 0 and counts["VSS"] > 0 for counts in result.ties.values())


def side_edges(path, cell, layer):
    """(bottom, top) of a layer's shapes in each side band of a cell, where the template's edges must hold."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    width = top.bbox_per_layer(layout.layer(189, 4)).width()
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*template.LAYERS[layer])))
    edges = []
    for left, right in ((-1000, template.WELL_SIDE), (width - template.WELL_SIDE, width + 1000)):
        band = shapes & db.Region(db.Box(left, template.ROW_HEIGHT // 3, right, 2 * template.ROW_HEIGHT))
        edges.append((band.bbox().bottom, band.bbox().top))
    return edges


# Inside its side bands a cell may reshape NWell and pSD, so their edges are held to the
# template in the bands alone.
@pytest.mark.parametrize("cell", library()[0])
def test_library_cell_matches_template(cell):
    result = measure(built(cell), [cell])
    expected = measure_template.template_values()
    for key in result.items:
        if key in ("psd_x", "nwell_y", "psd_pmos_y"):
            continue
        assert result.value(key) == expected[key], key
    assert result.range("psd_x")[0] >= template.PSD_X_EXTENSION
    assert result.widths[cell] % template.SITE_WIDTH == 0
    assert side_edges(built(cell), cell, "NWell") == [template.NWELL_Y] * 2
    assert side_edges(built(cell), cell, "pSD") == [template.PSD_PMOS_Y] * 2


def test_side_edges_see_a_lowered_well(tmp_path):
    path = write_library(tmp_path, [("low", {"nwell": (-240, 1590, 1200, 4170)})])
    assert side_edges(path, "low", "NWell") == [(1590, 4170)] * 2


def test_cli_prints_table(capsys):
    assert measure_template.main([]) == 0
    output = capsys.readouterr().out
    assert "rail width (Metal1)" in output
    assert "sg13g2_xnor2_1" in output


# drawn cells

def test_drawn_cells_pass(tmp_path):
    result = measure_drawn(tmp_path, [("cell_a", {}), ("cell_b", {"width": 1440})])
    assert result.value("rail_width") == 440
    assert result.value("nwell_y") == (1750, 4170)
    assert result.value("cont_pitch") == 480
    assert result.widths == {"cell_a": 960, "cell_b": 1440}


@pytest.mark.parametrize("order", [1, -1])
def test_psd_extension_range_either_order(tmp_path, order):
    cells = [("wide", {"psd_x": (80, 80)}), ("narrow", {"psd_x": (65, 65)})][::order]
    result = measure_drawn(tmp_path, cells)
    assert result.range("psd_x") == (65, 80)


@pytest.mark.parametrize("order", [1, -1])
def test_narrow_rail_fails(tmp_path, order):
    cells = [("normal", {}), ("narrow", {"vss_rail": (-215, 215)})][::order]
    with pytest.raises(TemplateError, match="rail width"):
        measure_drawn(tmp_path, cells)


@pytest.mark.parametrize("order", [1, -1])
def test_nwell_5nm_off_fails(tmp_path, order):
    cells = [("normal", {}), ("shifted", {"nwell": (-240, 1755, 1200, 4170)})][::order]
    with pytest.raises(TemplateError, match="NWell y"):
        measure_drawn(tmp_path, cells)


@pytest.mark.parametrize("order", [1, -1])
def test_height_disagreement_fails(tmp_path, order):
    cells = [("normal", {}), ("tall", {"height": 3790, "nwell": (-240, 1750, 1200, 4180)})][::order]
    with pytest.raises(TemplateError, match="boundary height"):
        measure_drawn(tmp_path, cells)


def test_height_other_than_site_fails(tmp_path):
    cells = [("tall", {"height": 3790, "nwell": (-240, 1750, 1200, 4180)})]
    with pytest.raises(TemplateError, match="differs from the site height"):
        measure_drawn(tmp_path, cells)


def test_width_off_site_fails(tmp_path):
    with pytest.raises(TemplateError, match="not a multiple of the site width"):
        measure_drawn(tmp_path, [("odd", {"width": 965})])


def test_cell_without_boundary_fails(tmp_path):
    with pytest.raises(TemplateError, match="no boundary"):
        measure_drawn(tmp_path, [("open", {"boundary": None})])


def test_missing_rail_fails(tmp_path):
    with pytest.raises(TemplateError, match="no VSS rail"):
        measure_drawn(tmp_path, [("gap", {"vss_rail": (230, 400)})])


def test_pin_other_than_rail_fails(tmp_path):
    with pytest.raises(TemplateError, match="VSS pin shape"):
        measure_drawn(tmp_path, [("pin", {"vss_pin": (-220, 210)})])


def test_contact_outside_rail_fails(tmp_path):
    with pytest.raises(TemplateError, match="outside the VSS rail"):
        measure_drawn(tmp_path, [("thin", {"vss_rail": (-75, 75)})])


# tap policy

def test_vdd_tie_just_inside_nwell_passes(tmp_path):
    measure_drawn(tmp_path, [("edge", {"nwell": (-240, 1750, 1200, 3930)})])


def test_vdd_tie_5nm_out_of_nwell_fails(tmp_path):
    with pytest.raises(TemplateError, match="VDD tie Activ is not inside NWell"):
        measure_drawn(tmp_path, [("short", {"nwell": (-240, 1750, 1200, 3925)})])


def test_vdd_tie_under_psd_fails(tmp_path):
    with pytest.raises(TemplateError, match="VDD tie Activ is under pSD"):
        measure_drawn(tmp_path, [("covered", {"psd_pmos_y": (1760, 3635)})])


def test_vss_tie_5nm_out_of_psd_fails(tmp_path):
    with pytest.raises(TemplateError, match="VSS tie Activ is not under pSD"):
        measure_drawn(tmp_path, [("bare", {"psd_tie_y": (-180, 145)})])


def test_vss_tie_in_nwell_fails(tmp_path):
    with pytest.raises(TemplateError, match="VSS tie Activ overlaps NWell"):
        measure_drawn(tmp_path, [("well", {"nwell": (-240, 145, 1200, 4170)})])


def test_tie_without_contacts_fails(tmp_path):
    with pytest.raises(TemplateError, match="VSS tie has no contacts"):
        measure_drawn(tmp_path, [("floating", {"vss_contacts": False})])


def test_missing_tie_fails(tmp_path):
    with pytest.raises(TemplateError, match="no VDD tie"):
        measure_drawn(tmp_path, [("untied", {"vdd_tie": (3600, 3700)})])


# missing and garbled inputs

def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "none.gds"
    with pytest.raises(TemplateError, match="GDS file not found"):
        measure(path)
    assert measure_template.main(["--gds", str(path)]) == 1
    assert "GDS file not found" in capsys.readouterr().err


def test_unknown_cell_fails():
    with pytest.raises(TemplateError, match="nokit_buf_1 is not in the library"):
        measure(cells=["sg13g2_buf_1", "nokit_buf_1"])


def test_garbled_gds_fails():
    with pytest.raises(TemplateError, match="cannot read GDS"):
        measure(CASES / "garbled_gds.txt", lef_path=SITE_LEF)


def test_other_database_unit_fails(tmp_path):
    path = write_library(tmp_path, [("fine", {})], dbu=0.0005)
    with pytest.raises(TemplateError, match="database unit"):
        measure(path, ["fine"], SITE_LEF)


def test_no_cells_fails():
    with pytest.raises(TemplateError, match="no cells"):
        measure(cells=[])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(TemplateError, match="LEF file not found"):
        measure(lef_path=tmp_path / "none.lef")


def test_lef_without_site_fails():
    with pytest.raises(TemplateError, match="no SITE CoreSite"):
        measure(lef_path=CASES / "no_site.lef")


def test_lef_garbled_size_fails():
    with pytest.raises(TemplateError, match="no readable SIZE"):
        measure(lef_path=CASES / "bad_size.lef")


def test_lef_text_in_size_fails():
    with pytest.raises(TemplateError, match="SIZE is not numeric"):
        measure(lef_path=CASES / "text_size.lef")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TemplateError, match="PDK_ROOT is not set"):
        measure()
