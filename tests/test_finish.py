import itertools
import runpy
from pathlib import Path

import klayout.db as db
import pytest

from glace import template
from glace.layout import draw, finish, pfal
from glace.layout.draw import LayoutError

# a Via1 at x = 0.24 um with the V1.c1 endcap left and right, and V1.c above and below
LANDING = db.Box(95, 1000, 385, 1210)


# a klayout.db cell dies with its layout, so the layouts are kept here
LAYOUTS = []


def blank(landing=LANDING, pin=db.Box(480, 1500, 800, 1800)):
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = template.DBU_UM
    cell = layout.create_cell("blank")
    for box in (landing, pin):
        draw.rect(cell, "Metal1", box.left, box.bottom, box.right, box.top)
    return cell


def boxes(cell, name):
    return sorted((polygon.bbox() for polygon in draw.region(cell, name).each()), key=lambda box: (box.bottom, box.left))


def test_template_of_two_sites():
    cell = blank()
    finish.finish(cell, 2, 0, {"A": [db.Box(480, 1500, 800, 1800)]}, [LANDING])

    assert boxes(cell, "prBoundary") == [db.Box(0, 0, 960, 3780)]
    assert db.Box(0, -220, 960, 220) in boxes(cell, "Metal1")
    assert db.Box(0, 3560, 960, 4000) in boxes(cell, "Metal1")
    assert boxes(cell, "Metal1.pin") == [db.Box(0, -220, 960, 220), db.Box(480, 1500, 800, 1800), db.Box(0, 3560, 960, 4000)]
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == ["A", "VDD", "VSS"]
    assert boxes(cell, "Activ") == [db.Box(0, -150, 960, 150), db.Box(0, 3630, 960, 3930)]
    contacts = boxes(cell, "Cont")
    assert [box.left for box in contacts] == [160, 640, 160, 640]
    assert {box.width() for box in contacts} == {160}
    assert boxes(cell, "NWell") == [db.Box(-240, 1750, 1200, 4170)]
    assert boxes(cell, "pSD") == [db.Box(-65, -180, 1025, 180), db.Box(-65, 1760, 1025, 3600)]
    assert boxes(cell, "Metal2") == [db.Box(140, 360, 340, 3420)]
    assert boxes(cell, "Metal2.pin") == [db.Box(140, 360, 340, 3420)]
    assert draw.labels(cell, "Metal2.text") == [("PC", db.Point(240, 1890))]
    assert boxes(cell, "Via1") == [db.Box(145, 1010, 335, 1200)]


def test_ties_fill_every_site():
    landing = LANDING.moved(6 * 480, 0)
    cell = blank(landing)
    finish.finish(cell, 7, 6, {}, [landing])
    assert len(boxes(cell, "Cont")) == 14


@pytest.mark.parametrize("landing", [db.Box(95, 1000, 385, 1210), db.Box(135, 960, 345, 1250)])
def test_landing_at_the_enclosure_limit(landing):
    cell = blank(landing)
    finish.finish(cell, 2, 0, {}, [landing])
    assert boxes(cell, "Via1") == [db.Box(145, 1010, 335, 1200)]


@pytest.mark.parametrize("landing", [
    db.Box(96, 1000, 385, 1210),
    db.Box(95, 1000, 384, 1210),
    db.Box(135, 961, 345, 1250),
    db.Box(136, 960, 345, 1250),
    db.Box(95, 1001, 385, 1210),
])
def test_landing_past_the_enclosure_limit(landing):
    with pytest.raises(LayoutError, match="cannot hold a Via1 at x = 0.24 um"):
        finish.finish(blank(landing), 2, 0, {}, [landing])


def test_via_within_the_strip():
    top = db.Box(95, 3170, 385, 3380)
    cell = blank(top)
    finish.finish(cell, 2, 0, {}, [top])
    assert boxes(cell, "Via1") == [db.Box(145, 3180, 335, 3370)]

    past = top.moved(0, 1)
    with pytest.raises(LayoutError, match="does not lie within the PC strip"):
        finish.finish(blank(past), 2, 0, {}, [past])


def test_landing_off_metal1():
    with pytest.raises(LayoutError, match=r"PC landing at \(0.095, 2; 0.385, 2.21\) um is not covered by Metal1"):
        finish.finish(blank(), 2, 0, {}, [LANDING.moved(0, 1000)])


def test_no_landing():
    with pytest.raises(LayoutError, match="needs at least one Metal1 landing"):
        finish.finish(blank(), 2, 0, {}, [])


@pytest.mark.parametrize("sites, track", [(2, 1), (1, 0)])
def test_last_track(sites, track):
    landing = LANDING.moved(track * 480, 0)
    cell = blank(landing, pin=db.Box(100, 2500, 300, 2800))
    finish.finish(cell, sites, track, {}, [landing])
    assert boxes(cell, "Metal2")[0].center().x == 240 + 480 * track


@pytest.mark.parametrize("sites, track", [(2, 2), (2, -1), (2, 1.0), (2, True)])
def test_track_outside_the_cell(sites, track):
    with pytest.raises(LayoutError, match=f"Metal2 track {track!r} is not one of the cell's tracks 0 to 1"):
        finish.finish(blank(), sites, track, {}, [LANDING])


@pytest.mark.parametrize("sites", [0, -1, 2.0, "2"])
def test_sites_not_whole(sites):
    with pytest.raises(LayoutError, match="whole number of sites"):
        finish.finish(blank(), sites, 0, {}, [LANDING])


