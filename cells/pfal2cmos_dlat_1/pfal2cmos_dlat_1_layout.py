"""Layout of pfal2cmos_dlat_1, drawn with klayout.db in nm at the widths of the sizing study."""

import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# the script runs as a file from make, so the package is found from the repository
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glace import template  # noqa: E402
from glace.layout import draw, finish, pfal  # noqa: E402
from glace.layout.draw import LayoutError  # noqa: E402

NAME = "pfal2cmos_dlat_1"
SIZING = pfal.sizing(NAME)
KEYS = ("w_latch_p", "w_latch_n", "w_write", "w_enable", "w_out_p", "w_out_n")
GRID = pfal.GRID

CONT = pfal.CONT
CONT_HALF = pfal.CONT_HALF
CONT_PITCH = pfal.CONT + pfal.CONT_SPACE
CONT_ACTIV = pfal.CONT_ACTIV
ACTIV_END = pfal.ACTIV_END
ENDCAP = pfal.ENDCAP
METAL1_SPACE = pfal.METAL1_SPACE
METAL1_HALF = pfal.METAL1_HALF
HEAD_HALF = pfal.HEAD_HALF
PAD_HALF = pfal.POLY_PAD_HALF
HALF_GATE = pfal.HALF_GATE
GATE_END = pfal.GATE_END
GATE_SPACE = pfal.GATE_SPACE
POLY_ACTIV = pfal.POLY_SPACE_ACTIV
CONT_POLY_ACTIV = 140  # Cnt.e
NMOS_BOTTOM = pfal.NMOS_BOTTOM
PMOS_TOP = pfal.PMOS_TOP
NWELL_SPACE = pfal.NWELL_SPACE
PSD_GATE_SPACE = pfal.PSD_GATE_SPACE
SMALLEST_FINGER = pfal.SMALLEST_FINGER
EDGE_ACTIV = pfal.EDGE_ACTIV
EDGE_METAL1 = pfal.EDGE_METAL1
VIA_REACH = finish.VIA1_SIZE // 2 + finish.VIA1_ENDCAP
VIA_SIDE = finish.VIA1_SIZE // 2 + finish.VIA1_ENCLOSURE

# Columns of diffusion contacts are 0.51 um apart. The drains of the latch rise past the gates
# beside them to a contact above the T strap, so those gates keep 0.07 um (Gat.d) from the
# drain column and sit off centre, 0.54 um between columns.
PITCH = pfal.PITCH
DRAIN_GATE = ACTIV_END + POLY_ACTIV + HALF_GATE
DRAIN_PITCH = DRAIN_GATE + PITCH // 2
COLUMNS = ("q", "vss_out", "t", "mn", "vss", "m", "t_end")
DRAINS = ("mn", "m")
# the outer PMOS column keeps its Activ 0.18 um (pSD.c) inside the template's pSD
FIRST_COLUMN = pfal.PSD_ACTIV - template.PSD_X_EXTENSION + ACTIV_END

# NMOS rows in y. The VSS contact of the latch sits on the NMOS bottom and the T strap runs
# over it; the drains of the latch rise past the strap to contacts in the M_N band.
LOW_CONTACT = NMOS_BOTTOM + CONT_ACTIV
LATCH_VSS_TOP = LOW_CONTACT + CONT
T_STRAP = (LATCH_VSS_TOP + METAL1_SPACE, LATCH_VSS_TOP + METAL1_SPACE + CONT)
BAND = (T_STRAP[1] + METAL1_SPACE, T_STRAP[1] + METAL1_SPACE + CONT)
DRAIN_CONTACT = BAND[0] + ENDCAP
DRAIN_TOP = DRAIN_CONTACT + CONT + CONT_ACTIV
# a poly contact keeps Cnt.e from the Activ below it, and its pad Gat.d
PAD_ABOVE_ACTIV = max(CONT_POLY_ACTIV + CONT_HALF, POLY_ACTIV + PAD_HALF)
# input pads keep M1.b above the band, and pads that overlap in x keep Gat.b apart
LOWEST_PAD = BAND[1] + METAL1_SPACE + HEAD_HALF
PAD_STACK = 2 * PAD_HALF + GATE_SPACE
# P+ Activ keeps NW.c inside the template's NWell at the sides
PMOS_BOTTOM_AT_SIDES = template.NWELL_Y[0] + NWELL_SPACE
RUN_TOP = PMOS_TOP - CONT_ACTIV + ENDCAP


