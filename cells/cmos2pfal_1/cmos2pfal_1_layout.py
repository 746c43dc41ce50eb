"""Layout of cmos2pfal_1, drawn with klayout.db in nm at the widths chosen by the sizing study."""

import math
import sys
from pathlib import Path

# the script runs as a file from make, so the package is found from the repository
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glace import template  # noqa: E402
from glace.layout import draw, pfal  # noqa: E402
from glace.layout.draw import LayoutError, rect  # noqa: E402
from glace.layout.pfal import Gate  # noqa: E402

OTHER_SIDE = {**pfal.OTHER_SIDE, "A": "A_INV", "VSS": "VSS"}
POLY_CONTACT_SPACE = 140  # Cnt.e

# The A_INV contact over the inverter NMOS sits Gat.b from the inverter gate, and its metal ends
# this far from the widened lowest contact of the next column, which sits M1.b above the PC bus.
# The contact is raised until its metal keeps M1.b from that one diagonally.
OVER_DRAIN = pfal.HALF_GATE + pfal.GATE_SPACE + pfal.POLY_PAD_HALF - pfal.PITCH // 2
HEAD_GAP = pfal.PITCH - pfal.HEAD_HALF - OVER_DRAIN - pfal.CONT_HALF
HEAD_TOP = pfal.NMOS_BUS[1] + pfal.METAL1_SPACE + pfal.CONT
ABOVE_HEAD = math.ceil(math.sqrt(pfal.METAL1_SPACE ** 2 - HEAD_GAP ** 2) / pfal.GRID) * pfal.GRID

# least finger under a drain whose contacts start M1.b above the PC bus
ABOVE_BUS = pfal.NMOS_BUS[1] + pfal.METAL1_SPACE + pfal.CONT + pfal.CONT_ACTIV - pfal.NMOS_BOTTOM


def over_drain(heights):
    """Bottom of the A_INV contact over the inverter NMOS."""
    return max(pfal.NMOS_BOTTOM + heights[1] + POLY_CONTACT_SPACE, HEAD_TOP + ABOVE_HEAD + pfal.ENDCAP)


def compact_reference(heights):
    """The NMOS top under the poly contacts that leaves that contact's metal M1.b under the Y_N crossing."""
    metal_top = over_drain(heights) + pfal.CONT + pfal.ENDCAP
    return max(pfal.LOWEST_REFERENCE, metal_top + pfal.METAL1_SPACE + pfal.CROSSING[1] - pfal.CONTACT_ABOVE_NMOS)


def inverter_pmos_fits(contact_y):
    """Whether a contact of the inverter PMOS fits M1.b above the PC bridge and under the PMOS top."""
    return contact_y + pfal.BRIDGE[1] + pfal.METAL1_SPACE + pfal.CONT <= pfal.PMOS_TOP - pfal.CONT_ACTIV


def compact(counts, heights):
    """Whether the A_INV contact fits over the inverter NMOS, which saves the column beside the drain.

    The raised row of poly contacts must leave room for both PMOS, and the PMOS islands must leave
    three columns to the inverter PMOS and the A_INV contact.
    """
    function_count, _, _, latch_count, pmos_count = counts
    if max(latch_count, pmos_count) > latch_count + function_count - 1:
        return False
    contact_y = max(pfal.NMOS_BOTTOM + max(heights[:-1]), compact_reference(heights)) + pfal.CONTACT_ABOVE_NMOS
    return pfal.pmos_span(contact_y, heights[-1]) is not None and inverter_pmos_fits(contact_y)


def least_reference(counts, heights):
    return compact_reference(heights) if compact(counts, heights) else pfal.LOWEST_REFERENCE


def spare_columns(counts, heights):
    """Empty NMOS columns on each side of the inverter.

    They make room in the PMOS row for the inverter PMOS and its A_INV contact between the islands.
    With one function finger a side they also lengthen the piece of the PC bus enough to hold a Via1,
    so that it need not grow over a latch drain too short for contacts above the bus.
    """
    function_count, _, _, latch_count, pmos_count = counts
    island = max(latch_count, pmos_count)
    half = latch_count + function_count + 1
    spare = max(0, island + 1 - half)
    if function_count == 1 and min(heights[0], heights[3]) < ABOVE_BUS:
        spare = max(spare, 1)
    return spare