def test_shapes_outside_the_sites():
    cell = blank()
    draw.rect(cell, "GatPoly", 900, 500, 960, 1500)
    finish.finish(cell, 2, 0, {}, [LANDING])

    cell = blank()
    draw.rect(cell, "GatPoly", 900, 500, 961, 1500)
    with pytest.raises(LayoutError, match=r"GatPoly reaches from x = 0.9 to 0.961 um, outside the 2 sites"):
        finish.finish(cell, 2, 0, {}, [LANDING])

    cell = blank()
    draw.rect(cell, "Metal1", -1, 2500, 100, 2800)
    with pytest.raises(LayoutError, match=r"Metal1 reaches from x = -0.001"):
        finish.finish(cell, 2, 0, {}, [LANDING])


def test_pin_off_metal1():
    with pytest.raises(LayoutError, match=r"the box of pin A at \(0.48, 1.5; 0.801, 1.8\) um is not covered by Metal1"):
        finish.finish(blank(), 2, 0, {"A": [db.Box(480, 1500, 801, 1800)]}, [LANDING])


@pytest.mark.parametrize("name", ["VDD", "VSS", "PC"])
def test_template_pins_are_not_given(name):
    with pytest.raises(LayoutError, match=f"{name} is drawn by the template"):
        finish.finish(blank(), 2, 0, {name: [db.Box(480, 1500, 800, 1800)]}, [LANDING])


def test_pin_without_boxes():
    with pytest.raises(LayoutError, match="pin A has no box"):
        finish.finish(blank(), 2, 0, {"A": []}, [LANDING])


@pytest.mark.parametrize("order", [0, 1])
def test_label_on_the_largest_box(order):
    small, large = db.Box(480, 1500, 600, 1800), db.Box(480, 2200, 800, 2800)
    cell = blank(pin=db.Box(480, 1500, 800, 2800))
    finish.finish(cell, 2, 0, {"A": [small, large][::1 - 2 * order]}, [LANDING])
    assert ("A", large.center()) in draw.labels(cell, "Metal1.text")


# a static CMOS cell passes no track and gets no strip

def test_static_cell_has_no_strip():
    cell = blank()
    finish.finish(cell, 2, None, {"A": [db.Box(480, 1500, 800, 1800)]}, [])
    assert boxes(cell, "prBoundary") == [db.Box(0, 0, 960, 3780)]
    assert boxes(cell, "Metal2") == boxes(cell, "Metal2.pin") == boxes(cell, "Via1") == []
    assert draw.labels(cell, "Metal2.text") == []
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == ["A", "VDD", "VSS"]


def test_static_cell_takes_no_landings():
    with pytest.raises(LayoutError, match="a cell without a PC strip takes no PC landings"):
        finish.finish(blank(), 2, None, {}, [LANDING])


def test_static_cell_with_metal2_fails():
    cell = blank()
    draw.rect(cell, "Metal2", 140, 360, 340, 3420)
    with pytest.raises(LayoutError, match=r"blank has no power clock but Metal2 \(10, 0\)"):
        finish.finish(cell, 2, None, {}, [])


def pfal_buf_1():
    return runpy.run_path(str(Path(__file__).resolve().parents[1] / "cells" / "pfal_buf_1" / "pfal_buf_1_layout.py"))


# (w_function, w_discharge, w_latch_n, w_latch_p) in nm
@pytest.mark.parametrize("sizes, sites", [
    ((2500, 300, 750, 1500), 10),
    ((2500, 750, 750, 1500), 10),
    ((2000, 300, 1000, 1500), 11),
    ((2500, 300, 1000, 1000), 11),
    ((3000, 300, 1500, 2000), 16),
    ((3000, 750, 1500, 2000), 16),
])
def test_pfal_buf_1_layout(sizes, sites):
    layout, cell = pfal_buf_1()["build"](sizes)
    assert draw.boundary(cell) == db.Box(0, 0, sites * template.SITE_WIDTH, template.ROW_HEIGHT)
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == ["A", "A_N", "VDD", "VSS", "Y", "Y_N"]
    strip, = boxes(cell, "Metal2.pin")
    assert (strip.width(), strip.bottom, strip.top) == (template.PC_STRIP_WIDTH, *template.PC_STRIP_Y)
    # the discharge pair's VSS breaks the PC bus, and the strip misses one piece, which takes a jumper
    jumper, = [box for box in boxes(cell, "Metal2") if box != strip]
    assert jumper.width() == template.PC_STRIP_WIDTH


def test_pfal_buf_1_widths_come_from_the_sizing_study(tmp_path):
    sizing = tmp_path / "pfal_buf_1.toml"
    sizing.write_text("[chosen]\nw_discharge = 0.5\nw_function = 2.5\nw_latch_n = 0.75\nw_latch_p = 1.25\n")
    assert pfal_buf_1()["widths"](sizing) == (2500, 500, 750, 1250)
    sizing.write_text("[chosen]\nw_function = 2.5\nw_latch_n = 0.75\nw_latch_p = 1.25\n")
    with pytest.raises(LayoutError, match=r"no w_function, w_discharge, w_latch_n and w_latch_p in \[chosen\]"):
        pfal_buf_1()["widths"](sizing)


@pytest.mark.parametrize("sizes, message", [
    ((2000, 300, 200, 1000), "w_function 2, w_discharge 0.3, w_latch_n 0.2, w_latch_p 1 um"),
    ((2000, 200, 1000, 1000), "w_function 2, w_discharge 0.2, w_latch_n 1, w_latch_p 1 um"),
])
def test_pfal_buf_1_too_narrow_to_contact(sizes, message):
    with pytest.raises(LayoutError, match=f"no drawing fits {message}"):
        pfal_buf_1()["plan"](*sizes)


