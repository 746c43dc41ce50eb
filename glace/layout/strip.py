"""Check that the PC pin of a cell is a Metal2 strip on a track, clear of the rails and the power grid's vias."""

import argparse
import sys

import klayout.db as db

from glace import template
from glace.layout import draw
from glace.layout.draw import LayoutError

PC = "PC"


def track_offset(x):
    """Distance in nm from x to the nearest Metal2 track of the cell, signed."""
    offset = (x - template.METAL2_OFFSET) % template.METAL2_PITCH
    return offset if offset <= template.METAL2_PITCH // 2 else offset - template.METAL2_PITCH


def rail_metal(cell, width):
    """The merged Metal1 that touches either rail, stubs included."""
    bands = db.Region()
    for bottom, top in (template.VSS_RAIL, template.VDD_RAIL):
        bands.insert(db.Box(0, bottom, width, top))
    return draw.region(cell, "Metal1").interacting(bands)


def problems(cell):
    """Every way in which the PC strip of cell breaks the template, as messages; empty when it passes."""
    name = cell.name
    texts = [point for text, point in draw.labels(cell, "Metal2.text") if text == PC]
    if not texts:
        return [f"{name} has no PC pin: no label PC on Metal2 text (10/25)"]
    pins = draw.region(cell, "Metal2.pin")
    strips = []
    faults = []
    for point in texts:
        under = [polygon for polygon in pins.each() if polygon.inside(point)]
        if not under:
            faults.append(f"{name}: the PC label at ({draw.um(point.x)}, {draw.um(point.y)}) um "
                          f"lies on no Metal2 pin shape (10/2)")
        strips += [polygon for polygon in under if polygon not in strips]
    if faults:
        return faults

    try:
        width = draw.boundary(cell).width()
    except LayoutError as error:
        return [str(error)]
    low, high = template.PC_STRIP_Y
    metal2 = draw.region(cell, "Metal2")
    vias = draw.region(cell, "Via1")
    rails = rail_metal(cell, width)
    for polygon in strips:
        box = polygon.bbox()
        at = f"{name}: the PC strip at {draw.where(box)}"
        if not polygon.is_box():
            faults.append(f"{at} is not a rectangle")
            continue
        if box.width() != template.PC_STRIP_WIDTH:
            faults.append(f"{at} is {draw.um(box.width())} um wide, not {draw.um(template.PC_STRIP_WIDTH)} um")
        offset = track_offset(box.center().x)
        if offset:
            faults.append(f"{at} is centred {draw.um(offset)} um off the nearest Metal2 track "
                          f"(x = {draw.um(template.METAL2_OFFSET)} + {draw.um(template.METAL2_PITCH)} n um)")
        if box.left < 0 or box.right > width:
            faults.append(f"{at} is not inside the cell's {draw.um(width)} um")
        if not (db.Region(box) - metal2).is_empty():
            faults.append(f"{at} is not covered by Metal2 (10/0)")
        metal = metal2.interacting(db.Region(box))
        reach = metal.bbox()
        if reach.bottom < low or reach.top > high:
            faults.append(f"{at} has Metal2 from y = {draw.um(reach.bottom)} to {draw.um(reach.top)} um, "
                          f"outside {draw.um(low)} to {draw.um(high)} um")
        shorted = vias.interacting(metal).interacting(rails)
        if not shorted.is_empty():
            faults.append(f"{at} reaches a Metal1 rail through the Via1 at {draw.where(shorted.bbox())}")
    return faults


def stray(cell):
    """Every PC label and Metal2 shape of a cell that has no power clock, as messages; empty when it has none."""
    faults = []
    for name in ("Metal1.text", "Metal2.text"):
        for text, point in draw.labels(cell, name):
            if text == PC:
                faults.append(f"{cell.name} has no power clock but a PC label at "
                              f"({draw.um(point.x)}, {draw.um(point.y)}) um on {name} {template.LAYERS[name]}")
    for name in ("Metal2", "Metal2.pin"):
        metal = draw.region(cell, name)
        if not metal.is_empty():
            faults.append(f"{cell.name} has no power clock but {name} {template.LAYERS[name]} "
                          f"at {draw.where(metal.bbox())}")
    return faults


def check(path, name, clocked=True):
    """Read cell name from a GDS file and fail with every fault of its PC strip; return the strip boxes.

    A cell that is not clocked must have no strip at all, and returns no boxes.
    """
    layout, cell = draw.read_cell(path, name)
    faults = problems(cell) if clocked else stray(cell)
    if faults:
        raise LayoutError("; ".join(faults))
    if not clocked:
        return []
    texts = [point for text, point in draw.labels(cell, "Metal2.text") if text == PC]
    return [polygon.bbox() for polygon in draw.region(cell, "Metal2.pin").each()
            if any(polygon.inside(point) for point in texts)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glace.layout.strip", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--unclocked", action="store_true", help="the cells have no power clock and must have no strip")
    args = parser.parse_args(argv)
    failed = False
    for name in args.cells:
        try:
            boxes = check(args.gds, name, clocked=not args.unclocked)
        except LayoutError as error:
            print(f"strip: {error}", file=sys.stderr)
            failed = True
            continue
        if args.unclocked:
            print(f"{name}: no PC label and no Metal2")
        for box in boxes:
            print(f"{name}: PC strip at {draw.where(box)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
