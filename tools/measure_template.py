#!/usr/bin/env python3
"""Measure the row template of sg13g2_stdcell from the kit's GDS and LEF."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from glace import template  # noqa: E402

KIT = "ihp-sg13g2"
DEFAULT_CELLS = (
    "sg13g2_buf_1",
    "sg13g2_nand2_1",
    "sg13g2_xnor2_1",
    "sg13g2_inv_1",
    "sg13g2_fill_1",
)

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
BOUNDARY = (189, 4)

# reach of the search window above and below a rail, in nm
WINDOW = 10000


class TemplateError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit's files cannot be found")
    return Path(root, KIT, "libs.ref", "sg13g2_stdcell", *parts)


def default_gds():
    return kit_file("gds", "sg13g2_stdcell.gds")


def default_lef():
    return kit_file("lef", "sg13g2_stdcell.lef")


def read_site(lef_path, name="CoreSite"):
    """Return (width, height) in nm of a LEF SITE."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise TemplateError(f"LEF file not found: {lef_path}")
    text = lef_path.read_text(errors="replace")

    block = re.search(rf"^\s*SITE\s+{name}\s*$(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not block:
        raise TemplateError(f"{lef_path}: no SITE {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if not size:
        raise TemplateError(f"{lef_path}: SITE {name} has no readable SIZE line")
    try:
        return tuple(round(float(value) * 1000) for value in size.groups())
    except ValueError:
        raise TemplateError(f"{lef_path}: SITE {name} SIZE is not numeric: {size.group(0).strip()}")


def read_gds(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise TemplateError(f"GDS file not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise TemplateError(f"cannot read GDS {gds_path}: {error}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise TemplateError(f"{gds_path}: database unit is {layout.dbu} um, 0.001 um expected")
    return layout


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def full_width_band(region, width, y):
    """Return the y range around y over which region covers x = 0 to width, or None."""
    window = db.Region(db.Box(0, y - WINDOW, width, y + WINDOW))
    below, above = y - WINDOW, y + WINDOW
    for gap in (window - region).each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return None
        if box.top <= y:
            below = max(below, box.top)
        else:
            above = min(above, box.bottom)
    if below == above:
        return None
    return below, above


def box_region(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


@dataclass
class Item:
    label: str
    common: bool = True
    samples: list = field(default_factory=list)

    def add(self, where, value):
        self.samples.append((where, value))

    def values(self):
        return sorted({value for _, value in self.samples})


@dataclass
class Template:
    site: tuple
    widths: dict
    items: dict
    ties: dict

    def value(self, key):
        values = self.items[key].values()
        if len(values) != 1:
            raise KeyError(f"{key} varies between cells")
        return values[0]

    def range(self, key):
        values = self.items[key].values()
        return values[0], values[-1]


ITEMS = {
    "height": ("boundary height", True),
    "rail_width": ("rail width (Metal1)", True),
    "vss_rail": ("VSS rail y (Metal1, pin 8/2)", True),
    "vdd_rail": ("VDD rail y (Metal1, pin 8/2)", True),
    "nwell_y": ("NWell y", True),
    "nwell_x": ("NWell x extension past boundary", True),
    "psd_pmos_y": ("pSD over PMOS y", True),
    "psd_tie_y": ("pSD over substrate tie y", True),
    "psd_x": ("pSD x extension past boundary", False),
    "vss_tie": ("VSS tie Activ y", True),
    "vdd_tie": ("VDD tie Activ y", True),
    "cont_size": ("tie Cont size", True),
    "cont_pitch": ("tie Cont pitch", True),
    "cont_x0": ("tie Cont first x", True),
    "vss_cont_y": ("VSS tie Cont y", True),
    "vdd_cont_y": ("VDD tie Cont y", True),
}


def measure_cell(layout, name, site, items):
    """Add the samples of one cell to items and return (width, tie contact counts)."""
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"cell {name} is not in the library")

    boundary = layer_region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise TemplateError(f"{name}: no boundary on prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = boundary.bbox()
    width, height = frame.width(), frame.height()
    if width % site[0]:
        raise TemplateError(f"{name}: width {width} nm is not a multiple of the site width {site[0]} nm")
    items["height"].add(name, height)

    # every layer is taken relative to the boundary's lower left corner
    def region(layer):
        return layer_region(layout, cell, layer).moved(-frame.left, -frame.bottom)

    metal1, pin = region(METAL1), region(METAL1_PIN)
    activ, cont = region(ACTIV), region(CONT)
    nwell, psd = region(NWELL), region(PSD)

    # rails
    rails = {}
    for rail, y in (("VSS", 0), ("VDD", height)):
        band = full_width_band(metal1, width, y)
        if band is None:
            raise TemplateError(f"{name}: no {rail} rail, Metal1 does not span the cell at y = {y} nm")
        pin_band = full_width_band(pin, width, y)
        if pin_band != band:
            raise TemplateError(f"{name}: {rail} pin shape on 8/2 spans y = {pin_band}, the rail spans {band}")
        items["rail_width"].add(f"{name} {rail}", band[1] - band[0])
        items[f"{rail.lower()}_rail"].add(name, band)
        rails[rail] = band

    # wells and implants
    if nwell.is_empty():
        raise TemplateError(f"{name}: no NWell")
    well = nwell.bbox()
    items["nwell_y"].add(name, (well.bottom, well.top))
    items["nwell_x"].add(f"{name} left", -well.left)
    items["nwell_x"].add(f"{name} right", well.right - width)

    tie_line = box_region(0, -1, width, 1)
    psd_tie = psd.interacting(tie_line)
    psd_pmos = psd.not_interacting(tie_line)
    if psd_tie.is_empty() or psd_pmos.is_empty():
        raise TemplateError(f"{name}: pSD over the substrate tie and over the PMOS are not both present")
    for key, part in (("psd_tie_y", psd_tie), ("psd_pmos_y", psd_pmos)):
        box = part.bbox()
        items[key].add(name, (box.bottom, box.top))
        items["psd_x"].add(f"{name} left", -box.left)
        items["psd_x"].add(f"{name} right", box.right - width)

    # well and substrate ties
    counts = {}
    for rail, y in (("VSS", 0), ("VDD", height)):
        band = full_width_band(activ, width, y)
        if band is None:
            raise TemplateError(f"{name}: no {rail} tie, Activ does not span the cell at y = {y} nm")
        items[f"{rail.lower()}_tie"].add(name, band)
        tie = box_region(0, band[0], width, band[1])

        contacts = sorted((shape.bbox() for shape in cont.inside(tie).each()), key=lambda box: box.left)
        if not contacts:
            raise TemplateError(f"{name}: the {rail} tie has no contacts")
        rail_band = box_region(0, rails[rail][0], width, rails[rail][1])
        if not (db.Region([db.Box(box) for box in contacts]) - rail_band).is_empty():
            raise TemplateError(f"{name}: a {rail} tie contact lies outside the {rail} rail")
        for box in contacts:
            items["cont_size"].add(f"{name} {rail}", box.width())
            items["cont_size"].add(f"{name} {rail}", box.height())
            items[f"{rail.lower()}_cont_y"].add(name, (box.bottom, box.top))
        items["cont_x0"].add(f"{name} {rail}", contacts[0].left)
        for left, right in zip(contacts, contacts[1:]):
            items["cont_pitch"].add(f"{name} {rail}", right.left - left.left)

        # an n+ tie in NWell for VDD, a p+ tie under pSD outside NWell for VSS
        if rail == "VDD":
            if not (tie - nwell).is_empty():
                raise TemplateError(f"{name}: the VDD tie Activ is not inside NWell")
            if not (tie & psd).is_empty():
                raise TemplateError(f"{name}: the VDD tie Activ is under pSD")
        else:
            if not (tie - psd).is_empty():
                raise TemplateError(f"{name}: the VSS tie Activ is not under pSD")
            if not (tie & nwell).is_empty():
                raise TemplateError(f"{name}: the VSS tie Activ overlaps NWell")
        counts[rail] = len(contacts)

    return width, counts


def measure(gds_path=None, cells=DEFAULT_CELLS, lef_path=None):
    """Measure the row template over cells and return a Template."""
    if not cells:
        raise TemplateError("no cells to measure")
    site = read_site(lef_path or default_lef())
    layout = read_gds(gds_path or default_gds())

    items = {key: Item(label, common) for key, (label, common) in ITEMS.items()}
    widths, ties = {}, {}
    for name in cells:
        widths[name], ties[name] = measure_cell(layout, name, site, items)

    # values every cell must share
    disagreements = []
    for item in items.values():
        if item.common and len(item.values()) > 1:
            listing = ", ".join(f"{where} {format_value(value)}" for where, value in item.samples)
            disagreements.append(f"{item.label}: {listing}")
    heights = items["height"].values()
    if len(heights) == 1 and heights[0] != site[1]:
        disagreements.append(f"boundary height {format_value(heights[0])} um differs from the site height {format_value(site[1])} um")
    if disagreements:
        raise TemplateError("cells disagree on values that must be common:\n  " + "\n  ".join(disagreements))

    return Template(site=site, widths=widths, items=items, ties=ties)


def template_values():
    """The constants of glace/template.py, keyed like the measured items."""
    half_cont = template.TIE_CONT_SIZE // 2
    half_activ = template.TIE_ACTIV_HALF_HEIGHT
    height = template.ROW_HEIGHT
    return {
        "height": height,
        "rail_width": 2 * template.RAIL_HALF_WIDTH,
        "vss_rail": template.VSS_RAIL,
        "vdd_rail": template.VDD_RAIL,
        "nwell_y": template.NWELL_Y,
        "nwell_x": template.NWELL_X_EXTENSION,
        "psd_pmos_y": template.PSD_PMOS_Y,
        "psd_tie_y": template.PSD_TIE_Y,
        "psd_x": template.PSD_X_EXTENSION,
        "vss_tie": (-half_activ, half_activ),
        "vdd_tie": (height - half_activ, height + half_activ),
        "cont_size": template.TIE_CONT_SIZE,
        "cont_pitch": template.TIE_CONT_PITCH,
        "cont_x0": template.TIE_CONT_X0,
        "vss_cont_y": (-half_cont, half_cont),
        "vdd_cont_y": (height - half_cont, height + half_cont),
    }


def format_um(nm):
    text = f"{nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def format_value(value):
    if isinstance(value, tuple):
        return " to ".join(format_um(part) for part in value)
    return format_um(value)


def columns(rows):
    size = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(text.ljust(size[column]) for column, text in enumerate(row)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * length for length in size))
    return lines


def table(result):
    expected = template_values()
    rows = [("Item", "Measured (um)", "Template (um)")]
    rows.append(("site CoreSite (LEF)", f"{format_um(result.site[0])} x {format_um(result.site[1])}",
                 f"{format_um(template.SITE_WIDTH)} x {format_um(template.ROW_HEIGHT)}"))
    for key, item in result.items.items():
        values = item.values()
        if len(values) == 1:
            measured = format_value(values[0])
        else:
            measured = f"{format_value(values[0])} to {format_value(values[-1])}"
        rows.append((item.label, measured, format_value(expected[key])))
    lines = columns(rows)

    # varying values and the one the template takes
    for key, item in result.items.items():
        if item.common or len(item.values()) == 1:
            continue
        lines.append("")
        lines.append(f"{item.label} varies, the template uses {format_value(expected[key])} um:")
        for value in item.values():
            places = dict.fromkeys(where for where, sample in item.samples if sample == value)
            lines.append(f"  {format_um(value)}: {', '.join(places)}")

    lines.append("")
    lines.append("Every cell has a VDD tie (Activ inside NWell, outside pSD) and a VSS tie")
    lines.append("(Activ under pSD, outside NWell), each with contacts under its rail.")
    lines.append("")
    rows = [("Cell", "Width (sites)", "VDD tie contacts", "VSS tie contacts")]
    for name, width in result.widths.items():
        counts = result.ties[name]
        rows.append((name, str(width // result.site[0]), str(counts["VDD"]), str(counts["VSS"])))
    lines.extend(columns(rows))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="library GDS (default: the kit's sg13g2_stdcell.gds)")
    parser.add_argument("--lef", help="LEF with SITE CoreSite (default: the kit's sg13g2_stdcell.lef)")
    parser.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS), help="cells to measure")
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.cells, args.lef)
    except TemplateError as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