def test_pfal_buf_1_plan_report():
    module = pfal_buf_1()
    text = module["report"](module["plan"](2000, 300, 1000, 1500))
    assert ("fingers (um): function NMOS 2 x 1, discharge NMOS 1 x 0.3, latch NMOS 1 x 1, "
            "latch PMOS 2 x 0.75") in text
    assert "width: 11 sites, 5.28 um, area 19.96 um2" in text
    assert "NMOS columns: VSS Y PC Y VSS Y_N PC Y_N VSS" in text


def test_pfal_buf_1_discharge_pair_between_the_halves():
    module = pfal_buf_1()
    # an even number of function fingers meets the pair's VSS, an odd number takes a break at each side
    nets, gates = module["nmos_row"]((2, 1, 1, 2), (1250, 300, 750, 750))
    assert " ".join(nets) == "VSS Y PC Y VSS Y_N PC Y_N VSS"
    assert [(gate.slot, gate.net, gate.contact) for gate in gates if gate.discharge] == [(3, "A_N", False), (4, "A", True)]
    nets, gates = module["nmos_row"]((3, 1, 1, 2), (1000, 300, 750, 750))
    assert " ".join(nets) == "VSS Y PC Y PC Y VSS Y_N PC Y_N PC Y_N VSS"
    # A_N rises from XMD1 over the contact of XMD2 to the first finger of XMF2
    crossing, = module["crossings"](nets, gates)
    assert (crossing.net, crossing.slots, crossing.level) == ("A_N", (5, 8), pfal.LOW)


def test_pfal_buf_1_crossing_that_reaches_a_pmos_island_fails():
    # three latch PMOS fingers a side bring the right island over the end of the crossing
    design = pfal_buf_1()["DESIGN"]
    with pytest.raises(LayoutError, match=r"the crossing of A_N at \(2.08, 1.95; 3.23, 2.41\) um reaches the PMOS islands"):
        design.draw(design.arrange((2500, 300, 750, 1500), (2, 1, 1, 3)))
    assert design.plan(2500, 300, 750, 1500).fingers == (2, 1, 1, 2)


def pfal_nand2_1():
    return runpy.run_path(str(Path(__file__).resolve().parents[1] / "cells" / "pfal_nand2_1" / "pfal_nand2_1_layout.py"))


# (w_parallel, w_series, w_discharge, w_latch_n, w_latch_p) in nm
@pytest.mark.parametrize("sizes, sites", [
    ((3000, 5000, 300, 1250, 2000), 29),
    ((3000, 5000, 750, 1250, 2000), 29),
    ((2500, 4000, 300, 750, 1500), 22),
    ((1500, 3000, 300, 500, 500), 22),
    ((2500, 5000, 300, 1000, 1000), 26),
    ((2000, 4000, 300, 750, 1000), 25),
    ((1500, 2000, 300, 1500, 2000), 23),
    ((4000, 6000, 300, 1500, 2000), 30),
])
def test_pfal_nand2_1_layout(sizes, sites):
    layout, cell = pfal_nand2_1()["build"](sizes)
    assert draw.boundary(cell) == db.Box(0, 0, sites * template.SITE_WIDTH, template.ROW_HEIGHT)
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == [
        "A", "A_N", "B", "B_N", "VDD", "VSS", "Y", "Y_N"]
    strip, = boxes(cell, "Metal2.pin")
    assert (strip.width(), strip.bottom, strip.top) == (template.PC_STRIP_WIDTH, *template.PC_STRIP_Y)
    # the VSS of XMD2 and of XMD3 and XMD4 break the PC bus into three pieces, two of which take jumpers
    assert len(boxes(cell, "Metal2")) == 3


# A parallel pair of 1.0 um beside a latch NMOS of 0.5 um does not fit: a listed miss (signoff/pending).
# With a latch NMOS of 1.5 um it draws.
NARROW_PARALLEL = pytest.mark.xfail(raises=LayoutError, strict=True, reason="plan:miss:pfal_nand2_1_narrow_parallel")


@pytest.mark.parametrize("parallel, latch_n", [
    pytest.param(1000, 500, marks=NARROW_PARALLEL),
    (1000, 1500),
    (4000, 500),
    (4000, 1500),
])
@pytest.mark.parametrize("series", [2000, 6000])
@pytest.mark.parametrize("discharge", [300, 750])
@pytest.mark.parametrize("latch_p", [500, 2000])
def test_pfal_nand2_1_corners_of_the_width_range(parallel, series, discharge, latch_n, latch_p):
    layout, cell = pfal_nand2_1()["build"]((parallel, series, discharge, latch_n, latch_p))
    assert draw.boundary(cell).width() % template.SITE_WIDTH == 0


def test_pfal_nand2_1_series_node_is_shared():
    module = pfal_nand2_1()
    nets, gates = module["nmos_row"]((2, 3, 1, 1, 2), (1250, 1335, 300, 750, 750))
    assert " ".join(nets) == "VSS Y PC Y VSS d1 Y PC Y VSS Y_N VSS PC n1 PC n1 Y_N n1 Y_N VSS"
    strap, bus = module["series_node"](nets, gates)
    assert (strap, bus) == ([13, 15], [15, 17])
    # an even number of series fingers starts on n1, so that XMF3 and XMF4 share it
    nets, gates = module["nmos_row"]((2, 2, 1, 1, 2), (1250, 1000, 300, 750, 750))
    assert " ".join(nets) == "VSS Y PC Y VSS d1 Y PC Y VSS Y_N VSS n1 PC n1 Y_N n1 Y_N VSS"
    assert module["series_node"](nets, gates) == ([12, 14], [14, 16])


