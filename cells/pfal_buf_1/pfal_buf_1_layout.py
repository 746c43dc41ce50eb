"""Layout of pfal_buf_1, drawn with klayout.db in nm at the widths chosen by the sizing study."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# the script runs as a file from make, so the package is found from the repository
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glace import template  # noqa: E402
from glace.layout import draw, finish  # noqa: E402
from glace.layout.draw import LayoutError, rect  # noqa: E402

NAME = "pfal_buf_1"
SIZING = ROOT / "benches" / "sizing" / f"{NAME}.toml"
GRID = 5

# diffusion contacts 0.51 um apart, with a gate of 0.13 um between them (Cnt.a, Cnt.f, Gat.a)
PITCH = 510
GATE_LENGTH = 130
HALF_GATE = GATE_LENGTH // 2
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
CONT_ACTIV = 70  # Cnt.c
CONT_HALF = CONT // 2
ACTIV_END = CONT_HALF + CONT_ACTIV
ENDCAP = 50  # M1.c1
METAL1_SPACE = 180  # M1.b
METAL1_HALF = 80
PAD_HALF = 105  # holds a Via1 with the enclosure of V1.c
POLY_PAD_HALF = 150  # Cnt.d
POLY_SPACE_ACTIV = 70  # Gat.d
GATE_END = 180  # Gat.c
SD_EXTENSION = 230  # Act.c
EDGE_ACTIV = 105  # half of Act.b, so that the cell abuts itself
EDGE_METAL1 = 90  # half of M1.b
SMALLEST_FINGER = 300  # a contact with the Activ enclosure of Cnt.c on both sides

# gates start 0.30 um above the tie's pSD (pSD.j); PFET gates end 0.30 um inside the pSD top (pSD.i)
NMOS_BOTTOM = 480
PMOS_TOP = 3300
# N+ Activ under the template's NWell ends 0.31 um below it (NW.d)
NMOS_TOP_AT_SIDES = template.NWELL_Y[0] - 310
NWELL_SPACE = 310  # NW.c, NW.d
PSD_GATE_SPACE = 300  # pSD.i, pSD.j

# Metal1 rows from the poly contacts at y = hc: the pads, then the latch crossings, then the
# straps that join the diffusions of each row
CROSSING = (285, 445)
STRAP = (625, 785)
# diffusion metal under a strap of another net stops M1.b below it
BELOW_STRAP = STRAP[1] + METAL1_SPACE
# Poly contacts keep Cnt.e from the NMOS below; the PMOS starts far enough above for a PFET
# endcap to keep Gat.b from the poly pads.
CONTACT_ABOVE_NMOS = 220
PMOS_ABOVE_NMOS = 730
# the metal that joins the diffusions of one output keeps this far from the link's poly contact
LINK_CLEARANCE = CONT_HALF + ENDCAP + METAL1_SPACE
# A column whose end contact faces another net's metal ends flush with that contact and
# widens to take the endcap of M1.c1 at its sides instead.
HEAD_HALF = CONT_HALF + ENDCAP
# the PC and VSS contacts of the NMOS need this much room under the straps
LOWEST_REFERENCE = NMOS_BOTTOM + CONT_ACTIV + CONT + STRAP[1] + METAL1_SPACE - CONTACT_ABOVE_NMOS

# PC buses beside the rails, each taking one Via1 of the strip, kept M1.e from the wide rails
NMOS_BUS = (440, 650)
PMOS_BUS = (3130, 3340)


def nm(um):
    return int(round(um * 1000))


def widths(path=SIZING):
    """(function, latch NMOS, latch PMOS) widths in nm from the [chosen] table of the sizing study."""
    try:
        chosen = tomllib.loads(Path(path).read_text())["chosen"]
        return nm(chosen["w_function"]), nm(chosen["w_latch_n"]), nm(chosen["w_latch_p"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise LayoutError(f"{path}: no w_function, w_latch_n and w_latch_p in [chosen] ({error})") from None


def finger(total, count):
    """Width of each of count fingers, on the manufacturing grid."""
    return int(round(total / count / GRID)) * GRID


def ceil_grid(value):
    return int(math.ceil(value / GRID)) * GRID


def side_clearance(top, space, corner_y):
    """Least x, from the inner edge of the template's well at the side, of an NMOS shape up to top."""
    rise = corner_y - top
    if rise >= space:
        return 0
    if rise <= 0:
        return space
    return ceil_grid(math.sqrt(space * space - rise * rise))


