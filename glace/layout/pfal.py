"""Drawing of the PFAL cells that hold one NMOS row between two latches and a PMOS island on each side."""

import dataclasses
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from glace import template
from glace.layout import draw, finish
from glace.layout.draw import LayoutError, rect

ROOT = Path(__file__).resolve().parents[2]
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
GATE_SPACE = 180  # Gat.b
GATE_END = 180  # Gat.c
SD_EXTENSION = 230  # Act.c
EDGE_ACTIV = 105  # half of Act.b, so that the cell abuts itself
EDGE_METAL1 = 90  # half of M1.b
PSD_ACTIV = 180  # pSD.c
METAL1_AREA = 90000  # M1.d, in nm2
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
# The link's poly contact can sit this far in from its gate, as far as Gat.b to the next input
# pad allows, which lets the outer columns come 0.03 um closer to the sides.
LINK_SHIFT = PITCH - 2 * POLY_PAD_HALF - GATE_SPACE
# A column whose end contact faces another net's metal ends flush with that contact and
# widens to take the endcap of M1.c1 at its sides instead.
HEAD_HALF = CONT_HALF + ENDCAP
# the PC and VSS contacts of the NMOS need this much room under the straps
LOWEST_REFERENCE = NMOS_BOTTOM + CONT_ACTIV + CONT + STRAP[1] + METAL1_SPACE - CONTACT_ABOVE_NMOS

# PC buses beside the rails, each taking one Via1 of the strip, kept M1.e from the wide rails
NMOS_BUS = (440, 650)
PMOS_BUS = (3130, 3340)
# PC strap that joins the two PMOS islands under the middle of the row, tall enough for a Via1 (V1.c)
BRIDGE = (STRAP[0], STRAP[0] + 2 * PAD_HALF)

OTHER_SIDE = {"Y": "Y_N", "Y_N": "Y", "PC": "PC"}

# Levels above the row of poly contacts on which an input crosses over the contacts of another:
# poly Gat.b above the poly pads, Metal1 on the rows of the PMOS straps with a poly contact at
# each end, and poly Gat.b above the poly pads of those contacts.
LOW = "low"
METAL = "metal"
HIGH = "high"
LOW_RUN = (POLY_PAD_HALF + GATE_SPACE, POLY_PAD_HALF + GATE_SPACE + GATE_LENGTH)
METAL_CONTACT = (STRAP[0] + STRAP[1]) // 2
HIGH_RUN = (METAL_CONTACT + POLY_PAD_HALF + GATE_SPACE, METAL_CONTACT + POLY_PAD_HALF + GATE_SPACE + GATE_LENGTH)


def nm(um, grid=1):
    return int(round(um * 1000 / grid)) * grid


def sizing(name):
    return ROOT / "benches" / "sizing" / f"{name}.toml"


def widths(path, keys, grid=1):
    """Widths in nm of the keys in the [chosen] table of the sizing study, in their order."""
    try:
        chosen = tomllib.loads(Path(path).read_text())["chosen"]
        return tuple(nm(chosen[key], grid) for key in keys)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise LayoutError(f"{path}: no {', '.join(keys[:-1])} and {keys[-1]} in [chosen] ({error})") from None


def main(argv, build, describe):
    """Write the cell to the GDS file named in argv, or print describe() for --plan."""
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUT.gds | --plan")
    try:
        if argv[1] == "--plan":
            print(describe())
            return
        layout, cell = build()
    except LayoutError as error:
        sys.exit(str(error))
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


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
class Gate:
    slot: int  # between diffusion columns slot and slot + 1
    net: str
    height: int
    link: bool = False
    contact: bool = True  # an input gate without a contact is joined in poly only
    discharge: bool = False  # the PC bus stops short of the columns beside it


@dataclass
class Crossing:
    """Poly or Metal1 above the row of poly contacts that joins the gates of one input at slots."""
    net: str
    slots: tuple
    level: str


@dataclass
class Plan:
    sizes: tuple  # widths in nm, the latch NMOS and PMOS last
    fingers: tuple  # fingers per device, in the same order
    sites: int
    columns: int
    first: int  # x of the first diffusion column
    reference: int  # NMOS top under the poly contacts, which sit 0.22 um above it
    pmos: tuple  # (bottom, top) of the PMOS
    step: int  # x where the outer latch NMOS diffusion steps up to the gate's height, or 0
    needed: int  # width before rounding up to whole sites
    least: int  # least x of the first column, and least margin at the right

    @property
    def contact_y(self):
        return self.reference + CONTACT_ABOVE_NMOS

    @property
    def width(self):
        return self.sites * template.SITE_WIDTH

    def heights(self):
        return tuple(finger(total, count) for total, count in zip(self.sizes, self.fingers))

    def exact(self):
        return all(height * count == total for height, count, total in zip(self.heights(), self.fingers, self.sizes))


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