def test_pfal_nand2_1_discharge_network_and_its_crossings():
    module = pfal_nand2_1()
    nets, gates = module["nmos_row"]((3, 4, 1, 1, 4), (1000, 1250, 300, 1250, 500))
    assert " ".join(nets) == ("VSS Y PC Y PC VSS d1 Y PC Y PC VSS Y_N VSS n1 PC n1 PC n1 Y_N n1 Y_N n1 Y_N VSS")
    # XMD2 and XMD1 between the fingers of XMF1 and XMF2, XMD3 and XMD4 beside them on a Y_N of their own
    assert [(gate.slot, gate.net) for gate in gates if gate.discharge] == [(5, "B"), (6, "A"), (11, "A_N"), (12, "B_N")]
    assert [gate.slot for gate in gates if not gate.contact] == [5, 6, 7, 8, 9]
    assert module["risers"](nets, gates) == [12]
    found = [(crossing.net, crossing.slots, crossing.level) for crossing in module["crossings"](nets, gates)]
    assert found == [("B_N", (9, 12), pfal.LOW), ("A", (6, 14), pfal.METAL), ("B", (5, 18), pfal.HIGH)]


def test_pfal_nand2_1_widths_come_from_the_sizing_study(tmp_path):
    sizing = tmp_path / "pfal_nand2_1.toml"
    sizing.write_text("[chosen]\nw_discharge = 0.75\nw_latch_p = 1.5\nw_latch_n = 0.75\nw_series = 4.0\n"
                      "w_parallel = 2.5\n")
    assert pfal_nand2_1()["widths"](sizing) == (2500, 4000, 750, 750, 1500)
    sizing.write_text("[chosen]\nw_discharge = 0.75\nw_latch_p = 1.5\nw_latch_n = 0.75\nw_parallel = 2.5\n")
    with pytest.raises(LayoutError, match=r"no w_parallel, w_series, w_discharge, w_latch_n and w_latch_p in \[chosen\]"):
        pfal_nand2_1()["widths"](sizing)


def test_pfal_nand2_1_too_narrow_to_contact():
    with pytest.raises(LayoutError, match="no drawing fits w_parallel 2.5, w_series 4, w_discharge 0.3, "
                                          "w_latch_n 0.2, w_latch_p 1.5 um"):
        pfal_nand2_1()["plan"](2500, 4000, 300, 200, 1500)


def test_pfal_nand2_1_plan_report():
    module = pfal_nand2_1()
    assert module["widths"]() == (3000, 5000, 300, 1250, 2000)
    text = module["report"](module["plan"](3000, 5000, 300, 1250, 2000))
    assert ("fingers (um): parallel NMOS 3 x 1, series NMOS 4 x 1.25, discharge NMOS 1 x 0.3, latch NMOS 1 x 1.25, "
            "latch PMOS 4 x 0.5") in text
    assert "width: 29 sites, 13.92 um, area 52.62 um2" in text


def pfal_ha_1():
    return runpy.run_path(str(Path(__file__).resolve().parents[1] / "cells" / "pfal_ha_1" / "pfal_ha_1_layout.py"))


# (w_series, w_parallel, w_latch_n, w_latch_p) in nm; HA_CHOSEN is [chosen] without w_discharge
HA_CHOSEN = (7000, 3000, 2000, 3000)


@pytest.mark.parametrize("sizes, sites", [
    (HA_CHOSEN + (300,), 96),
    (HA_CHOSEN + (500,), 99),
    (HA_CHOSEN + (750,), 103),
    ((4000, 2500, 750, 1500, 300), 66),
    ((4000, 2500, 750, 1500, 750), 73),
    ((2000, 1000, 500, 500, 300), 48),
    ((2000, 1000, 500, 500, 750), 55),
    ((3000, 1500, 1000, 1000, 300), 60),
    ((3000, 1500, 1000, 1000, 750), 66),
    ((5000, 2500, 1500, 500, 300), 79),
    ((5000, 2500, 1500, 500, 750), 85),
    ((2000, 4000, 500, 2000, 300), 58),
    ((2000, 4000, 500, 2000, 750), 64),
    ((6000, 4000, 1500, 2000, 300), 88),
    ((6000, 4000, 1500, 2000, 750), 94),
])
def test_pfal_ha_1_layout(sizes, sites):
    layout, cell = pfal_ha_1()["build"](sizes)
    assert draw.boundary(cell) == db.Box(0, 0, sites * template.SITE_WIDTH, template.ROW_HEIGHT)
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == [
        "A", "A_N", "B", "B_N", "CO", "CO_N", "S", "S_N", "VDD", "VSS"]
    strip, = boxes(cell, "Metal2.pin")
    assert (strip.width(), strip.bottom, strip.top) == (template.PC_STRIP_WIDTH, *template.PC_STRIP_Y)