@dataclass
class Plan:
    function: int
    latch_n: int
    latch_p: int
    fingers: tuple  # (function, latch NMOS, latch PMOS), per device
    sites: int
    columns: int
    first: int  # x of the first diffusion column
    reference: int  # NMOS top under the poly contacts, which sit 0.22 um above it
    pmos: tuple  # (bottom, top) of the PMOS
    step: int  # x where the outer latch NMOS diffusion steps up to the gate's height, or 0
    needed: int  # width before rounding up to whole sites

    @property
    def contact_y(self):
        return self.reference + CONTACT_ABOVE_NMOS

    @property
    def width(self):
        return self.sites * template.SITE_WIDTH

    def heights(self):
        return tuple(finger(total, count) for total, count in
                     zip((self.function, self.latch_n, self.latch_p), self.fingers))

    def exact(self):
        return all(height * count == total for height, count, total in
                   zip(self.heights(), self.fingers, (self.function, self.latch_n, self.latch_p)))


def pmos_span(contact_y, height):
    """(bottom, top) of a PMOS of this height, or None where its contacts do not fit."""
    lowest = contact_y + PMOS_ABOVE_NMOS - CONTACT_ABOVE_NMOS
    # PC contacts sit above the strap, the others below the PC bus
    top_from = contact_y + BELOW_STRAP + CONT + CONT_ACTIV
    bottom_to = PMOS_BUS[0] - METAL1_SPACE - CONT - CONT_ACTIV
    bottom = min(bottom_to, PMOS_TOP - height)
    if bottom < lowest or bottom + height < top_from:
        return None
    return bottom, bottom + height