def widths(path=SIZING):
    """Widths in nm of the six keys of the [chosen] table of the sizing study, in the order of KEYS."""
    return pfal.widths(path, KEYS, GRID)


def finger(total, count):
    return int(round(total / count / GRID)) * GRID


def ceil_grid(value):
    return int(math.ceil(value / GRID)) * GRID


@dataclass
class Plan:
    latch_p: int
    latch_n: int
    write: int
    enable: int
    out_p: int
    out_n: int
    out_fingers: int  # of XMQP
    sites: int
    columns: dict  # name: x
    needed: int  # width before rounding up to whole sites

    @property
    def sizes(self):
        return (self.latch_p, self.latch_n, self.write, self.enable, self.out_p, self.out_n)

    @property
    def width(self):
        return self.sites * template.SITE_WIDTH

    def gate(self, left, right):
        """x of the gate line between two columns."""
        if left in DRAINS:
            return self.columns[left] + DRAIN_GATE
        if right in DRAINS:
            return self.columns[right] - DRAIN_GATE
        return (self.columns[left] + self.columns[right]) // 2

    @property
    def out_top(self):
        return NMOS_BOTTOM + self.out_n

    @property
    def enable_top(self):
        return NMOS_BOTTOM + self.enable

    @property
    def write_top(self):
        return NMOS_BOTTOM + self.write

    @property
    def latch_top(self):
        return NMOS_BOTTOM + self.latch_n

    @property
    def reference(self):
        """Highest NMOS Activ, under the raised NWell and pSD."""
        return max(self.out_top, self.enable_top, self.write_top, self.latch_top, DRAIN_TOP)

    @property
    def raised(self):
        """Bottom of the NWell and pSD between the template's edges at the sides."""
        return self.reference + NWELL_SPACE

    @property
    def out_contact_y(self):
        """M_N onto the output gate, over the Activ of XMQN and XME."""
        return max(BAND[0] + CONT_HALF + ENDCAP, max(self.out_top, self.enable_top) + PAD_ABOVE_ACTIV)

    @property
    def pad_y(self):
        """Row of the input pads."""
        return max(LOWEST_PAD, max(self.out_top, self.enable_top, self.write_top, DRAIN_TOP) + PAD_ABOVE_ACTIV)

    @property
    def fold_y(self):
        """The poly that joins the second finger of XMQP to the first, Gat.b above the EN pad."""
        return self.pad_y + PAD_HALF + GATE_SPACE + HALF_GATE

    @property
    def latch_n_contact_y(self):
        """M_N onto the gates of XMN1 and XMP1, in the band."""
        return DRAIN_CONTACT + CONT_HALF

    @property
    def latch_contact_y(self):
        """M onto the gates of XMN2 and XMP2, one pad higher."""
        return self.latch_n_contact_y + PAD_STACK

    @property
    def out_bottom(self):
        return PMOS_TOP - finger(self.out_p, self.out_fingers)

    @property
    def latch_bottom(self):
        return PMOS_TOP - self.latch_p

    def out_floor(self):
        """Least bottom of XMQP: NW.c at the side and from the raised NWell, and clear of the poly under it."""
        floor = max(PMOS_BOTTOM_AT_SIDES, self.raised + NWELL_SPACE,
                    max(self.out_contact_y, self.pad_y) + PAD_ABOVE_ACTIV)
        if self.out_fingers == 2:
            floor = max(floor, self.fold_y + HALF_GATE + POLY_ACTIV)
        return floor

    def latch_floor(self):
        """Least bottom of the latch PMOS: NW.c from the raised NWell, and clear of the M contact under it."""
        return max(self.raised + NWELL_SPACE, self.latch_contact_y + PAD_ABOVE_ACTIV)