@pytest.mark.parametrize("discharge", [300, 750])
def test_pfal_ha_1_discharge_pairs_keep_their_own_midpoint(discharge):
    module = pfal_ha_1()
    chosen = module["plan"](*HA_CHOSEN, discharge)
    layout, cell = module["build"](HA_CHOSEN + (discharge,))
    activ = draw.region(cell, "Activ")
    contacts = draw.region(cell, "Cont")
    for name in ("D1", "D2", "D3", "D5"):
        left, right = chosen.columns[name]
        column = db.Region(db.Box(left, module["ACTIV"][0], right, module["ACTIV"][1]))
        islands = activ.interacting(column)
        assert islands.count() == 1 and islands.bbox().width() == discharge, name
        midpoint = db.Region(db.Box(left, module["GATE1"][1], right, module["GATE2"][0]))
        assert (contacts & midpoint).is_empty() and (islands & midpoint).area() == discharge * 180, name
    left, right = chosen.columns["D4"]
    midpoint = db.Region(db.Box(left, module["GATE3"][1], right, module["GATE4"][0]))
    assert (contacts & midpoint).is_empty() and (activ & midpoint).area() == discharge * 180


def test_pfal_ha_1_widths_come_from_the_sizing_study(tmp_path):
    sizing = tmp_path / "pfal_ha_1.toml"
    sizing.write_text("[chosen]\nw_latch_p = 1.25\nw_latch_n = 0.75\nw_series = 4.5\nw_parallel = 2.5\n"
                      "w_discharge = 0.5\n")
    assert pfal_ha_1()["widths"](sizing) == (4500, 2500, 750, 1250, 500)
    sizing.write_text("[chosen]\nw_latch_p = 1.25\nw_latch_n = 0.75\nw_series = 4.5\nw_parallel = 2.5\n")
    with pytest.raises(LayoutError,
                       match=r"no w_series, w_parallel, w_latch_n, w_latch_p and w_discharge in \[chosen\]"):
        pfal_ha_1()["widths"](sizing)


@pytest.mark.parametrize("sizes, message", [
    ((4000, 2500, 200, 1500, 300), "w_latch_n 0.2 um is below 0.3 um"),
    ((4000, 2500, 750, 300, 300), "w_latch_p 0.3 um is below 0.37 um"),
    ((300, 2500, 750, 1500, 300), "w_series 0.3 um is below 0.37 um"),
    ((4000, 2500, 750, 1500, 250), "w_discharge 0.25 um is below 0.3 um"),
])
def test_pfal_ha_1_too_narrow_to_contact(sizes, message):
    with pytest.raises(LayoutError, match=message):
        pfal_ha_1()["plan"](*sizes)


def test_pfal_ha_1_plan_report():
    module = pfal_ha_1()
    text = module["report"](module["plan"](4000, 2500, 750, 1500, 300))
    assert "w_series 4, w_parallel 2.5, w_latch_n 0.75, w_latch_p 1.5, w_discharge 0.3 um, one finger each" in text
    assert "width: 66 sites, 31.68 um, area 119.75 um2" in text


def pfal2cmos_dlat_1():
    return runpy.run_path(str(Path(__file__).resolve().parents[1] / "cells" / "pfal2cmos_dlat_1"
                              / "pfal2cmos_dlat_1_layout.py"))


# (w_latch_p, w_latch_n, w_write, w_enable, w_out_p, w_out_n) in nm
LATCH_CHOSEN = (300, 300, 500, 500, 300, 300)
LATCH_TRIAL = (300, 300, 500, 500, 500, 300)
LATCH_RANGE = ((300, 500), (300, 500), (300, 1000), (300, 1000), (300, 1500), (300, 750))


def pins_on_tracks(module, cell):
    """{pin: the Metal2 tracks on which one of its pin boxes holds a Via1}."""
    sites = draw.boundary(cell).width() // template.SITE_WIDTH
    layer = draw.layer(cell.layout(), "Metal1.pin")
    shapes = [shape.box for shape in cell.shapes(layer).each()]
    merged = draw.region(cell, "Metal1.pin")
    found = {}
    for name, point in draw.labels(cell, "Metal1.text"):
        if name not in ("VDD", "VSS"):
            pin = db.Region([polygon for polygon in merged.each() if polygon.inside(point)])
            boxes = [box for box in shapes if not pin.interacting(db.Region(box)).is_empty()]
            found[name] = {track for box in boxes for track in range(sites) if module["landing"](box, track)}
    return found


@pytest.mark.parametrize("sizes", [LATCH_CHOSEN, LATCH_TRIAL] + list(itertools.product(*LATCH_RANGE)))
def test_pfal2cmos_dlat_1_corners_of_the_width_range(sizes):
    module = pfal2cmos_dlat_1()
    layout, cell = module["build"](sizes)
    sites = 9 if sizes[2] > 960 else 8
    assert draw.boundary(cell) == db.Box(0, 0, sites * template.SITE_WIDTH, template.ROW_HEIGHT)
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == ["D", "D_N", "EN", "Q", "VDD", "VSS"]
    assert draw.region(cell, "Metal2").is_empty() and draw.labels(cell, "Metal2.text") == []
    tracks = pins_on_tracks(module, cell)
    assert any(len(set(choice)) == 4 for choice in itertools.product(*tracks.values())), tracks


@pytest.mark.parametrize("write, sites", [(960, 8), (965, 9)])
def test_pfal2cmos_dlat_1_widens_for_a_tall_write_device(write, sites):
    assert pfal2cmos_dlat_1()["plan"](300, 300, write, 500, 500, 300).sites == sites


@pytest.mark.parametrize("out_p, fingers", [(1170, 1), (1175, 2), (2080, 2)])
def test_pfal2cmos_dlat_1_output_pmos_folds(out_p, fingers):
    chosen = pfal2cmos_dlat_1()["plan"](300, 300, 500, 500, out_p, 300)
    assert (chosen.out_fingers, chosen.sites) == (fingers, 8)