def nmos_row(counts, heights):
    """(column nets, gates) of the NMOS row, left to right, with None for an empty column."""
    function_count, _, _, latch_count, _ = counts
    function_height, inverter_height, _, latch_height, _ = heights
    # the buffer's halves, latch NMOS outside and function NMOS inside
    left = ["Y" if (latch_count - index) % 2 == 0 else "VSS" for index in range(latch_count)]
    left += ["Y" if index % 2 == 0 else "PC" for index in range(function_count + 1)]
    left_gates = [("Y_N", latch_height)] * latch_count + [("A", function_height)] * function_count
    right = [OTHER_SIDE[net] for net in reversed(left)]
    right_gates = [(OTHER_SIDE[net], height) for net, height in reversed(left_gates)]

    # the inverter NMOS between them, with a break at each side; where the A_INV contact does not
    # fit over it, the column after the drain holds that contact and no diffusion
    middle = ["VSS", "A_INV"] if compact(counts, heights) else ["VSS", "A_INV", "A_INV"]

    # empty columns on both sides
    spare = [None] * spare_columns(counts, heights)
    middle = spare + middle + spare
    kinds = [None] * (len(middle) + 1)
    kinds[len(spare) + 1] = ("A", inverter_height)
    nets = left + middle + right
    gates = [Gate(slot, *kind) for slot, kind in enumerate(left_gates + kinds + right_gates) if kind]
    for gate in gates:
        gate.link = gate.slot in (latch_count - 1, len(nets) - 1 - latch_count)
    return nets, gates


def metal(drawing, net, left, bottom, right, top):
    """Metal1 of the cell's own wiring, which must keep M1.b from the metal of every other net."""
    box = drawing.metal(net, left, bottom, right, top)
    for other, shapes in drawing.nets.items():
        for shape in shapes if other != net else ():
            dx = max(shape.left - box.right, box.left - shape.right, 0)
            dy = max(shape.bottom - box.top, box.bottom - shape.top, 0)
            if dx * dx + dy * dy < pfal.METAL1_SPACE ** 2:
                raise LayoutError(f"{drawing.cell.name}: {net} at {draw.where(box)} comes within M1.b "
                                  f"of {other} at {draw.where(shape)}")


def poly_contact(cell, x, y):
    pad, cut = pfal.POLY_PAD_HALF, pfal.CONT_HALF
    rect(cell, "GatPoly", x - pad, y - pad, x + pad, y + pad)
    rect(cell, "Cont", x - cut, y - cut, x + cut, y + cut)