def columns_of():
    """x of the diffusion columns, left to right."""
    found = {COLUMNS[0]: FIRST_COLUMN}
    for left, right in zip(COLUMNS, COLUMNS[1:]):
        found[right] = found[left] + (DRAIN_PITCH if left in DRAINS or right in DRAINS else PITCH)
    return found


def side_room(top, edge_y, space):
    """Least distance in x from the template's well edge at a side to an NMOS shape up to top, or None."""
    rise = edge_y - top
    if rise >= space:
        return None
    return ceil_grid(math.sqrt(space * space - max(rise, 0) ** 2))


def plan(latch_p, latch_n, write, enable, out_p, out_n):
    """Placement of the columns and the fingers of XMQP for the six widths, in nm.

    XMQP takes one finger over its own columns when it fits under the PMOS top, else two that
    reach over the column of T, with Q between them.
    """
    for key, value in zip(KEYS, (latch_p, latch_n, write, enable, out_p, out_n)):
        if value < SMALLEST_FINGER:
            raise LayoutError(f"{NAME}: {key} {draw.um(value)} um is below {draw.um(SMALLEST_FINGER)} um, "
                              f"the narrowest finger that holds a contact")
    columns = columns_of()
    chosen = None
    for fingers in (1, 2):
        candidate = Plan(latch_p, latch_n, write, enable, out_p, out_n, fingers, 1, columns, 0)
        if finger(out_p, fingers) >= SMALLEST_FINGER and candidate.out_bottom >= candidate.out_floor():
            chosen = candidate
            break
    if chosen is None:
        raise LayoutError(f"{NAME}: w_out_p {draw.um(out_p)} um fits in neither one nor two fingers under the PMOS")
    if chosen.latch_bottom < chosen.latch_floor():
        raise LayoutError(f"{NAME}: w_latch_p {draw.um(latch_p)} um leaves no room for the poly contacts under "
                          f"the latch PMOS")

    # XME keeps NW.d and pSD.j from the template's wells at the left side
    for room, edge in ((side_room(chosen.enable_top, template.NWELL_Y[0], NWELL_SPACE),
                        columns["vss_out"] - ACTIV_END),
                       (side_room(chosen.enable_top, template.PSD_PMOS_Y[0], PSD_GATE_SPACE),
                        chosen.gate("vss_out", "t") - HALF_GATE)):
        if room is not None and edge < template.WELL_SIDE + room:
            raise LayoutError(f"{NAME}: w_enable {draw.um(enable)} um brings XME too near the template's "
                              f"wells at the left side")

    # XMW2 at the right side, which may widen the cell
    right = columns["t_end"] + ACTIV_END
    needed = right + EDGE_ACTIV
    room = side_room(chosen.write_top, template.NWELL_Y[0], NWELL_SPACE)
    if room is not None:
        needed = max(needed, right + template.WELL_SIDE + room)
    room = side_room(chosen.write_top, template.PSD_PMOS_Y[0], PSD_GATE_SPACE)
    if room is not None:
        needed = max(needed, chosen.gate("m", "t_end") + HALF_GATE + template.WELL_SIDE + room)
    chosen.needed = needed
    chosen.sites = -(-needed // template.SITE_WIDTH)
    return chosen


class Drawing:
    def __init__(self, cell, chosen):
        self.cell = cell
        self.plan = chosen
        self.nets = {}

    def box(self, name, left, bottom, right, top):
        return draw.rect(self.cell, name, left, bottom, right, top)

    def metal(self, net, left, bottom, right, top):
        box = draw.rect(self.cell, "Metal1", left, bottom, right, top)
        self.nets.setdefault(net, []).append(box)
        return box

    def others(self, net):
        found = db.Region()
        for other, boxes in self.nets.items():
            if other != net:
                found.insert(boxes)
        return found.merged()

    def clear(self, net, box, others=None):
        """Whether box keeps M1.b from the metal of every other net."""
        if others is None:
            others = self.others(net)
        return (db.Region(box).sized(METAL1_SPACE - 1) & others).is_empty()

    def contact(self, x, y):
        self.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)

    def column(self, x, low, high):
        """Contacts at x from low upwards while they end below high; returns their centres."""
        centres = []
        bottom = low
        while bottom + CONT <= high:
            centres.append(bottom + CONT_HALF)
            self.contact(x, bottom + CONT_HALF)
            bottom += CONT_PITCH
        if not centres:
            raise LayoutError(f"{NAME}: no contact fits at x = {draw.um(x)} um between y = {draw.um(low)} "
                              f"and {draw.um(high)} um")
        return centres

    def column_down(self, net, x, low):
        """PMOS contacts at x from the top down, as long as their metal keeps M1.b from other nets and they start
        above low."""
        centres = []
        top = PMOS_TOP - CONT_ACTIV
        others = self.others(net)
        while top - CONT >= low:
            if not self.clear(net, db.Box(x - METAL1_HALF, top - CONT - ENDCAP, x + METAL1_HALF, top + ENDCAP), others):
                break
            centres.append(top - CONT_HALF)
            self.contact(x, top - CONT_HALF)
            top -= CONT_PITCH
        if not centres:
            raise LayoutError(f"{NAME}: no {net} contact fits at x = {draw.um(x)} um")
        return centres

    def supply(self, x, low):
        """VDD contacts of a PMOS column and their metal up to the rail."""
        centres = self.column_down("VDD", x, low)
        self.metal("VDD", x - METAL1_HALF, centres[-1] - CONT_HALF - ENDCAP, x + METAL1_HALF, template.VDD_RAIL[1])

    def pad(self, x, y):
        self.box("GatPoly", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
        self.contact(x, y)

    def check(self):
        """Fail on any two nets whose Metal1 touches or comes closer than M1.b."""
        for net in sorted(self.nets):
            own, others = db.Region(self.nets[net]).merged(), self.others(net)
            touching = own & others
            if not touching.is_empty():
                raise LayoutError(f"{NAME}: {net} touches another net at {draw.where(touching.bbox())}")
            close = own.separation_check(others, METAL1_SPACE)
            if not close.is_empty():
                raise LayoutError(f"{NAME}: {net} comes closer than {draw.um(METAL1_SPACE)} um to another net "
                                  f"at {draw.where(close.edges().bbox())}")


def activ(drawing):
    """Activ of both rows; beside a gate line that rises past its channel, Activ keeps Gat.d from it."""
    chosen, x = drawing.plan, drawing.plan.columns.get
    channels = [
        ("q", "vss_out", chosen.out_top),
        ("vss_out", "t", chosen.enable_top),
        ("t", "mn", chosen.write_top),
        ("mn", "vss", chosen.latch_top),
        ("vss", "m", chosen.latch_top),
        ("m", "t_end", chosen.write_top),
    ]
    nmos = db.Region()
    keepout = db.Region()
    reach = HALF_GATE + POLY_ACTIV
    for left, right, top in channels:
        nmos.insert(db.Box(x(left) - ACTIV_END, NMOS_BOTTOM, x(right) + ACTIV_END, top))
        gate = chosen.gate(left, right)
        keepout.insert(db.Box(gate - reach, top, gate + reach, PMOS_TOP))
    for name in DRAINS:
        nmos.insert(db.Box(x(name) - ACTIV_END, NMOS_BOTTOM, x(name) + ACTIV_END, DRAIN_TOP))
    drawing.cell.shapes(draw.layer(drawing.cell.layout(), "Activ")).insert((nmos - keepout).merged())

    last = "t" if chosen.out_fingers == 2 else "vss_out"
    drawing.box("Activ", x("q") - ACTIV_END, chosen.out_bottom, x(last) + ACTIV_END, PMOS_TOP)
    drawing.box("Activ", x("mn") - ACTIV_END, chosen.latch_bottom, x("m") + ACTIV_END, PMOS_TOP)


def gates(drawing):
    """Gate lines, the pads of the three inputs and the poly contacts of M and M_N; returns their x and y."""
    chosen, column = drawing.plan, drawing.plan.columns
    low = NMOS_BOTTOM - GATE_END
    high = PMOS_TOP + GATE_END
    out = chosen.gate("q", "vss_out")
    latch_m = chosen.gate("mn", "vss")
    latch_n = chosen.gate("vss", "m")
    for line in (out, latch_m, latch_n):
        drawing.box("GatPoly", line - HALF_GATE, low, line + HALF_GATE, high)
    drawing.pad(out, chosen.out_contact_y)

    # Each pad keeps Gat.b from the pad and line on its left and otherwise covers its own line.
    enable = chosen.gate("vss_out", "t")
    write = chosen.gate("t", "mn")
    write_n = chosen.gate("m", "t_end")
    over = PAD_HALF - HALF_GATE
    pads = {}
    pads["EN"] = max(out + PAD_STACK, enable - over)
    pads["D"] = max(pads["EN"] + PAD_STACK, enable + HALF_GATE + GATE_SPACE + PAD_HALF, write - over)
    pads["D_N"] = max(column["m"] + ACTIV_END + POLY_ACTIV + PAD_HALF, write_n - over)
    y = chosen.pad_y
    for net, line in (("EN", enable), ("D", write), ("D_N", write_n)):
        if abs(pads[net] - line) > over:
            raise LayoutError(f"{NAME}: no room for the {net} pad over its gate line at x = {draw.um(line)} um")
        drawing.box("GatPoly", line - HALF_GATE, low, line + HALF_GATE, y)
        drawing.pad(pads[net], y)
    if pads["D"] + METAL1_HALF + METAL1_SPACE > column["mn"] - METAL1_HALF:
        raise LayoutError(f"{NAME}: the D pad comes within M1.b of the drain of M_N")

    # second finger of XMQP
    if chosen.out_fingers == 2:
        fold = chosen.fold_y
        drawing.box("GatPoly", enable - HALF_GATE, fold - HALF_GATE, enable + HALF_GATE, high)
        drawing.box("GatPoly", out - HALF_GATE, fold - HALF_GATE, enable + HALF_GATE, fold + HALF_GATE)

    # gate contacts of the cross-coupled pair, M_N low and M high
    crossing = {
        "M_N": (latch_m + HALF_GATE + GATE_SPACE + PAD_HALF, chosen.latch_n_contact_y),
        "M": (column["mn"] + 2 * METAL1_HALF + METAL1_SPACE, chosen.latch_contact_y),
    }
    low_x, high_x = crossing["M_N"][0], crossing["M"][0]
    fits = (low_x + PAD_HALF + POLY_ACTIV <= column["m"] - ACTIV_END
            and low_x + METAL1_HALF + METAL1_SPACE <= column["m"] - METAL1_HALF
            and low_x + PAD_HALF >= latch_n - HALF_GATE
            and high_x + PAD_HALF + GATE_SPACE <= latch_n - HALF_GATE
            and high_x - PAD_HALF <= latch_m + HALF_GATE)
    if not fits:
        raise LayoutError(f"{NAME}: the gate contacts of the latch do not fit between its drains")
    for x, y in crossing.values():
        drawing.pad(x, y)
    return pads, crossing


def wiring(drawing, pads, crossing):
    """Diffusion contacts and Metal1 of every net; returns the pin boxes."""
    chosen, column = drawing.plan, drawing.plan.columns
    folded = chosen.out_fingers == 2
    for net, (bottom, top) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        drawing.nets.setdefault(net, []).append(db.Box(0, bottom, chosen.width, top))

    # VSS
    x = column["vss_out"]
    centres = drawing.column(x, LOW_CONTACT, min(min(chosen.out_top, chosen.enable_top) - CONT_ACTIV, T_STRAP[1]))
    drawing.metal("VSS", x - HEAD_HALF, template.VSS_RAIL[0], x + HEAD_HALF, centres[-1] + CONT_HALF)
    x = column["vss"]
    drawing.column(x, LOW_CONTACT, LATCH_VSS_TOP)
    drawing.metal("VSS", x - HEAD_HALF, template.VSS_RAIL[0], x + HEAD_HALF, LATCH_VSS_TOP)

    # T strap
    for name, tops in (("t", (chosen.enable_top, chosen.write_top)), ("t_end", (chosen.write_top,))):
        x = column[name]
        drawing.column(x, LOW_CONTACT, min(min(tops) - CONT_ACTIV, T_STRAP[1]))
        drawing.metal("T", x - METAL1_HALF, LOW_CONTACT - ENDCAP, x + METAL1_HALF, T_STRAP[1])
    drawing.metal("T", column["t"] - HEAD_HALF, T_STRAP[0], column["t_end"] + HEAD_HALF, T_STRAP[1])

    # M_N drain, band and run
    out_x, out_y = chosen.gate("q", "vss_out"), chosen.out_contact_y
    x = column["mn"]
    drawing.contact(x, DRAIN_CONTACT + CONT_HALF)
    cross_x, cross_y = crossing["M_N"]
    drawing.metal("M_N", out_x - METAL1_HALF, BAND[0], cross_x + METAL1_HALF, BAND[1])
    drawing.metal("M_N", out_x - METAL1_HALF, BAND[0], out_x + METAL1_HALF, out_y + CONT_HALF + ENDCAP)
    drawing.metal("M_N", cross_x - METAL1_HALF, BAND[0], cross_x + METAL1_HALF, cross_y + CONT_HALF + ENDCAP)
    drawing.metal("M_N", x - METAL1_HALF, BAND[0], x + METAL1_HALF, RUN_TOP)
    drawing.column(x, chosen.latch_bottom + CONT_ACTIV, PMOS_TOP - CONT_ACTIV)

    # M drain, run and crossing
    x = column["m"]
    drawing.contact(x, DRAIN_CONTACT + CONT_HALF)
    cross_x, cross_y = crossing["M"]
    drawing.metal("M", x - METAL1_HALF, BAND[0], x + METAL1_HALF, RUN_TOP)
    drawing.metal("M", cross_x - METAL1_HALF, cross_y - METAL1_HALF, x, cross_y + METAL1_HALF)
    drawing.metal("M", cross_x - METAL1_HALF, cross_y - CONT_HALF - ENDCAP, cross_x + METAL1_HALF,
                  cross_y + CONT_HALF + ENDCAP)
    drawing.column(x, chosen.latch_bottom + CONT_ACTIV, PMOS_TOP - CONT_ACTIV)

    drawing.supply(column["vss"], chosen.latch_bottom + CONT_ACTIV)

    # Q runs left of its column, M1.b clear of the M_N contact on the output gate, and widens
    # to hold a Via1 on the nearest track.
    q = column["q"]
    run_right = out_x - METAL1_HALF - METAL1_SPACE
    run_left = run_right - 2 * METAL1_HALF
    q_track = min(range(chosen.sites), key=lambda track: abs(finish.strip_x(track) - q))
    wide = (finish.strip_x(q_track) - VIA_SIDE, finish.strip_x(q_track) + VIA_SIDE)
    if wide[0] < run_left or wide[1] > q + METAL1_HALF:
        raise LayoutError(f"{NAME}: Q holds no Via1 on track {q_track}")
    centres = drawing.column(q, LOW_CONTACT, min(chosen.out_top - CONT_ACTIV, T_STRAP[1]))
    drawing.metal("Q", q - HEAD_HALF, LOW_CONTACT, q + HEAD_HALF, centres[-1] + CONT_HALF)
    drawing.metal("Q", run_left, LOW_CONTACT, run_right, chosen.pad_y if folded else RUN_TOP)

    # input pins
    y = chosen.pad_y
    pins = {net: [drawing.metal(net, x - METAL1_HALF, y - CONT_HALF - ENDCAP, x + METAL1_HALF,
                                y + CONT_HALF + ENDCAP)] for net, x in pads.items()}
    for net, boxes in stubs(drawing, pads, y, q_track).items():
        pins[net] += [drawing.metal(net, box.left, box.bottom, box.right, box.top) for box in boxes]

    if not folded:
        # XMQP in one finger
        centres = drawing.column_down("Q", q, chosen.out_bottom + CONT_ACTIV)
        bottom = min(centres[-1] - CONT_HALF - ENDCAP, RUN_TOP - 2 * VIA_REACH)
        pins["Q"] = [drawing.metal("Q", wide[0], bottom, q + METAL1_HALF, RUN_TOP)]
        drawing.supply(column["vss_out"], chosen.out_bottom + CONT_ACTIV)
    else:
        # Q sits between the two fingers of XMQP, so its run turns to them above the input stubs.
        middle = column["vss_out"]
        others = drawing.others("Q")
        for turn in range(chosen.pad_y, PMOS_TOP, GRID):
            landing = db.Box(wide[0], turn - 2 * VIA_REACH + CONT, q + METAL1_HALF, turn + CONT)
            across = db.Box(run_left, turn, middle + METAL1_HALF, turn + CONT)
            rise = db.Box(middle - METAL1_HALF, turn, middle + METAL1_HALF, RUN_TOP)
            if all(drawing.clear("Q", box, others) for box in (landing, across, rise)):
                break
        else:
            raise LayoutError(f"{NAME}: Q finds no way over the input stubs to the middle of XMQP")
        drawing.metal("Q", run_left, LOW_CONTACT, run_right, across.top)
        drawing.metal("Q", across.left, across.bottom, across.right, across.top)
        pins["Q"] = [drawing.metal("Q", landing.left, landing.bottom, landing.right, landing.top)]
        drawing.metal("Q", rise.left, rise.bottom, rise.right, rise.top)
        drawing.column_down("Q", middle, chosen.out_bottom + CONT_ACTIV)
        for name in ("q", "t"):
            drawing.supply(column[name], chosen.out_bottom + CONT_ACTIV)
    drawing.check()
    return pins


def landing(box, track):
    """Whether box holds a Via1 on the track with V1.c at its sides and V1.c1 at two opposite ends."""
    x = finish.strip_x(track)
    centre = box.center().y
    wide = db.Box(x - VIA_REACH, centre - VIA_SIDE, x + VIA_REACH, centre + VIA_SIDE)
    tall = db.Box(x - VIA_SIDE, centre - VIA_REACH, x + VIA_SIDE, centre + VIA_REACH)
    return wide.inside(box) or tall.inside(box)


def close(box, other):
    """Whether two boxes come closer than M1.b."""
    return box.enlarged(METAL1_SPACE - 1, METAL1_SPACE - 1).overlaps(other)


def candidates(drawing, net, x, y, track):
    """(riser, run) from the pad at (x, y) to a Via1 on the track, at every height where both keep
    M1.b from the other nets, lowest first."""
    chosen = drawing.plan
    centre = finish.strip_x(track)
    left, right = min(centre - VIA_REACH, x - METAL1_HALF), max(centre + VIA_REACH, x + METAL1_HALF)
    if left < EDGE_METAL1 or right > chosen.width - EDGE_METAL1:
        return []
    others = drawing.others(net)
    found = []
    for bottom in range(y - VIA_SIDE, PMOS_TOP, GRID):
        top = bottom + 2 * VIA_SIDE
        boxes = (db.Box(x - METAL1_HALF, y, x + METAL1_HALF, top), db.Box(left, bottom, right, top))
        if all(drawing.clear(net, box, others) for box in boxes):
            found.append(boxes)
    return found


def stubs(drawing, pads, y, taken):
    """Stubs from the input pads to three free tracks, the choice whose highest stub is lowest.

    Each pad tries its three nearest tracks, and the stubs are laid in every order of the pads,
    each at its lowest height clear of those laid before it.
    """
    chosen = drawing.plan
    free = [track for track in range(chosen.sites) if track != taken]
    near = {net: sorted(free, key=lambda track: abs(finish.strip_x(track) - x))[:3] for net, x in pads.items()}
    options = {(net, track): candidates(drawing, net, pads[net], y, track) for net in pads for track in near[net]}
    best = None
    for order in itertools.permutations(sorted(pads)):
        for tracks in itertools.product(*(near[net] for net in order)):
            if len(set(tracks)) < len(tracks):
                continue
            laid, found = [], {}
            for net, track in zip(order, tracks):
                boxes = next((boxes for boxes in options[net, track]
                              if not any(close(box, other) for box in boxes for other in laid)), None)
                if boxes is None:
                    break
                found[net] = boxes
                laid += boxes
            else:
                height = max(box.top for box in laid)
                reach = sum(abs(finish.strip_x(track) - pads[net]) for net, track in zip(order, tracks))
                if best is None or (height, reach) < best[0]:
                    best = ((height, reach), found)
    if best is None:
        raise LayoutError(f"{NAME}: the input pads reach no three free Metal2 tracks in {chosen.sites} sites")
    return best[1]


def wells(cell, chosen):
    """Raise NWell and pSD over the NMOS between the template's edges at the sides (NW.d, pSD.j)."""
    box = db.Box(template.WELL_SIDE, template.NWELL_Y[0] - 50, chosen.width - template.WELL_SIDE, chosen.raised)
    for name in ("NWell", "pSD"):
        draw.replace(cell, name, draw.region(cell, name) - db.Region(box))


def build(sizes=None):
    chosen = plan(*(sizes or widths()))
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    cell = layout.create_cell(NAME)
    drawing = Drawing(cell, chosen)
    activ(drawing)
    pads, crossing = gates(drawing)
    pins = wiring(drawing, pads, crossing)
    finish.finish(cell, chosen.sites, None, pins, [])
    wells(cell, chosen)
    return layout, cell


def report(chosen):
    """The plan of the drawing, in um."""
    area = chosen.width * template.ROW_HEIGHT * template.DBU_UM ** 2
    sizes = ", ".join(f"{key} {draw.um(size)}" for key, size in zip(KEYS, chosen.sizes))
    columns = " ".join(f"{name} {draw.um(x)}" for name, x in chosen.columns.items())
    fingers = "one finger" if chosen.out_fingers == 1 else f"two fingers of {draw.um(finger(chosen.out_p, 2))} um"
    return "\n".join([
        f"{NAME}: {sizes} um",
        f"XMQP in {fingers}, every other device in one",
        f"width: {chosen.sites} sites, {draw.um(chosen.width)} um, area {area:.2f} um2 "
        f"({draw.um(chosen.needed)} um needed)",
        f"NMOS columns (x, um): {columns}",
        f"input pads at y = {draw.um(chosen.pad_y)} um, NWell and pSD raised to y = {draw.um(chosen.raised)} um",
    ])


if __name__ == "__main__":
    pfal.main(sys.argv, build, lambda: report(plan(*widths())))
