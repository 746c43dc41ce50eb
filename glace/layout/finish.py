"""Apply the row template of sg13g2_stdcell to a cell whose devices and wiring are drawn."""

import klayout.db as db

from glace import template
from glace.layout import draw, strip
from glace.layout.draw import LayoutError, rect

VIA1_SIZE = 190  # V1.a
VIA1_ENCLOSURE = 10  # V1.c
VIA1_ENDCAP = 50  # V1.c1
METAL2_ENDCAP = 50  # Mn.c1

RAILS = {"VSS": template.VSS_RAIL, "VDD": template.VDD_RAIL}
PC = "PC"

# layers whose shapes must lie between the cell's sides
INSIDE = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


def strip_x(track):
    return template.METAL2_OFFSET + track * template.METAL2_PITCH


def strip_box(track):
    half = template.PC_STRIP_WIDTH // 2
    return db.Box(strip_x(track) - half, template.PC_STRIP_Y[0], strip_x(track) + half, template.PC_STRIP_Y[1])


def boundary(cell, width):
    cell.shapes(draw.layer(cell.layout(), "prBoundary")).clear()
    rect(cell, "prBoundary", 0, 0, width, template.ROW_HEIGHT)


def rails(cell, width):
    for name, (bottom, top) in RAILS.items():
        rect(cell, "Metal1", 0, bottom, width, top)
        rect(cell, "Metal1.pin", 0, bottom, width, top)
        draw.label(cell, "Metal1.text", name, width // 2, (bottom + top) // 2)


def ties(cell, width):
    half = template.TIE_ACTIV_HALF_HEIGHT
    size = template.TIE_CONT_SIZE
    for bottom, top in (template.VSS_RAIL, template.VDD_RAIL):
        centre = (bottom + top) // 2
        rect(cell, "Activ", 0, centre - half, width, centre + half)
        for x in range(template.TIE_CONT_X0, width - size, template.TIE_CONT_PITCH):
            rect(cell, "Cont", x, centre - size // 2, x + size, centre + size // 2)
    left, right = -template.PSD_X_EXTENSION, width + template.PSD_X_EXTENSION
    rect(cell, "pSD", left, template.PSD_TIE_Y[0], right, template.PSD_TIE_Y[1])


def wells(cell, width):
    rect(cell, "NWell", -template.NWELL_X_EXTENSION, template.NWELL_Y[0],
         width + template.NWELL_X_EXTENSION, template.NWELL_Y[1])
    rect(cell, "pSD", -template.PSD_X_EXTENSION, template.PSD_PMOS_Y[0],
         width + template.PSD_X_EXTENSION, template.PSD_PMOS_Y[1])


def via_on(landing, x):
    """The Via1 that lands on a Metal1 box under the strip at x, or None where it would break V1.c or V1.c1."""
    half = VIA1_SIZE // 2
    y = landing.center().y
    via = db.Box(x - half, y - half, x + half, y + half)
    # an endcap on two opposite sides and the plain enclosure on the other two
    ends = ((VIA1_ENDCAP, VIA1_ENCLOSURE), (VIA1_ENCLOSURE, VIA1_ENDCAP))
    if not any(via.enlarged(dx, dy).inside(landing) for dx, dy in ends):
        return None
    return via


def power_clock(cell, track, landings):
    """Draw the PC strip on its Metal2 track with a Via1 onto each Metal1 landing of the PC net."""
    if not landings:
        raise LayoutError(f"{cell.name}: the PC strip needs at least one Metal1 landing for its Via1")
    metal1 = draw.region(cell, "Metal1")
    strip = strip_box(track)
    room = strip.enlarged(0, -METAL2_ENDCAP)
    for landing in landings:
        if not (db.Region(landing) - metal1).is_empty():
            raise LayoutError(f"{cell.name}: the PC landing at {draw.where(landing)} is not covered by Metal1")
        via = via_on(landing, strip_x(track))
        if via is None:
            raise LayoutError(f"{cell.name}: the PC landing at {draw.where(landing)} cannot hold a Via1 "
                              f"at x = {draw.um(strip_x(track))} um with the enclosures of V1.c and V1.c1")
        if not via.inside(room):
            raise LayoutError(f"{cell.name}: the Via1 at {draw.where(via)} does not lie within the PC strip "
                              f"with the endcap of Mn.c1")
        rect(cell, "Via1", via.left, via.bottom, via.right, via.top)
    rect(cell, "Metal2", strip.left, strip.bottom, strip.right, strip.top)
    rect(cell, "Metal2.pin", strip.left, strip.bottom, strip.right, strip.top)
    draw.label(cell, "Metal2.text", PC, strip.center().x, strip.center().y)
    return strip


def pins(cell, shapes):
    """Pin shapes on Metal1 with a label at the centre of each pin's largest box."""
    metal1 = draw.region(cell, "Metal1")
    for name, boxes in shapes.items():
        if name in RAILS or name == PC:
            raise LayoutError(f"{cell.name}: {name} is drawn by the template and takes no pin boxes")
        if not boxes:
            raise LayoutError(f"{cell.name}: pin {name} has no box")
        for box in boxes:
            if not (db.Region(box) - metal1).is_empty():
                raise LayoutError(f"{cell.name}: the box of pin {name} at {draw.where(box)} is not covered by Metal1")
            rect(cell, "Metal1.pin", box.left, box.bottom, box.right, box.top)
        largest = max(boxes, key=lambda box: box.area())
        draw.label(cell, "Metal1.text", name, largest.center().x, largest.center().y)


def finish(cell, sites, track, shapes, landings):
    """Apply the row template to cell, sites wide, with the PC strip on Metal2 track number track.

    shapes maps each signal pin to its Metal1 boxes, and landings are the Metal1 boxes of the
    PC net that take the strip's Via1. A static CMOS cell has no power clock and passes None
    for track and no landings.
    """
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise LayoutError(f"{cell.name}: the width must be a whole number of sites, not {sites!r}")
    if track is None:
        if landings:
            raise LayoutError(f"{cell.name}: a cell without a PC strip takes no PC landings")
    elif not isinstance(track, int) or isinstance(track, bool) or not 0 <= track < sites:
        raise LayoutError(f"{cell.name}: Metal2 track {track!r} is not one of the cell's tracks 0 to {sites - 1}")
    width = sites * template.SITE_WIDTH

    for name in INSIDE:
        extent = draw.region(cell, name).bbox()
        if not extent.empty() and (extent.left < 0 or extent.right > width):
            raise LayoutError(f"{cell.name}: {name} reaches from x = {draw.um(extent.left)} to "
                              f"{draw.um(extent.right)} um, outside the {sites} sites")

    pins(cell, shapes)
    if track is not None:
        power_clock(cell, track, landings)
    rails(cell, width)
    ties(cell, width)
    wells(cell, width)
    boundary(cell, width)

    faults = strip.problems(cell) if track is not None else strip.stray(cell)
    if faults:
        raise LayoutError("; ".join(faults))