def inverter(drawing, nmos_nets, nmos_gates, pmos_nets):
    """The inverter PMOS over the inverter NMOS, and A_INV from both drains to the XMF2 gates.

    A_INV rises in poly under the Metal1 of the latch, from a contact at the NMOS drain to the poly
    bar of XMF2, and on up to a contact beside the PMOS drain in the next column.
    """
    plan, cell, hc = drawing.plan, drawing.cell, drawing.hc
    drain = nmos_nets.index("A_INV")
    source = drain - 1
    x = drawing.x(drain)
    beside = drawing.x(drain + 1)
    gate_x = drawing.gate_x(source)
    heights = plan.heights()

    # the PMOS islands keep clear of the inverter PMOS and of the column after it
    left = max(column for column in pmos_nets if 2 * column < plan.columns - 1)
    right = min(column for column in pmos_nets if 2 * column > plan.columns - 1)
    if left >= source or right <= drain + 1:
        raise LayoutError(f"{cell.name}: the PMOS islands reach columns {left} and {right}, "
                          f"into the inverter at columns {source} to {drain + 1}")

    # NMOS drain to the A_INV contact, over it or in the next column at the height of its lowest contact
    top = pfal.NMOS_BOTTOM + heights[1]
    low, high = drawing.contacts(x, pfal.NMOS_BOTTOM + pfal.CONT_ACTIV, top - pfal.CONT_ACTIV)
    if nmos_nets.count("A_INV") == 1:
        line, contact = x + OVER_DRAIN, over_drain(heights)
        metal(drawing, "A_INV", x - pfal.METAL1_HALF, low - pfal.ENDCAP, x + pfal.METAL1_HALF,
              contact + pfal.CONT + pfal.ENDCAP)
        metal(drawing, "A_INV", x - pfal.METAL1_HALF, contact - pfal.ENDCAP, line + pfal.CONT_HALF,
              contact + pfal.CONT + pfal.ENDCAP)
    else:
        line, contact = beside, low
        metal(drawing, "A_INV", x - pfal.METAL1_HALF, low - pfal.ENDCAP, x + pfal.METAL1_HALF, high + pfal.ENDCAP)
        metal(drawing, "A_INV", x - pfal.METAL1_HALF, low - pfal.ENDCAP, line + pfal.CONT_HALF,
              low + pfal.CONT + pfal.ENDCAP)
    poly_contact(cell, line, contact + pfal.CONT_HALF)
    rect(cell, "GatPoly", line - pfal.HALF_GATE, contact + pfal.CONT_HALF, line + pfal.HALF_GATE, hc)
    bar = min(drawing.gate_x(gate.slot) for gate in nmos_gates if gate.net == "A_INV") - pfal.POLY_PAD_HALF
    rect(cell, "GatPoly", line - pfal.HALF_GATE, hc - pfal.POLY_PAD_HALF, bar, hc + pfal.POLY_PAD_HALF)

    # PMOS at the top of the row, its contacts M1.b above the PC bridge, the source up to the VDD rail
    bottom = pfal.PMOS_TOP - heights[2]
    rect(cell, "Activ", drawing.x(source) - pfal.ACTIV_END, bottom, x + pfal.ACTIV_END, pfal.PMOS_TOP)
    rect(cell, "GatPoly", gate_x - pfal.HALF_GATE, hc, gate_x + pfal.HALF_GATE, pfal.PMOS_TOP + pfal.GATE_END)
    lowest = max(bottom + pfal.CONT_ACTIV, hc + pfal.BRIDGE[1] + pfal.METAL1_SPACE)
    vdd = drawing.x(source)
    for diffusion in (vdd, x):
        low, high = drawing.contacts(diffusion, lowest, pfal.PMOS_TOP - pfal.CONT_ACTIV)
    metal(drawing, "VDD", vdd - pfal.METAL1_HALF, low, vdd + pfal.METAL1_HALF, template.VDD_RAIL[0])
    metal(drawing, "VDD", vdd - pfal.HEAD_HALF, low, vdd + pfal.HEAD_HALF, low + pfal.CONT)

    # PMOS drain across to the A_INV contact in the next column, at the height of its lowest contact
    poly_contact(cell, beside, low + pfal.CONT_HALF)
    metal(drawing, "A_INV", x - pfal.METAL1_HALF, low, x + pfal.METAL1_HALF, high)
    metal(drawing, "A_INV", x - pfal.HEAD_HALF, low, beside + pfal.HEAD_HALF, low + pfal.CONT)
    rect(cell, "GatPoly", beside - pfal.HALF_GATE, hc, beside + pfal.HALF_GATE, low + pfal.CONT_HALF)


DESIGN = pfal.Design(
    name="cmos2pfal_1",
    keys=("w_function", "w_inv_n", "w_inv_p", "w_latch_n", "w_latch_p"),
    devices=("function NMOS", "inverter NMOS", "inverter PMOS", "latch NMOS", "latch PMOS"),
    inputs=("A",),
    nmos_row=nmos_row,
    # beside a shorter finger the Activ steps down Gat.d away from that finger's poly
    activ_step=pfal.PITCH - pfal.HALF_GATE - pfal.POLY_SPACE_ACTIV,
    bars=("A_INV",),
    own=("A_INV",),
    own_drawing=inverter,
    least_reference=least_reference,
    bridged=True,
)
widths, plan, build, report = DESIGN.widths, DESIGN.plan, DESIGN.build, DESIGN.report


if __name__ == "__main__":
    DESIGN.main(sys.argv)