@pytest.mark.parametrize("sizes, message", [
    ((300, 300, 500, 500, 2090, 300), "w_out_p 2.09 um fits in neither one nor two fingers"),
    ((300, 295, 500, 500, 500, 300), "w_latch_n 0.295 um is below 0.3 um"),
    ((300, 300, 500, 500, 500, 295), "w_out_n 0.295 um is below 0.3 um"),
    ((1175, 300, 500, 500, 500, 300), "w_latch_p 1.175 um leaves no room"),
])
def test_pfal2cmos_dlat_1_widths_that_do_not_fit(sizes, message):
    with pytest.raises(LayoutError, match=message):
        pfal2cmos_dlat_1()["plan"](*sizes)


def test_pfal2cmos_dlat_1_widths_come_from_the_sizing_study(tmp_path):
    sizing = tmp_path / "pfal2cmos_dlat_1.toml"
    sizing.write_text("[chosen]\nw_out_n = 0.3\nw_out_p = 0.5\nw_enable = 0.5\nw_write = 0.5\n"
                      "w_latch_n = 0.3\nw_latch_p = 0.3\n")
    assert pfal2cmos_dlat_1()["widths"](sizing) == LATCH_TRIAL
    sizing.write_text("[chosen]\nw_out_n = 0.3\nw_out_p = 0.5\nw_enable = 0.5\nw_write = 0.5\nw_latch_p = 0.3\n")
    with pytest.raises(LayoutError, match=r"no w_latch_p, w_latch_n, w_write, w_enable, w_out_p and w_out_n "
                                          r"in \[chosen\]"):
        pfal2cmos_dlat_1()["widths"](sizing)


def test_pfal2cmos_dlat_1_plan_report():
    module = pfal2cmos_dlat_1()
    assert module["widths"]() == LATCH_CHOSEN
    text = module["report"](module["plan"](*LATCH_CHOSEN))
    assert "XMQP in one finger, every other device in one" in text
    assert "width: 8 sites, 3.84 um, area 14.52 um2" in text
    text = module["report"](module["plan"](500, 500, 1000, 1000, 1500, 750))
    assert "XMQP in two fingers of 0.75 um" in text
    assert "width: 9 sites, 4.32 um, area 16.33 um2" in text
# the PC bus beside the VSS rail, broken by the cell's own columns

class Columns:
    def __init__(self, pitch=pfal.PITCH):
        self.pitch = pitch

    def x(self, column):
        return column * self.pitch


def test_bus_without_blocked_columns_spans_its_columns():
    assert pfal.bus_spans(Columns(), [2, 7], [0, 9]) == [(940, 3650)]


def test_bus_breaks_at_blocked_columns():
    # columns 4 and 5 break the bus, each with room for a widened contact
    assert pfal.bus_spans(Columns(), [2, 7], [0, 4, 5, 9]) == [(940, 1730), (2860, 3650)]


def test_bus_piece_without_its_own_columns_is_dropped():
    assert pfal.bus_spans(Columns(), [1, 9], [3, 6]) == [(430, 1220), (3370, 4670)]


def test_short_piece_of_a_broken_bus_grows_to_the_next_blocked_column():
    # one PC column each side of the break, too short for a Via1 on a track
    assert pfal.bus_spans(Columns(), [2, 5], [0, 3, 4, 7]) == [(310, 1220), (2350, 3260)]
    # a piece of 0.77 um holds a Via1 on a track wherever the tracks fall, and one of 0.766 um grows
    assert pfal.bus_spans(Columns(500), [2, 7], [0, 4, 5, 9])[0] == (920, 1690)
    assert pfal.bus_spans(Columns(498), [2, 7], [0, 4, 5, 9])[0] == (310, 1682)


def test_short_bus_that_is_not_broken_keeps_to_its_column():
    assert pfal.bus_spans(Columns(), [2], [0, 4]) == [(940, 1100)]


def plan_of(sites, columns=5):
    return pfal.Plan(sizes=(), fingers=(1, 1), sites=sites, columns=columns, first=0, reference=1455,
                     pmos=(2600, 3000), step=0, needed=0, least=0)


def test_strip_misses_a_piece_that_takes_a_jumper():
    left, right = db.Box(500, 440, 1450, 650), db.Box(1900, 440, 2500, 650)
    bridge = db.Box(500, 2600, 2500, 2810)
    tracks, pads, jumpers = pfal.tracks("bus", plan_of(6), {}, [[left, right], [bridge]], [])
    assert (tracks, pads) == ({"PC": 2}, {})
    assert jumpers == [(4, [right, bridge])]


def test_piece_that_no_free_track_reaches_fails():
    left, right = db.Box(500, 440, 1450, 650), db.Box(1900, 440, 2500, 650)
    bridge = db.Box(500, 2600, 1450, 2810)
    with pytest.raises(LayoutError, match="no Metal2 tracks for the PC strip and the input pads in 6 sites"):
        pfal.tracks("bus", plan_of(6), {}, [[left, right], [bridge]], [])


def test_bridged_islands_that_meet_fail():
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = template.DBU_UM
    drawing = pfal.Drawing(layout.create_cell("islands"), plan_of(4))
    # the two islands share the PC column in the middle
    nets = {0: "PC", 1: "Y", 2: "PC", 3: "Y_N", 4: "PC"}
    with pytest.raises(LayoutError, match="the PMOS islands meet in the middle of the row"):
        pfal.pmos(drawing, nets, [], bridged=True)


def cmos2pfal_1():
    return runpy.run_path(str(Path(__file__).resolve().parents[1] / "cells" / "cmos2pfal_1" / "cmos2pfal_1_layout.py"))