def outer_column(latch_top, link):
    """Least x of the first diffusion column, and whether the latch NMOS beside it needs a step."""
    first = EDGE_ACTIV + ACTIV_END
    first = max(first, EDGE_METAL1 + 2 * METAL1_HALF + LINK_CLEARANCE - PITCH // 2 - link * PITCH)
    if latch_top <= NMOS_TOP_AT_SIDES:
        return first, False
    # A latch NMOS taller than the template allows keeps NW.d and pSD.j from the NWell and pSD
    # at the side. Its outer diffusion stays low, and the step keeps Act.c from the gate.
    step = template.WELL_SIDE + side_clearance(latch_top, NWELL_SPACE, template.NWELL_Y[0])
    gate_left = template.WELL_SIDE + side_clearance(latch_top, PSD_GATE_SPACE, template.PSD_PMOS_Y[0])
    gate = max(step + SD_EXTENSION + HALF_GATE, gate_left + HALF_GATE)
    return max(first, gate - PITCH // 2), True


def plan(function, latch_n, latch_p, most=6):
    """The narrowest drawing of the three widths, with the fewest fingers among equals."""
    found = []
    for function_count in range(1, most + 1):
        for latch_count in range(1, most + 1):
            for pmos_count in range(1, most + 1):
                counts = (function_count, latch_count, pmos_count)
                heights = [finger(total, count) for total, count in zip((function, latch_n, latch_p), counts)]
                if min(heights) < SMALLEST_FINGER:
                    continue
                reference = max(NMOS_BOTTOM + heights[0], NMOS_BOTTOM + heights[1], LOWEST_REFERENCE)
                span = pmos_span(reference + CONTACT_ABOVE_NMOS, heights[2])
                if span is None:
                    continue
                half = latch_count + function_count
                columns = 2 * half + 1 if function_count % 2 else 2 * half + 2
                link = latch_count - 1
                # the PMOS islands hold their link gates and share at most the middle column
                start = max(0, link - pmos_count + 1)
                if 2 * (start + pmos_count) > columns - 1:
                    continue
                first, stepped = outer_column(NMOS_BOTTOM + heights[1], link)
                needed = 2 * first + (columns - 1) * PITCH
                sites = -(-needed // template.SITE_WIDTH)
                first = (sites * template.SITE_WIDTH - (columns - 1) * PITCH) // 2
                step = first + PITCH // 2 - HALF_GATE - SD_EXTENSION if stepped else 0
                found.append(Plan(function, latch_n, latch_p, counts, sites, columns, first, reference, span, step,
                                  needed))
    if not found:
        raise LayoutError(f"{NAME}: no drawing fits w_function {draw.um(function)}, w_latch_n {draw.um(latch_n)} "
                          f"and w_latch_p {draw.um(latch_p)} um in the row template")
    return min(found, key=lambda item: (item.sites, not item.exact(), sum(item.fingers)))


OTHER_SIDE = {"Y": "Y_N", "Y_N": "Y", "A": "A_N", "A_N": "A", "VSS": "VSS", "PC": "PC"}


@dataclass
class Gate:
    slot: int  # between diffusion columns slot and slot + 1
    net: str
    height: int
    link: bool = False


def nmos_row(plan):
    """(column nets, gates) of the NMOS row, left to right."""
    function_count, latch_count, _ = plan.fingers
    function_height, latch_height, _ = plan.heights()
    # latch NMOS outside, from VSS or Y at the side to Y; function NMOS inside, from Y
    left = ["Y" if (latch_count - index) % 2 == 0 else "VSS" for index in range(latch_count)]
    left += ["Y" if index % 2 == 0 else "PC" for index in range(function_count + 1)]
    left_gates = [("Y_N", latch_height)] * latch_count + [("A", function_height)] * function_count
    right = [OTHER_SIDE[net] for net in reversed(left)]
    right_gates = [(OTHER_SIDE[net], height) for net, height in reversed(left_gates)]
    if function_count % 2:
        # an odd number of fingers ends on PC, which both sides share
        nets = left + right[1:]
        kinds = left_gates + right_gates
    else:
        nets = left + right
        kinds = left_gates + [None] + right_gates
    gates = [Gate(slot, *kind) for slot, kind in enumerate(kinds) if kind]
    for gate in gates:
        gate.link = gate.slot in (latch_count - 1, len(nets) - 1 - latch_count)
    return nets, gates


def pmos_row(plan):
    """({column: net}, gates) of the PMOS islands, each holding the latch PMOS of one side."""
    _, latch_count, count = plan.fingers
    _, _, height = plan.heights()
    link = latch_count - 1
    start = max(0, link - count + 1)
    nets = {}
    gates = []
    for index in range(count + 1):
        net = "PC" if (count - index) % 2 == 0 else "Y"
        nets[start + index] = net
        nets[plan.columns - 1 - start - index] = OTHER_SIDE[net]
    for index in range(count):
        slot = start + index
        gates.append(Gate(slot, "Y_N", height, slot == link))
        mirrored = plan.columns - 2 - slot
        gates.append(Gate(mirrored, "Y", height, slot == link))
    return nets, sorted(gates, key=lambda gate: gate.slot)


class Drawing:
    def __init__(self, cell, plan):
        self.cell = cell
        self.plan = plan
        self.nets = {}
        self.hc = plan.contact_y

    def x(self, column):
        return self.plan.first + column * PITCH

    def gate_x(self, slot):
        return self.x(slot) + PITCH // 2

    def metal(self, net, left, bottom, right, top):
        box = rect(self.cell, "Metal1", left, bottom, right, top)
        self.nets.setdefault(net, []).append(box)
        return box

    def contacts(self, x, low, high):
        """A column of contacts from low upwards as far as high, returning the span of the cuts."""
        count = (high - low + CONT_SPACE) // (CONT + CONT_SPACE)
        if count < 1:
            raise LayoutError(f"{NAME}: no contact fits at x = {draw.um(x)} um between "
                              f"y = {draw.um(low)} and {draw.um(high)} um")
        for index in range(count):
            bottom = low + index * (CONT + CONT_SPACE)
            rect(self.cell, "Cont", x - CONT_HALF, bottom, x + CONT_HALF, bottom + CONT)
        return low, low + count * CONT + (count - 1) * CONT_SPACE

    def head(self, net, x, bottom, top, joins):
        """Widen the end of a column, up or down to joins, the edge of a wider shape of its net, if under M1.b away."""
        if 0 < joins - top < METAL1_SPACE:
            top = joins
        elif 0 < bottom - joins < METAL1_SPACE:
            bottom = joins
        self.metal(net, x - HEAD_HALF, bottom, x + HEAD_HALF, top)

    def poly_contact(self, x):
        rect(self.cell, "GatPoly", x - POLY_PAD_HALF, self.hc - POLY_PAD_HALF,
             x + POLY_PAD_HALF, self.hc + POLY_PAD_HALF)
        rect(self.cell, "Cont", x - CONT_HALF, self.hc - CONT_HALF, x + CONT_HALF, self.hc + CONT_HALF)


def nmos(drawing, nets, gates):
    """Activ, gates and diffusion metal of the NMOS row; returns the PC bus."""
    plan, cell, hc = drawing.plan, drawing.cell, drawing.hc
    width = plan.width
    by_slot = {gate.slot: gate for gate in gates}
    tops = {}
    for gate in gates:
        top = NMOS_BOTTOM + gate.height
        left = drawing.x(gate.slot) - ACTIV_END
        right = drawing.x(gate.slot + 1) + ACTIV_END
        # beside a shorter finger the Activ steps down Gat.d away from that finger's poly
        for neighbour, side in ((by_slot.get(gate.slot - 1), -1), (by_slot.get(gate.slot + 1), 1)):
            if neighbour and neighbour.height < gate.height:
                edge = drawing.gate_x(neighbour.slot) - side * (HALF_GATE + POLY_SPACE_ACTIV)
                left, right = (edge, right) if side < 0 else (left, edge)
        if plan.step and gate.slot == 0:
            left = plan.step
            rect(cell, "Activ", drawing.x(0) - ACTIV_END, NMOS_BOTTOM, plan.step, NMOS_TOP_AT_SIDES)
        if plan.step and gate.slot == plan.columns - 2:
            right = width - plan.step
            rect(cell, "Activ", width - plan.step, NMOS_BOTTOM, drawing.x(plan.columns - 1) + ACTIV_END,
                 NMOS_TOP_AT_SIDES)
        rect(cell, "Activ", left, NMOS_BOTTOM, right, top)
        for column in (gate.slot, gate.slot + 1):
            tops[column] = min(tops.get(column, top), top)
    if plan.step:
        tops[0] = tops[plan.columns - 1] = NMOS_TOP_AT_SIDES

    # PC diffusions drop to a bus beside the VSS rail
    pc = [drawing.x(column) for column, net in enumerate(nets) if net == "PC"]
    bus = drawing.metal("PC", pc[0] - METAL1_HALF, NMOS_BUS[0], pc[-1] + METAL1_HALF, NMOS_BUS[1])
    lowest = NMOS_BOTTOM + CONT_ACTIV
    for column, net in enumerate(nets):
        x = drawing.x(column)
        high = tops[column] - CONT_ACTIV
        if net in ("PC", "VSS"):
            low, high = drawing.contacts(x, lowest, min(high, hc - BELOW_STRAP))
            bottom = NMOS_BUS[0] if net == "PC" else 0
            drawing.metal(net, x - METAL1_HALF, bottom, x + METAL1_HALF, high)
            drawing.head(net, x, high - CONT, high, NMOS_BUS[1] if net == "PC" else template.VSS_RAIL[1])
        else:
            near_bus = x + METAL1_HALF + METAL1_SPACE > bus.left and x - METAL1_HALF - METAL1_SPACE < bus.right
            if near_bus:
                low, high = drawing.contacts(x, NMOS_BUS[1] + METAL1_SPACE, min(high, hc - STRAP[0] - ENDCAP))
                drawing.head(net, x, low, low + CONT, hc - STRAP[1])
                drawing.metal(net, x - METAL1_HALF, low, x + METAL1_HALF, hc - STRAP[0])
            else:
                low, high = drawing.contacts(x, lowest, min(high, hc - STRAP[0] - ENDCAP))
                drawing.metal(net, x - METAL1_HALF, low - ENDCAP, x + METAL1_HALF, hc - STRAP[0])

    # gates: latch fingers joined under the row, function fingers at their input pads
    for gate in gates:
        x = drawing.gate_x(gate.slot)
        if gate.net in ("A", "A_N") or gate.link:
            top = hc
        else:
            top = NMOS_BOTTOM + gate.height + GATE_END
        rect(cell, "GatPoly", x - HALF_GATE, NMOS_BOTTOM - GATE_END, x + HALF_GATE, top)
    for net in ("Y_N", "Y"):
        slots = [gate.slot for gate in gates if gate.net == net]
        if len(slots) > 1:
            rect(cell, "GatPoly", drawing.gate_x(slots[0]) - HALF_GATE, NMOS_BOTTOM - POLY_SPACE_ACTIV - GATE_LENGTH,
                 drawing.gate_x(slots[-1]) + HALF_GATE, NMOS_BOTTOM - POLY_SPACE_ACTIV)
    for net in ("A", "A_N"):
        xs = [drawing.gate_x(gate.slot) for gate in gates if gate.net == net]
        rect(cell, "GatPoly", xs[0] - POLY_PAD_HALF, hc - POLY_PAD_HALF, xs[-1] + POLY_PAD_HALF, hc + POLY_PAD_HALF)
        for x in xs:
            rect(cell, "Cont", x - CONT_HALF, hc - CONT_HALF, x + CONT_HALF, hc + CONT_HALF)
        drawing.metal(net, xs[0] - CONT_HALF - ENDCAP, hc - PAD_HALF, xs[-1] + CONT_HALF + ENDCAP, hc + PAD_HALF)
    return bus


def pmos(drawing, nets, gates):
    """Activ, gates and diffusion metal of the PMOS islands; returns the PC bus."""
    plan, cell, hc = drawing.plan, drawing.cell, drawing.hc
    bottom, top = plan.pmos
    for gate in gates:
        rect(cell, "Activ", drawing.x(gate.slot) - ACTIV_END, bottom, drawing.x(gate.slot + 1) + ACTIV_END, top)

    pc = [drawing.x(column) for column, net in sorted(nets.items()) if net == "PC"]
    bus = drawing.metal("PC", pc[0] - METAL1_HALF, PMOS_BUS[0], pc[-1] + METAL1_HALF, PMOS_BUS[1])
    for column, net in sorted(nets.items()):
        x = drawing.x(column)
        if net == "PC":
            low, _ = drawing.contacts(x, max(bottom + CONT_ACTIV, hc + BELOW_STRAP), top - CONT_ACTIV)
            drawing.metal(net, x - METAL1_HALF, low, x + METAL1_HALF, PMOS_BUS[1])
            drawing.head(net, x, low, low + CONT, PMOS_BUS[0])
        else:
            highest = PMOS_BUS[0] - METAL1_SPACE
            _, high = drawing.contacts(x, max(bottom + CONT_ACTIV, hc + STRAP[0] + ENDCAP),
                                       min(top - CONT_ACTIV, highest))
            drawing.metal(net, x - METAL1_HALF, hc + STRAP[0], x + METAL1_HALF, high)
            drawing.head(net, x, high - CONT, high, hc + STRAP[1])

    # fingers joined above the row; the link fingers run down to the poly contacts
    joined = plan.fingers[2] > 1
    end = top + POLY_SPACE_ACTIV + GATE_LENGTH if joined else top + GATE_END
    for gate in gates:
        x = drawing.gate_x(gate.slot)
        rect(cell, "GatPoly", x - HALF_GATE, hc if gate.link else bottom - GATE_END, x + HALF_GATE, end)
    if joined:
        for net in ("Y_N", "Y"):
            slots = [gate.slot for gate in gates if gate.net == net]
            rect(cell, "GatPoly", drawing.gate_x(slots[0]) - HALF_GATE, top + POLY_SPACE_ACTIV,
                 drawing.gate_x(slots[-1]) + HALF_GATE, end)
    return bus


def latch(drawing, nmos_nets, pmos_nets, links):
    """Join each output's diffusions and cross it over to the gates of the other side."""
    plan, hc = drawing.plan, drawing.hc
    width = plan.width
    left_link, right_link = links
    # Y comes down at the side, Metal1 spacing away from the poly contact of the Y_N gates
    if left_link - LINK_CLEARANCE - PAD_HALF >= template.METAL2_OFFSET:
        side, half = template.METAL2_OFFSET, PAD_HALF
    else:
        side, half = left_link - LINK_CLEARANCE - METAL1_HALF, METAL1_HALF
    middle = plan.columns // 2
    inner_n = max(drawing.x(column) for column, net in enumerate(nmos_nets) if net == "Y" and column <= middle)
    inner_p = max(drawing.x(column) for column, net in pmos_nets.items() if net == "Y" and column <= middle)

    # side run and the straps of both rows, drawn for Y and mirrored for Y_N
    for left, bottom, right, top in ((side - half, hc - STRAP[1], side + half, hc + STRAP[1]),
                                     (side - half, hc - STRAP[1], inner_n + METAL1_HALF, hc - STRAP[0]),
                                     (side - half, hc + STRAP[0], inner_p + METAL1_HALF, hc + STRAP[1])):
        drawing.metal("Y", left, bottom, right, top)
        drawing.metal("Y_N", width - right, bottom, width - left, top)

    # Metal2 access of the outputs on the side tracks
    drawing.metal("Y", template.METAL2_OFFSET - PAD_HALF, hc + CROSSING[0], template.METAL2_OFFSET + PAD_HALF,
                  hc + STRAP[1])
    drawing.metal("Y_N", width - template.METAL2_OFFSET - PAD_HALF, hc - STRAP[1],
                  width - template.METAL2_OFFSET + PAD_HALF, hc - CROSSING[0])

    # Y_N crosses low to the left link, Y high to the right one
    drawing.metal("Y_N", left_link - METAL1_HALF, hc - CROSSING[1], width - side + half, hc - CROSSING[0])
    drawing.metal("Y_N", left_link - METAL1_HALF, hc - CROSSING[1], left_link + METAL1_HALF, hc)
    drawing.metal("Y", side - half, hc + CROSSING[0], right_link + METAL1_HALF, hc + CROSSING[1])
    drawing.metal("Y", right_link - METAL1_HALF, hc, right_link + METAL1_HALF, hc + CROSSING[1])
    for net, x in (("Y_N", left_link), ("Y", right_link)):
        drawing.poly_contact(x)
        drawing.metal(net, x - CONT_HALF - ENDCAP, hc - CONT_HALF, x + CONT_HALF + ENDCAP, hc + CONT_HALF)


def tracks(plan, pads, buses):
    """Metal2 tracks of the PC strip and of the input pads: {name: track}."""
    via = finish.VIA1_SIZE // 2 + finish.VIA1_ENDCAP
    xs = [finish.strip_x(track) for track in range(plan.sites)]

    def inside(box, x):
        return box.left <= x - via and x + via <= box.right

    outputs = {0, plan.sites - 1}
    strip = [track for track in range(plan.sites)
             if track not in outputs and all(inside(bus, xs[track]) for bus in buses)]
    chosen = {}
    centre = plan.width // 2
    for track in sorted(strip, key=lambda track: abs(xs[track] - centre)):
        taken = {track} | outputs
        found = {}
        for name, box in pads.items():
            free = [other for other in range(plan.sites) if other not in taken and inside(box, xs[other])]
            if not free:
                break
            found[name] = min(free, key=lambda other: abs(xs[other] - box.center().x))
            taken.add(found[name])
        if len(found) == len(pads):
            chosen = {"PC": track, **found}
            break
    if not chosen:
        raise LayoutError(f"{NAME}: no Metal2 tracks for the PC strip and the input pads in {plan.sites} sites")
    return chosen


def notch(cell, plan):
    """Raise NWell and pSD over the NMOS between the template's edges at the sides (NW.d, pSD.j)."""
    raised = plan.reference + NWELL_SPACE
    if raised <= template.NWELL_Y[0]:
        return
    box = db.Box(template.WELL_SIDE, template.NWELL_Y[0] - 50, plan.width - template.WELL_SIDE, raised)
    for name in ("NWell", "pSD"):
        draw.replace(cell, name, draw.region(cell, name) - db.Region(box))


def build(sizes=None):
    chosen = plan(*(sizes or widths()))
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    cell = layout.create_cell(NAME)
    drawing = Drawing(cell, chosen)

    nmos_nets, nmos_gates = nmos_row(chosen)
    pmos_nets, pmos_gates = pmos_row(chosen)
    landings = [nmos(drawing, nmos_nets, nmos_gates), pmos(drawing, pmos_nets, pmos_gates)]
    links = sorted(drawing.gate_x(gate.slot) for gate in nmos_gates if gate.link)
    latch(drawing, nmos_nets, pmos_nets, links)

    pads = {net: drawing.nets[net][-1] for net in ("A", "A_N")}
    track = tracks(chosen, pads, landings)
    pins = {net: drawing.nets[net] for net in ("A", "A_N", "Y", "Y_N")}
    finish.finish(cell, chosen.sites, track["PC"], pins, landings)
    notch(cell, chosen)
    return layout, cell


def report(chosen):
    """The plan of the drawing, in um."""
    names = ("function NMOS", "latch NMOS", "latch PMOS")
    fingers = ", ".join(f"{name} {count} x {draw.um(height)}"
                        for name, count, height in zip(names, chosen.fingers, chosen.heights()))
    area = chosen.width * template.ROW_HEIGHT * template.DBU_UM ** 2
    return "\n".join([
        f"{NAME}: w_function {draw.um(chosen.function)}, w_latch_n {draw.um(chosen.latch_n)}, "
        f"w_latch_p {draw.um(chosen.latch_p)} um",
        f"fingers (um): {fingers}",
        f"width: {chosen.sites} sites, {draw.um(chosen.width)} um, area {area:.2f} um2",
        f"NMOS: {chosen.columns} diffusion columns {draw.um(PITCH)} um apart from x = {draw.um(chosen.first)} um, "
        f"{draw.um(chosen.needed)} um needed",
        f"poly contacts at y = {draw.um(chosen.contact_y)} um, PMOS from y = {draw.um(chosen.pmos[0])} "
        f"to {draw.um(chosen.pmos[1])} um",
    ])


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUT.gds | --plan")
    try:
        if argv[1] == "--plan":
            print(report(plan(*widths())))
            return
        layout, cell = build()
    except LayoutError as error:
        sys.exit(str(error))
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