def outer_column(latch_top, link, shift):
    """Least x of the first diffusion column, and whether the latch NMOS beside it needs a step."""
    first = EDGE_ACTIV + ACTIV_END
    first = max(first, EDGE_METAL1 + 2 * METAL1_HALF + LINK_CLEARANCE - PITCH // 2 - link * PITCH - shift)
    if latch_top <= NMOS_TOP_AT_SIDES:
        return first, False
    # A latch NMOS taller than the template allows keeps NW.d and pSD.j from the NWell and pSD
    # at the side. Its outer diffusion stays low, and the step keeps Act.c from the gate.
    step = template.WELL_SIDE + side_clearance(latch_top, NWELL_SPACE, template.NWELL_Y[0])
    gate_left = template.WELL_SIDE + side_clearance(latch_top, PSD_GATE_SPACE, template.PSD_PMOS_Y[0])
    gate = max(step + SD_EXTENSION + HALF_GATE, gate_left + HALF_GATE)
    return max(first, gate - PITCH // 2), True


def activ_spans(x, gates, step):
    """(left, right, top) of the Activ of each gate, for column x positions given by x(column).

    Beside a shorter finger the Activ of a taller one steps down, step from its own gate's centre.
    """
    by_slot = {gate.slot: gate for gate in gates}
    spans = []
    for gate in gates:
        left = x(gate.slot) - ACTIV_END
        right = x(gate.slot + 1) + ACTIV_END
        centre = x(gate.slot) + PITCH // 2
        for neighbour, side in ((by_slot.get(gate.slot - 1), -1), (by_slot.get(gate.slot + 1), 1)):
            if neighbour and neighbour.height < gate.height:
                edge = centre + side * step
                left, right = (edge, right) if side < 0 else (left, edge)
        spans.append((left, right, NMOS_BOTTOM + gate.height))
    return spans


def inner_clear(first, columns, gates, width, step):
    """Whether the NMOS fingers between the latches keep NW.d and pSD.j from the template's wells at the sides."""
    spans = activ_spans(lambda column: first + column * PITCH, gates, step)
    for gate, (left, right, top) in zip(gates, spans):
        if gate.slot in (0, columns - 2):
            continue
        activ = template.WELL_SIDE + side_clearance(top, NWELL_SPACE, template.NWELL_Y[0])
        poly = template.WELL_SIDE + side_clearance(top, PSD_GATE_SPACE, template.PSD_PMOS_Y[0]) + HALF_GATE
        centre = first + gate.slot * PITCH + PITCH // 2
        if min(left, width - right) < activ or min(centre, width - centre) < poly:
            return False
    return True


def pmos_row(plan):
    """({column: net}, gates) of the PMOS islands, each holding the latch PMOS of one side."""
    latch_count, count = plan.fingers[-2:]
    height = plan.heights()[-1]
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
        self.pads = {}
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
            raise LayoutError(f"{self.cell.name}: no contact fits at x = {draw.um(x)} um between "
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


def nmos(drawing, nets, gates, design):
    """Activ, gates and diffusion metal of the NMOS row; returns the PC bus."""
    plan, cell, hc = drawing.plan, drawing.cell, drawing.hc
    width = plan.width
    tops = {}
    for gate, (left, right, top) in zip(gates, activ_spans(drawing.x, gates, design.activ_step)):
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

    # PC diffusions, and the internal ones that the cell names, drop to buses beside the VSS rail
    drops, strap = design.internal(nets, gates)
    down = {"PC": [column for column, net in enumerate(nets) if net == "PC"], **drops}
    blocked = {column for column, net in enumerate(nets) if net == "VSS" or net in design.own}
    blocked = sorted(blocked | {column for gate in gates if gate.discharge
                                for column in (gate.slot, gate.slot + 1) if nets[column] != "PC"})
    risers = design.risers(nets, gates)
    buses = {net: [drawing.metal(net, left, NMOS_BUS[0], right, NMOS_BUS[1])
                   for left, right in bus_spans(drawing, columns, blocked)]
             for net, columns in down.items() if columns}
    if strap:
        net = nets[strap[0]]
        drawing.metal(net, drawing.x(strap[0]) - METAL1_HALF, hc - STRAP[1],
                      drawing.x(strap[-1]) + METAL1_HALF, hc - STRAP[0])

    lowest = NMOS_BOTTOM + CONT_ACTIV
    for column, net in enumerate(nets):
        if net is None or net in design.own:
            continue
        x = drawing.x(column)
        high = tops[column] - CONT_ACTIV
        reach = hc - CROSSING[0] if column in risers else hc - STRAP[0]
        falls = net == "VSS" or column in down.get(net, ())
        rises = net in ("Y", "Y_N") or column in strap or not falls
        if falls and rises:
            low, high = drawing.contacts(x, lowest, min(high, hc - STRAP[0] - ENDCAP))
            drawing.metal(net, x - METAL1_HALF, NMOS_BUS[0], x + METAL1_HALF, hc - STRAP[0])
        elif falls:
            low, high = drawing.contacts(x, lowest, min(high, hc - BELOW_STRAP))
            bottom = 0 if net == "VSS" else NMOS_BUS[0]
            drawing.metal(net, x - METAL1_HALF, bottom, x + METAL1_HALF, high)
            drawing.head(net, x, high - CONT, high, template.VSS_RAIL[1] if net == "VSS" else NMOS_BUS[1])
        else:
            near_bus = any(x + METAL1_HALF + METAL1_SPACE > bus.left and x - METAL1_HALF - METAL1_SPACE < bus.right
                           for other, pieces in buses.items() if other != net for bus in pieces)
            if near_bus:
                low, high = drawing.contacts(x, NMOS_BUS[1] + METAL1_SPACE, min(high, hc - STRAP[0] - ENDCAP))
                drawing.head(net, x, low, low + CONT, hc - STRAP[1])
                drawing.metal(net, x - METAL1_HALF, low, x + METAL1_HALF, reach)
            else:
                low, high = drawing.contacts(x, lowest, min(high, hc - STRAP[0] - ENDCAP))
                drawing.metal(net, x - METAL1_HALF, low - ENDCAP, x + METAL1_HALF, reach)

    # gates: latch fingers joined under the row, function fingers at their input pads
    for gate in gates:
        x = drawing.gate_x(gate.slot)
        if gate.net in design.inputs + design.bars or gate.link:
            top = hc
        else:
            top = NMOS_BOTTOM + gate.height + GATE_END
        rect(cell, "GatPoly", x - HALF_GATE, NMOS_BOTTOM - GATE_END, x + HALF_GATE, top)
    for net in ("Y_N", "Y"):
        slots = [gate.slot for gate in gates if gate.net == net]
        if len(slots) > 1:
            rect(cell, "GatPoly", drawing.gate_x(slots[0]) - HALF_GATE, NMOS_BOTTOM - POLY_SPACE_ACTIV - GATE_LENGTH,
                 drawing.gate_x(slots[-1]) + HALF_GATE, NMOS_BOTTOM - POLY_SPACE_ACTIV)
    # a poly bar over each run of one input's gates, except a lone gate without a contact, which rises to its crossing
    for net in design.inputs:
        for run in runs(gates, net):
            if len(run) > 1 or run[0].contact:
                left, right = drawing.gate_x(run[0].slot), drawing.gate_x(run[-1].slot)
                rect(cell, "GatPoly", left - POLY_PAD_HALF, hc - POLY_PAD_HALF, right + POLY_PAD_HALF,
                     hc + POLY_PAD_HALF)
        xs = [drawing.gate_x(gate.slot) for gate in gates if gate.net == net and gate.contact]
        for x in xs:
            rect(cell, "Cont", x - CONT_HALF, hc - CONT_HALF, x + CONT_HALF, hc + CONT_HALF)
        drawing.pads[net] = drawing.metal(net, xs[0] - CONT_HALF - ENDCAP, hc - PAD_HALF,
                                          xs[-1] + CONT_HALF + ENDCAP, hc + PAD_HALF)
    for net in design.bars:
        xs = [drawing.gate_x(gate.slot) for gate in gates if gate.net == net]
        rect(cell, "GatPoly", xs[0] - POLY_PAD_HALF, hc - POLY_PAD_HALF, xs[-1] + POLY_PAD_HALF, hc + POLY_PAD_HALF)
    return buses["PC"]


def runs(gates, net):
    """The gates of net in runs that no gate of another net interrupts."""
    found = []
    previous = None
    for gate in sorted(gates, key=lambda gate: gate.slot):
        if gate.net == net:
            if previous != net:
                found.append([])
            found[-1].append(gate)
        previous = gate.net
    return found


def bus_spans(drawing, columns, blocked):
    """(left, right) of each piece of a bus over columns, which breaks M1.b clear of the blocked columns between them.

    A blocked column may carry a widened end contact, so the break allows for its head. A piece of a
    broken bus that is too short to hold a Via1 on some Metal2 track grows over the columns beside it,
    as far as M1.b from the next blocked column.
    """
    clear = HEAD_HALF + METAL1_SPACE
    inside = [drawing.x(column) for column in blocked if columns[0] < column < columns[-1]]
    edges = [drawing.x(columns[0]) - METAL1_HALF]
    for x in inside:
        edges += [x - clear, x + clear]
    edges.append(drawing.x(columns[-1]) + METAL1_HALF)
    spans = [(left, right) for left, right in zip(edges[::2], edges[1::2]) if left < right]
    spans = [(left, right) for left, right in spans if any(left <= drawing.x(column) <= right for column in columns)]
    if not inside:
        return spans

    shortest = finish.VIA1_SIZE + 2 * finish.VIA1_ENDCAP + template.METAL2_PITCH
    xs = [drawing.x(column) for column in blocked]
    grown = []
    for left, right in spans:
        if right - left < shortest:
            left = max([x + clear for x in xs if x + clear <= left], default=left)
            right = min([x - clear for x in xs if x - clear >= right], default=right)
        grown.append((left, right))
    return grown


def pmos(drawing, nets, gates, bridged=False):
    """Activ, gates and diffusion metal of the PMOS islands; returns the pieces of the PC bus.

    A bridged row has a bus over each island, and the inner PC columns of the islands drop to a
    PC strap under the middle of the row, which leaves the middle to the cell's own devices.
    """
    plan, cell, hc = drawing.plan, drawing.cell, drawing.hc
    bottom, top = plan.pmos
    for gate in gates:
        rect(cell, "Activ", drawing.x(gate.slot) - ACTIV_END, bottom, drawing.x(gate.slot + 1) + ACTIV_END, top)

    pc = [column for column, net in sorted(nets.items()) if net == "PC"]
    groups = [pc]
    if bridged:
        groups = [[column for column in pc if 2 * column < plan.columns - 1],
                  [column for column in pc if 2 * column > plan.columns - 1]]
        if not all(groups) or len(groups[0]) + len(groups[1]) < len(pc):
            raise LayoutError(f"{cell.name}: the PMOS islands meet in the middle of the row")
    inner = (groups[0][-1], groups[1][0]) if bridged else ()
    buses = [drawing.metal("PC", drawing.x(group[0]) - METAL1_HALF, PMOS_BUS[0],
                           drawing.x(group[-1]) + METAL1_HALF, PMOS_BUS[1]) for group in groups]
    for column, net in sorted(nets.items()):
        x = drawing.x(column)
        if net == "PC":
            low, _ = drawing.contacts(x, max(bottom + CONT_ACTIV, hc + BELOW_STRAP), top - CONT_ACTIV)
            if column in inner:
                drawing.metal(net, x - METAL1_HALF, hc + BRIDGE[0], x + METAL1_HALF, PMOS_BUS[1])
                continue
            drawing.metal(net, x - METAL1_HALF, low, x + METAL1_HALF, PMOS_BUS[1])
            drawing.head(net, x, low, low + CONT, PMOS_BUS[0])
        else:
            highest = PMOS_BUS[0] - METAL1_SPACE
            _, high = drawing.contacts(x, max(bottom + CONT_ACTIV, hc + STRAP[0] + ENDCAP),
                                       min(top - CONT_ACTIV, highest))
            drawing.metal(net, x - METAL1_HALF, hc + STRAP[0], x + METAL1_HALF, high)
            drawing.head(net, x, high - CONT, high, hc + STRAP[1])

    # fingers joined above the row; the link fingers run down to the poly contacts
    joined = plan.fingers[-1] > 1
    end = top + POLY_SPACE_ACTIV + GATE_LENGTH if joined else top + GATE_END
    for gate in gates:
        x = drawing.gate_x(gate.slot)
        rect(cell, "GatPoly", x - HALF_GATE, hc if gate.link else bottom - GATE_END, x + HALF_GATE, end)
    if joined:
        for net in ("Y_N", "Y"):
            slots = [gate.slot for gate in gates if gate.net == net]
            rect(cell, "GatPoly", drawing.gate_x(slots[0]) - HALF_GATE, top + POLY_SPACE_ACTIV,
                 drawing.gate_x(slots[-1]) + HALF_GATE, end)
    if inner:
        buses.append(drawing.metal("PC", drawing.x(inner[0]) - METAL1_HALF, hc + BRIDGE[0],
                                   drawing.x(inner[1]) + METAL1_HALF, hc + BRIDGE[1]))
    return buses


def latch(drawing, nmos_nets, pmos_nets, links, risers=()):
    """Join each output's diffusions and cross it over to the link contacts at x = links; returns their metal.

    The straps leave out the columns in risers, which reach the crossing of their output themselves.
    """
    plan, hc = drawing.plan, drawing.hc
    width = plan.width
    left_link, right_link = links
    # Y comes down at the side, Metal1 spacing away from the poly contact of the Y_N gates
    reach = min(left_link, width - right_link)
    if reach - LINK_CLEARANCE - PAD_HALF >= template.METAL2_OFFSET:
        side, half = template.METAL2_OFFSET, PAD_HALF
    else:
        side, half = reach - LINK_CLEARANCE - METAL1_HALF, METAL1_HALF
    middle = plan.columns // 2
    inner_y = max(drawing.x(column) for column, net in enumerate(nmos_nets) if net == "Y" and column not in risers)
    inner_y_n = min(drawing.x(column) for column, net in enumerate(nmos_nets)
                    if net == "Y_N" and column not in risers)
    inner_p = max(drawing.x(column) for column, net in pmos_nets.items() if net == "Y" and column <= middle)
    inner_p_n = min(drawing.x(column) for column, net in pmos_nets.items() if net == "Y_N" and column >= middle)

    # side runs, then the straps of both rows
    drawing.metal("Y", side - half, hc - STRAP[1], side + half, hc + STRAP[1])
    drawing.metal("Y_N", width - side - half, hc - STRAP[1], width - side + half, hc + STRAP[1])
    drawing.metal("Y", side - half, hc + STRAP[0], inner_p + METAL1_HALF, hc + STRAP[1])
    drawing.metal("Y_N", inner_p_n - METAL1_HALF, hc + STRAP[0], width - side + half, hc + STRAP[1])
    drawing.metal("Y", side - half, hc - STRAP[1], inner_y + METAL1_HALF, hc - STRAP[0])
    drawing.metal("Y_N", inner_y_n - METAL1_HALF, hc - STRAP[1], width - side + half, hc - STRAP[0])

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
    contacts = []
    for net, x in (("Y_N", left_link), ("Y", right_link)):
        drawing.poly_contact(x)
        contacts.append(drawing.metal(net, x - CONT_HALF - ENDCAP, hc - CONT_HALF, x + CONT_HALF + ENDCAP,
                                      hc + CONT_HALF))
    return contacts


def cross(drawing, crossings, pmos_poly):
    """Draw the crossings and hold them clear of the PMOS islands (Gat.b, Gat.d) and of other nets' Metal1 (M1.b)."""
    cell, hc = drawing.cell, drawing.hc
    pmos_activ = draw.region(cell, "Activ") & db.Region(db.Box(0, hc, drawing.plan.width, template.ROW_HEIGHT))
    for crossing in crossings:
        xs = sorted(drawing.gate_x(slot) for slot in crossing.slots)
        poly = db.Region()
        if crossing.level in (LOW, HIGH):
            bottom, top = LOW_RUN if crossing.level == LOW else HIGH_RUN
            poly.insert(db.Box(xs[0] - HALF_GATE, hc + bottom, xs[-1] + HALF_GATE, hc + top))
            for x in xs:
                poly.insert(db.Box(x - HALF_GATE, hc, x + HALF_GATE, hc + top))
        else:
            centre = hc + METAL_CONTACT
            for x in xs:
                poly.insert(db.Box(x - HALF_GATE, hc, x + HALF_GATE, centre))
                poly.insert(db.Box(x - POLY_PAD_HALF, centre - POLY_PAD_HALF, x + POLY_PAD_HALF, centre + POLY_PAD_HALF))
                rect(cell, "Cont", x - CONT_HALF, centre - CONT_HALF, x + CONT_HALF, centre + CONT_HALF)
            run = db.Box(xs[0] - CONT_HALF - ENDCAP, hc + STRAP[0], xs[-1] + CONT_HALF + ENDCAP, hc + STRAP[1])
            others = db.Region([box for net, boxes in drawing.nets.items() if net != crossing.net for box in boxes])
            if not (others & db.Region(run)).is_empty() or not db.Region(run).separation_check(
                    others, METAL1_SPACE).is_empty():
                raise LayoutError(f"{cell.name}: the Metal1 crossing of {crossing.net} at {draw.where(run)} "
                                  f"comes within M1.b of another net")
            drawing.metal(crossing.net, run.left, run.bottom, run.right, run.top)
        poly.merge()
        for other, space in ((pmos_poly, GATE_SPACE), (pmos_activ, POLY_SPACE_ACTIV)):
            if not (poly & other).is_empty() or not poly.separation_check(other, space).is_empty():
                raise LayoutError(f"{cell.name}: the crossing of {crossing.net} at {draw.where(poly.bbox())} "
                                  f"reaches the PMOS islands")
        cell.shapes(draw.layer(cell.layout(), "GatPoly")).insert(poly)


def holds_via(box, x):
    """Whether a Metal1 box holds a Via1 at x with the endcap of V1.c1 at both ends."""
    reach = finish.VIA1_SIZE // 2 + finish.VIA1_ENDCAP
    return box.left <= x - reach and x + reach <= box.right


def tracks(name, plan, pads, rows, neighbours):
    """Metal2 tracks of the PC strip, its jumpers and the input pads, and each pad widened to hold a Via1 on its track.

    rows holds the pieces of the NMOS bus and those of the PMOS bus, which are joined to each other.
    The strip lands on a piece of each bus, and every NMOS piece that it misses takes a Metal2 jumper
    to a PMOS piece on a track of its own. Returns ({name: track}, {input: pad}, [(track, landings)
    of each jumper]). A pad grows along the row of poly contacts, M1.b clear of the other pads and of
    the link contacts at the ends of the row.
    """
    via = finish.VIA1_SIZE // 2 + finish.VIA1_ENDCAP
    xs = [finish.strip_x(track) for track in range(plan.sites)]
    nmos_pieces, pmos_pieces = rows

    def under(pieces, track):
        return [bus for bus in pieces if holds_via(bus, xs[track])]

    def widened(box, track):
        """The pad grown to hold the Via1 and to the area of M1.d, grown left, right or both ways."""
        grown = db.Box(min(box.left, xs[track] - via), box.bottom, max(box.right, xs[track] + via), box.top)
        extra = max(0, ceil_grid(METAL1_AREA / grown.height()) - grown.width())
        return [db.Box(grown.left - extra + shift, grown.bottom, grown.right + shift, grown.top)
                for shift in sorted({0, extra, extra // GRID // 2 * GRID})]

    def clear(boxes):
        row = sorted(boxes, key=lambda box: box.left)
        return all(right.left - left.right >= METAL1_SPACE for left, right in zip(row, row[1:]))

    # each pad's nearest few tracks that it reaches clear of the row as drawn
    outputs = {0, plan.sites - 1}
    names = sorted(pads, key=lambda pad: pads[pad].left)
    options = []
    for pad in names:
        fixed = [box for other, box in pads.items() if other != pad] + neighbours
        reached = [(track, box) for track in range(plan.sites) if track not in outputs
                   for box in widened(pads[pad], track) if clear(fixed + [box])]
        options.append(sorted(reached, key=lambda option: abs(xs[option[0]] - pads[pad].center().x))[:6])
    strip = [track for track in range(plan.sites)
             if track not in outputs and all(under(pieces, track) for pieces in rows)]
    centre = plan.width // 2
    for track in sorted(strip, key=lambda track: abs(xs[track] - centre)):
        missed = [bus for bus in nmos_pieces if not holds_via(bus, xs[track])]
        reach = [sorted((other for other in range(plan.sites) if other not in outputs and other != track
                         and holds_via(bus, xs[other]) and under(pmos_pieces, other)),
                        key=lambda other: abs(xs[other] - bus.center().x)) for bus in missed]
        best = None
        for picked in itertools.product(*options):
            chosen = [other for other, _ in picked]
            if track in chosen or len(set(chosen)) < len(chosen):
                continue
            boxes = [box for _, box in picked]
            if not clear(boxes + neighbours):
                continue
            jumpers = []
            for bus, candidates in zip(missed, reach):
                free = [other for other in candidates if other not in chosen + [jumper for jumper, _ in jumpers]]
                if not free:
                    break
                jumpers.append((free[0], [bus, under(pmos_pieces, free[0])[0]]))
            if len(jumpers) < len(missed):
                continue
            growth = sum(box.width() for box in boxes)
            if best is None or growth < best[0]:
                best = (growth, chosen, boxes, jumpers)
        if best:
            _, chosen, boxes, jumpers = best
            return {"PC": track, **dict(zip(names, chosen))}, dict(zip(names, boxes)), jumpers
    raise LayoutError(f"{name}: no Metal2 tracks for the PC strip and the input pads in {plan.sites} sites")


def jumper(cell, track, landings):
    """A Metal2 run on a track with a Via1 onto each Metal1 landing, which joins pieces of the PC net."""
    x = finish.strip_x(track)
    vias = [finish.via_on(landing, x) for landing in landings]
    if any(via is None for via in vias):
        raise LayoutError(f"{cell.name}: a PC landing of the jumper at x = {draw.um(x)} um cannot hold a Via1")
    for via in vias:
        rect(cell, "Via1", via.left, via.bottom, via.right, via.top)
    half = template.PC_STRIP_WIDTH // 2
    rect(cell, "Metal2", x - half, min(via.bottom for via in vias) - finish.METAL2_ENDCAP,
         x + half, max(via.top for via in vias) + finish.METAL2_ENDCAP)


def notch(cell, plan):
    """Raise NWell and pSD over the NMOS between the template's edges at the sides (NW.d, pSD.j)."""
    raised = plan.reference + NWELL_SPACE
    if raised <= template.NWELL_Y[0]:
        return
    box = db.Box(template.WELL_SIDE, template.NWELL_Y[0] - 50, plan.width - template.WELL_SIDE, raised)
    for name in ("NWell", "pSD"):
        draw.replace(cell, name, draw.region(cell, name) - db.Region(box))


def no_internal(nets, gates):
    return {}, []


def no_columns(nets, gates):
    return []


def lowest_reference(counts, heights):
    return LOWEST_REFERENCE


def listed(keys, sizes):
    return ", ".join(f"{key} {draw.um(size)}" for key, size in zip(keys, sizes))


@dataclass
class Design:
    """A cell's own part of the drawing: its NMOS row, sizing keys and inputs.

    nmos_row(fingers, heights) gives the nets by column and the gates, with the latch NMOS at both
    ends and None for an empty column, which holds no diffusion and does not break a bus.
    internal(nets, gates) gives the columns of internal nets that drop to a bus beside the VSS
    rail, by net, and those joined by a strap under the poly contacts.

    A cell with devices of its own lists in bars the gate nets whose fingers a poly bar joins with
    no pad, and in own the diffusion nets whose contacts and metal it draws itself with
    own_drawing(drawing, nmos_nets, nmos_gates, pmos_nets). Their columns, like those of VSS,
    break the buses beside the VSS rail. least_reference(counts, heights) is the lowest NMOS top
    under the poly contacts that the cell allows, and bridged leaves the middle of the PMOS row to
    the cell.

    crossings(nets, gates) lists a Crossing for each input whose gates the contacts of another
    input separate, and risers(nets, gates) the output columns that rise past the straps to the
    crossing of their output. most caps the fingers of a key.
    """
    name: str
    keys: tuple  # sizing keys, the latch NMOS and PMOS last
    devices: tuple  # device names in the plan, in the order of keys
    inputs: tuple
    nmos_row: Callable
    activ_step: int  # from a gate's centre to its Activ step beside a shorter finger
    link_shift: int = 0  # link contacts in from their gates
    internal: Callable = no_internal
    bars: tuple = ()
    own: tuple = ()
    own_drawing: Callable = None
    least_reference: Callable = lowest_reference
    bridged: bool = False
    crossings: Callable = no_columns
    risers: Callable = no_columns
    most: dict = dataclasses.field(default_factory=dict)

    def widths(self, path=None):
        return widths(path or sizing(self.name), self.keys)

    def arrange(self, sizes, counts):
        """The plan of one choice of finger counts, or None where it cannot be drawn."""
        heights = [finger(total, count) for total, count in zip(sizes, counts)]
        if min(heights) < SMALLEST_FINGER:
            return None
        reference = max(NMOS_BOTTOM + max(heights[:-1]), self.least_reference(counts, heights))
        span = pmos_span(reference + CONTACT_ABOVE_NMOS, heights[-1])
        if span is None:
            return None
        nets, gates = self.nmos_row(counts, heights)
        columns = len(nets)
        link = counts[-2] - 1
        # the PMOS islands hold their link gates and share at most the middle column
        start = max(0, link - counts[-1] + 1)
        if 2 * (start + counts[-1]) > columns - 1:
            return None
        least, stepped = outer_column(NMOS_BOTTOM + heights[-2], link, self.link_shift)
        if start == 0:
            # a PMOS island in the outer column keeps pSD.c inside the template's pSD
            least = max(least, PSD_ACTIV - template.PSD_X_EXTENSION + ACTIV_END)
        span_x = (columns - 1) * PITCH
        needed = 2 * least + span_x
        while True:
            sites = -(-(2 * least + span_x) // template.SITE_WIDTH)
            first = (sites * template.SITE_WIDTH - span_x) // 2
            if inner_clear(first, columns, gates, sites * template.SITE_WIDTH, self.activ_step):
                break
            least = first + GRID
            needed = 2 * least + span_x
        step = first + PITCH // 2 - HALF_GATE - SD_EXTENSION if stepped else 0
        return Plan(tuple(sizes), tuple(counts), sites, columns, first, reference, span, step, needed, least)

    def shifts(self, chosen):
        """The plan with its row moved sideways within the spare width, the centred one first."""
        if chosen.step:
            return [chosen]
        span_x = (chosen.columns - 1) * PITCH
        gates = self.nmos_row(chosen.fingers, chosen.heights())[1]
        firsts = range(chosen.least, chosen.width - span_x - chosen.least + 1, GRID)
        return [dataclasses.replace(chosen, first=first)
                for first in sorted(firsts, key=lambda x: abs(x - chosen.first))
                if inner_clear(first, chosen.columns, gates, chosen.width, self.activ_step)]

    def plan(self, *sizes, most=6):
        """The narrowest drawing of the widths, with the fewest fingers among equals.

        Each candidate is drawn once, so that one whose input pads find no Metal2 tracks gives way to the next.
        """
        choices = itertools.product(*(range(1, self.most.get(key, most) + 1) for key in self.keys))
        found = [chosen for counts in choices if (chosen := self.arrange(sizes, counts))]
        refused = []
        # a single input finger may reach a free track only with the row moved a little off centre
        for candidate in sorted(found, key=lambda item: (item.sites, not item.exact(), sum(item.fingers))):
            for chosen in self.shifts(candidate):
                try:
                    self.draw(chosen)
                except LayoutError as error:
                    refused.append(str(error))
                    continue
                return chosen
        reason = f" (the narrowest: {refused[0]})" if refused else ""
        raise LayoutError(f"{self.name}: no drawing fits {listed(self.keys, sizes)} um in the row template{reason}")

    def build(self, sizes=None):
        return self.draw(self.plan(*(sizes or self.widths())))

    def draw(self, chosen):
        layout = db.Layout()
        layout.dbu = template.DBU_UM
        cell = layout.create_cell(self.name)
        drawing = Drawing(cell, chosen)

        nmos_nets, nmos_gates = self.nmos_row(chosen.fingers, chosen.heights())
        pmos_nets, pmos_gates = pmos_row(chosen)
        nmos_bus = nmos(drawing, nmos_nets, nmos_gates, self)
        poly = draw.region(cell, "GatPoly")
        rows = [nmos_bus, pmos(drawing, pmos_nets, pmos_gates, self.bridged)]
        pmos_poly = draw.region(cell, "GatPoly") - poly
        left, right = sorted(drawing.gate_x(gate.slot) for gate in nmos_gates if gate.link)
        contacts = latch(drawing, nmos_nets, pmos_nets, (left + self.link_shift, right - self.link_shift),
                         self.risers(nmos_nets, nmos_gates))
        if self.own_drawing:
            self.own_drawing(drawing, nmos_nets, nmos_gates, pmos_nets)
        cross(drawing, self.crossings(nmos_nets, nmos_gates), pmos_poly)

        pads = dict(drawing.pads)
        track, grown, jumpers = tracks(self.name, chosen, pads, rows, contacts)
        for net, box in grown.items():
            if box != pads[net]:
                drawing.metal(net, box.left, box.bottom, box.right, box.top)
        for other, landings in jumpers:
            jumper(cell, other, landings)
        # the Metal1 of a crossing is not part of its input's pin
        pins = {net: [box for box in drawing.nets[net] if net in ("Y", "Y_N") or box.top <= drawing.hc + PAD_HALF]
                for net in self.inputs + ("Y", "Y_N")}
        x = finish.strip_x(track["PC"])
        landings = [next(bus for bus in pieces if holds_via(bus, x)) for pieces in rows]
        finish.finish(cell, chosen.sites, track["PC"], pins, landings)
        notch(cell, chosen)
        return layout, cell

    def report(self, chosen):
        """The plan of the drawing, in um."""
        fingers = ", ".join(f"{name} {count} x {draw.um(height)}"
                            for name, count, height in zip(self.devices, chosen.fingers, chosen.heights()))
        area = chosen.width * template.ROW_HEIGHT * template.DBU_UM ** 2
        nets, _ = self.nmos_row(chosen.fingers, chosen.heights())
        return "\n".join([
            f"{self.name}: {listed(self.keys, chosen.sizes)} um",
            f"fingers (um): {fingers}",
            f"width: {chosen.sites} sites, {draw.um(chosen.width)} um, area {area:.2f} um2",
            f"NMOS: {chosen.columns} diffusion columns {draw.um(PITCH)} um apart from x = {draw.um(chosen.first)} um, "
            f"{draw.um(chosen.needed)} um needed",
            f"NMOS columns: {' '.join(net or '-' for net in nets)}",
            f"poly contacts at y = {draw.um(chosen.contact_y)} um, PMOS from y = {draw.um(chosen.pmos[0])} "
            f"to {draw.um(chosen.pmos[1])} um",
        ])

    def main(self, argv):
        main(argv, self.build, lambda: self.report(self.plan(*self.widths())))