# (w_function, w_inv_n, w_inv_p, w_latch_n, w_latch_p) in nm
@pytest.mark.parametrize("sizes, sites", [
    ((1000, 300, 300, 1000, 3000), 14),
    ((2500, 300, 300, 750, 1500), 11),
    ((1000, 300, 300, 750, 1500), 10),
    ((1000, 300, 500, 1000, 2000), 11),
    ((1000, 300, 300, 750, 3000), 12),
    ((1000, 500, 500, 1000, 2500), 14),
    ((300, 300, 300, 750, 2000), 12),
    ((500, 300, 500, 1000, 3000), 14),
    ((1500, 500, 500, 500, 1000), 11),
    ((2000, 500, 300, 1000, 1500), 12),
    ((1500, 300, 300, 500, 2000), 12),
    ((3000, 300, 500, 500, 1000), 13),
    ((3000, 500, 500, 1000, 2000), 15),
])
def test_cmos2pfal_1_layout(sizes, sites):
    layout, cell = cmos2pfal_1()["build"](sizes)
    assert draw.boundary(cell) == db.Box(0, 0, sites * template.SITE_WIDTH, template.ROW_HEIGHT)
    assert sorted(text for text, _ in draw.labels(cell, "Metal1.text")) == ["A", "VDD", "VSS", "Y", "Y_N"]
    strip, = boxes(cell, "Metal2.pin")
    assert (strip.width(), strip.bottom, strip.top) == (template.PC_STRIP_WIDTH, *template.PC_STRIP_Y)
    # besides the strip, one jumper to the piece of the NMOS bus that the strip misses
    jumper, = [box for box in boxes(cell, "Metal2") if box != strip]
    assert jumper.width() == template.PC_STRIP_WIDTH
    assert template.PC_STRIP_Y[0] <= jumper.bottom and jumper.top <= template.PC_STRIP_Y[1]


# the grid of benches/sizing/cmos2pfal_1.toml, with w_inv_n 0.5 um as well
@pytest.mark.parametrize("function", [300, 500, 1000, 1500])
@pytest.mark.parametrize("inverter_n", [300, 500])
@pytest.mark.parametrize("inverter_p", [300, 500])
@pytest.mark.parametrize("latch_n", [750, 1000])
@pytest.mark.parametrize("latch_p", [2000, 2500, 3000])
def test_cmos2pfal_1_sizing_grid(function, inverter_n, inverter_p, latch_n, latch_p):
    layout, cell = cmos2pfal_1()["build"]((function, inverter_n, inverter_p, latch_n, latch_p))
    assert draw.boundary(cell).width() % template.SITE_WIDTH == 0


# corners of the trial grid
@pytest.mark.parametrize("function", [1500, 3000])
@pytest.mark.parametrize("inverter_n", [300, 500])
@pytest.mark.parametrize("inverter_p", [300, 500])
@pytest.mark.parametrize("latch_n", [500, 1000])
@pytest.mark.parametrize("latch_p", [1000, 2000])
def test_cmos2pfal_1_corners_of_the_trial_grid(function, inverter_n, inverter_p, latch_n, latch_p):
    layout, cell = cmos2pfal_1()["build"]((function, inverter_n, inverter_p, latch_n, latch_p))
    assert draw.boundary(cell).width() % template.SITE_WIDTH == 0


def test_cmos2pfal_1_contact_over_the_inverter_or_beside_it():
    module = cmos2pfal_1()
    nets, _ = module["nmos_row"]((2, 1, 1, 1, 2), (1250, 300, 300, 750, 750))
    assert " ".join(nets) == "VSS Y PC Y VSS A_INV Y_N PC Y_N VSS"
    assert module["plan"](2500, 300, 300, 750, 1500).contact_y == 1960

    # three PMOS fingers a side leave no room for the contact over the inverter
    nets, _ = module["nmos_row"]((2, 1, 1, 1, 3), (750, 300, 300, 500, 665))
    assert " ".join(nets) == "VSS Y PC Y VSS A_INV A_INV Y_N PC Y_N VSS"
    assert module["plan"](1500, 300, 300, 500, 2000).contact_y == 1675


def nmos_columns(module, counts, heights):
    nets, _ = module["nmos_row"](counts, heights)
    return " ".join(net or "-" for net in nets)


def test_cmos2pfal_1_spare_columns_make_room_for_the_inverter_pmos():
    module = cmos2pfal_1()
    # two PMOS fingers a side leave columns 3 to 5 to the inverter PMOS, three take column 3
    assert nmos_columns(module, (1, 1, 1, 1, 2), (1000, 300, 300, 1000, 1500)) == "VSS Y PC VSS A_INV A_INV PC Y_N VSS"
    assert nmos_columns(module, (1, 1, 1, 1, 3), (1000, 300, 300, 1000, 1000)) == (
        "VSS Y PC - VSS A_INV A_INV - PC Y_N VSS")
    assert nmos_columns(module, (1, 1, 1, 1, 4), (1000, 300, 300, 1000, 750)) == (
        "VSS Y PC - - VSS A_INV A_INV - - PC Y_N VSS")
    # the islands end at the latch link where the latch NMOS has more fingers than the PMOS
    assert nmos_columns(module, (1, 1, 1, 3, 1), (1000, 300, 300, 1000, 2000)) == (
        "VSS Y VSS Y PC VSS A_INV A_INV PC Y_N VSS Y_N VSS")

    chosen = module["plan"](1000, 300, 300, 1000, 3000)
    assert (chosen.fingers, chosen.columns, chosen.sites) == ((1, 1, 1, 1, 3), 11, 14)


@pytest.mark.parametrize("function, latch, spare", [
    (580, 1000, 0),
    (575, 1000, 1),
    (1000, 580, 0),
    (1000, 575, 1),
])
def test_cmos2pfal_1_spare_column_for_a_short_drain_beside_the_bus(function, latch, spare):
    # a single function finger's bus piece grows over the latch drain unless an empty column lengthens it
    module = cmos2pfal_1()
    assert module["spare_columns"]((1, 1, 1, 1, 2), (function, 300, 300, latch, 1000)) == spare
    # with two function fingers the piece does not grow over that drain
    assert module["spare_columns"]((2, 1, 1, 1, 2), (function, 300, 300, latch, 1000)) == 0


def test_cmos2pfal_1_islands_one_column_short_of_the_inverter_fail(monkeypatch):
    module = cmos2pfal_1()
    design = module["DESIGN"]
    sizes, counts = (1000, 300, 300, 1000, 3000), (1, 1, 1, 1, 3)
    # one empty column a side is room enough for three PMOS fingers
    design.draw(design.arrange(sizes, counts))
    monkeypatch.setitem(module["nmos_row"].__globals__, "spare_columns", lambda counts, heights: 0)
    with pytest.raises(LayoutError, match="the PMOS islands reach columns 3 and 5, into the inverter at columns 3 to 5"):
        design.draw(design.arrange(sizes, counts))


def test_cmos2pfal_1_spare_columns_are_left_empty():
    module = cmos2pfal_1()
    chosen = module["plan"](1000, 300, 300, 1000, 3000)
    layout, cell = module["DESIGN"].draw(chosen)
    nets, _ = module["nmos_row"](chosen.fingers, chosen.heights())
    # no contact and no NMOS diffusion in an empty column, and the PC bus runs on under it
    for column in (index for index, net in enumerate(nets) if net is None):
        x = chosen.first + column * pfal.PITCH
        probe = db.Region(db.Box(x - 10, pfal.NMOS_BOTTOM, x + 10, chosen.reference))
        assert (probe & draw.region(cell, "Cont")).is_empty()
        assert (probe & draw.region(cell, "Activ")).is_empty()
        assert not (db.Region(db.Box(x - 10, pfal.NMOS_BUS[0], x + 10, pfal.NMOS_BUS[1]))
                    & draw.region(cell, "Metal1")).is_empty()


def test_cmos2pfal_1_widths_come_from_the_sizing_study(tmp_path):
    sizing = tmp_path / "cmos2pfal_1.toml"
    sizing.write_text("[chosen]\nw_inv_p = 0.5\nw_inv_n = 0.3\nw_latch_p = 1.5\nw_latch_n = 0.75\nw_function = 2.5\n")
    assert cmos2pfal_1()["widths"](sizing) == (2500, 300, 500, 750, 1500)
    sizing.write_text("[chosen]\nw_latch_p = 1.5\nw_latch_n = 0.75\nw_function = 2.5\n")
    with pytest.raises(LayoutError, match=r"no w_function, w_inv_n, w_inv_p, w_latch_n and w_latch_p in \[chosen\]"):
        cmos2pfal_1()["widths"](sizing)


@pytest.mark.parametrize("sizes, message", [
    ((2500, 200, 300, 750, 1500), "w_inv_n 0.2"),
    ((2500, 300, 200, 750, 1500), "w_inv_p 0.2"),
    ((2500, 300, 300, 200, 1500), "w_latch_n 0.2"),
])
def test_cmos2pfal_1_too_narrow_to_contact(sizes, message):
    with pytest.raises(LayoutError, match=f"no drawing fits .*{message}"):
        cmos2pfal_1()["plan"](*sizes)


def test_cmos2pfal_1_plan_report():
    module = cmos2pfal_1()
    text = module["report"](module["plan"](2500, 300, 300, 750, 1500))
    assert ("fingers (um): function NMOS 2 x 1.25, inverter NMOS 1 x 0.3, inverter PMOS 1 x 0.3, "
            "latch NMOS 1 x 0.75, latch PMOS 2 x 0.75") in text
    assert "width: 11 sites, 5.28 um, area 19.96 um2" in text
    text = module["report"](module["plan"](1000, 300, 300, 1000, 3000))
    assert ("fingers (um): function NMOS 1 x 1, inverter NMOS 1 x 0.3, inverter PMOS 1 x 0.3, "
            "latch NMOS 1 x 1, latch PMOS 3 x 1") in text
    assert "width: 14 sites, 6.72 um, area 25.40 um2" in text
    assert "NMOS columns: VSS Y PC - VSS A_INV A_INV - PC Y_N VSS" in text


def test_cmos2pfal_1_own_metal_keeps_m1b():
    module = cmos2pfal_1()
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = template.DBU_UM
    drawing = pfal.Drawing(layout.create_cell("own"), plan_of(4))
    drawing.metal("Y_N", 1000, 1000, 1160, 1160)
    # 0.16 um across and 0.085 um up is 0.181 um apart, and 0.08 um up 0.179 um
    module["metal"](drawing, "A_INV", 680, 1245, 840, 1400)
    with pytest.raises(LayoutError, match=r"A_INV at \(0.68, 1.24; 0.84, 1.4\) um comes within M1.b of Y_N"):
        module["metal"](drawing, "A_INV", 680, 1240, 840, 1400)
    module["metal"](drawing, "VDD", 1340, 1000, 1500, 1160)
    with pytest.raises(LayoutError, match="VDD at .* comes within M1.b of Y_N"):
        module["metal"](drawing, "VDD", 1335, 1000, 1500, 1160)
