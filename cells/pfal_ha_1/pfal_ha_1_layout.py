"""Layout of pfal_ha_1, drawn with klayout.db in nm at the widths chosen by the sizing study."""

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

NAME = "pfal_ha_1"
SIZING = pfal.sizing(NAME)
KEYS = ("w_series", "w_parallel", "w_latch_n", "w_latch_p", "w_discharge")
GRID = pfal.GRID

CONT = pfal.CONT
CONT_SPACE = pfal.CONT_SPACE
HALF_CONT = pfal.CONT_HALF
CONT_ACTIV = pfal.CONT_ACTIV
CONT_POLY = 70  # Cnt.d
GATE_END = pfal.GATE_END
POLY_SPACE = pfal.GATE_SPACE
POLY_ACTIV = pfal.POLY_SPACE_ACTIV
GATE_LENGTH = pfal.GATE_LENGTH
PAD = CONT + 2 * CONT_POLY
HALF_PAD = PAD // 2
HALF_GATE = pfal.HALF_GATE
ENDCAP = pfal.ENDCAP
METAL1_SPACE = pfal.METAL1_SPACE
VIA_HALF = finish.VIA1_SIZE // 2
VIA_REACH = VIA_HALF + finish.VIA1_ENDCAP
METAL2_HALF = 100  # Mn.a
METAL2_END = 50  # Mn.c1
NWELL_SPACE = pfal.NWELL_SPACE
PSD_GATE = pfal.PSD_GATE_SPACE
# from the Activ under a gate to the next poly of another net: the endcap of Gat.c and Gat.b
END_CLEAR = GATE_END + POLY_SPACE

# Every device lies on its side: its gate is a horizontal poly line across an Activ
# island, and its width is the island's width in x. The series pairs of the XOR and
# the AND are stacks PC, gate, midpoint, gate, output whose midpoint is one plain
# diffusion. Rows in y, for the stacks:
ACTIV = (370, 2310)
ROW0 = 440  # PC contacts under the bottom bus
GATE1 = (710, 840)
GATE2 = (1020, 1150)
ROW2 = 1260  # output contacts
GATE3 = (1530, 1660)
GATE4 = (1840, 1970)
ROW4 = 2080  # PC contacts under the top bus
BOTTOM_BUS = pfal.NMOS_BUS
OUTPUT = (1260, 1470)
TOP_BUS = (2080, 2290)
# Metal1 tracks over the undrawn midpoints and above the top bus
TRACK1 = (850, 1060)
TRACK3 = (1650, 1860)
TRACK5 = (2470, 2680)
TRACK6 = (3020, 3230)
# the parallel pair: two islands whose CO_N rows are joined over the gap between them
LOWER_ACTIV = (370, 1180)
LOWER_ROW = 950
LOWER_STRAP = (950, 1160)
UPPER_ACTIV = (1500, 2310)
UPPER_ROW = 1570
# B crosses the pair in poly between its two islands
CHANNEL = (1285, 1415)

# Discharge devices lie on their side too, each pair on an island of its own over the VSS
# rail: VSS, the B or B_N gate, the midpoint, the A or A_N gate, then the output. Those of
# the inner outputs S and CO_N end on the output row of the stacks. Those of S_N and CO rise
# under the top bus to a row above it and on to TRACK6; the top bus narrows to one contact
# over them, so that their Activ still keeps NW.d from the NWell at WELL_HIGH. Each island
# rises on its own: a rise of more than 1 um beside the narrow bus would need M1.e.
SHORT_ACTIV = (370, ROW2 + CONT + CONT_ACTIV)
TALL_ROW = TOP_BUS[0] + CONT + METAL1_SPACE
TALL_ACTIV = (370, TALL_ROW + CONT + CONT_ACTIV)
NARROW_BUS = (TOP_BUS[0], TOP_BUS[0] + CONT)
# gates of the single discharge devices of CO, at the middle of the track of their input
CO_GATE_A_N = (sum(TRACK3) // 2 - HALF_GATE, sum(TRACK3) // 2 + HALF_GATE)
CO_GATE_B_N = (sum(TRACK1) // 2 - HALF_GATE, sum(TRACK1) // 2 + HALF_GATE)

# Latch: two NMOS islands side by side over the VSS rail and one PMOS island that
# stacks both PFETs on a shared PC row. Its own rows in y:
LATCH_ACTIV_N = (370, 1180)
LATCH_ROW_N = (440, 950)  # VSS, output
LATCH_GATE_N = (710, 840)
CROSS_LOW = (1290, 1450)
CROSS_HIGH = (1630, 1790)
LATCH_ACTIV_P = (1930, 3250)
LATCH_ROW_P = (2000, 2510, 3020)  # inner output, PC, outer output
LATCH_GATE_P = ((2270, 2400), (2780, 2910))
# N+ Activ keeps NW.d below the lowered NWell, which keeps NW.c below the PMOS
WELL_LOW = 1590
# The kit's deck derives nBuLay from NWell thicker than 2.99 um, here the NWell of two rows
# that meet. NWell over the stacks starts high enough that it never takes part: with less, a
# latch facing the stacks of the next row leaves two pieces offset in y, less than NBL.b apart.
WELL_HIGH = 3000

# latch offsets from the cell side, in x; metal keeps half of M1.b from the side
OUTER_RUN = (90, 250)
OUTER_NMOS = 350
PMOS_LEFT = 690  # NW.c and pSD.c from the template's well step 0.38 um in from the side
POLY_PAD_X = (320, 620)
# the PMOS straps start clear of the outer gate contact
PMOS_STRAP = 780

# Narrowest devices: a contact with the Activ enclosure of Cnt.c, or one kept clear of
# another net's metal at one end of its row
SMALLEST = {"w_series": CONT + 3 * CONT_ACTIV, "w_parallel": CONT + 3 * CONT_ACTIV,
            "w_latch_n": CONT + 2 * CONT_ACTIV, "w_latch_p": PMOS_STRAP + ENDCAP + CONT + CONT_ACTIV - PMOS_LEFT,
            "w_discharge": CONT + 2 * CONT_ACTIV}

# stack gaps, from the Activ of the column on the left to the next one
GAP_XOR = 1210  # B_N pad, then the B jog
GAP_AND = 510  # B_N contact of X2, run down to TRACK1
# B rises right of the AND into the channel, a pad's width clear of the B_N pad of the pair
GAP_PAIR = POLY_ACTIV + GATE_LENGTH + POLY_SPACE + PAD + POLY_ACTIV
# B's poly bar between X1 and X2, from the right side of X1, M1.b past the B_N pad
B_JOG = (550, 850)
# The pads right of the pair keep M1.b from the CO_N link at its side. The channel drops
# beyond them to the lower gate of D5.
PAIR_PAD = ENDCAP - CONT_ACTIV + METAL1_SPACE + HALF_CONT + ENDCAP

# Discharge gaps, from the Activ on the left to the next one. On the left:
# D3 to D2: the riser of their shared B_N gate up to TRACK3, clear of both A gate endcaps
GAP_D3_D2 = 2 * END_CLEAR + GATE_LENGTH
# D2 to D1: the A_N drop onto D2, then the TRACK1 pad of the A gate of D1
GAP_D2_D1 = POLY_ACTIV + GATE_LENGTH + POLY_SPACE + PAD + END_CLEAR
# D1 to D4: the B drop from GATE3 onto D1
GAP_D1_D4 = END_CLEAR + GATE_LENGTH + POLY_ACTIV
# D4 to X1: the TRACK1 pad of A at the end of its line, clear of the B_N gate of X1
GAP_D4_X1 = END_CLEAR + PAD + POLY_ACTIV
# On the right: the pair's pads and the drop of B, then D5; the A riser; the pads of D9 and D10
GAP_P_D5 = PAIR_PAD + HALF_PAD + POLY_SPACE + GATE_LENGTH + END_CLEAR
GAP_D5_D9 = POLY_ACTIV + GATE_LENGTH + END_CLEAR
GAP_D9_D10 = POLY_ACTIV + PAD + POLY_ACTIV


def widths(path=SIZING):
    """(series, parallel, latch NMOS, latch PMOS, discharge) widths in nm from [chosen] of the sizing study."""
    return pfal.widths(path, KEYS, GRID)


@dataclass
class Latch:
    """x of a latch, measured inward from its side of the cell."""
    latch_n: int
    latch_p: int

    @property
    def outer_right(self):
        return OUTER_NMOS + self.latch_n

    @property
    def low_pad(self):
        return self.outer_right + 220

    @property
    def high_pad(self):
        return self.outer_right + 700

    @property
    def inner_left(self):
        return self.outer_right + 920

    @property
    def inner_right(self):
        return self.inner_left + self.latch_n

    @property
    def pmos_right(self):
        return PMOS_LEFT + self.latch_p

    @property
    def gate_drop(self):
        drop = self.pmos_right + GATE_END + POLY_SPACE + HALF_PAD
        # its pad sits just above the pad of the outer NMOS gate; Gat.b keeps them apart
        clear = PAD + POLY_SPACE - 10
        if abs(drop - self.low_pad) < clear:
            drop = self.low_pad + clear
        return drop

    @property
    def inner_run(self):
        return self.inner_left + 100, self.inner_left + 260

    @property
    def strap_end(self):
        return max(self.gate_drop + HALF_CONT + ENDCAP, self.inner_run[1])

    @property
    def jog(self):
        return self.strap_end + METAL1_SPACE + HALF_CONT

    @property
    def reach(self):
        """Least x, from the side, of a tall discharge island next to the latch, whose gates end
        at least END_CLEAR from the latch's inner gate."""
        return max(self.pmos_right + 2 * NWELL_SPACE,
                   self.jog + HALF_CONT + METAL1_SPACE + ENDCAP - CONT_ACTIV,
                   self.gate_drop + HALF_PAD + POLY_ACTIV,
                   self.inner_right + GATE_END + END_CLEAR)


@dataclass
class Plan:
    series: int
    parallel: int
    latch_n: int
    latch_p: int
    discharge: int
    sites: int
    columns: dict  # name: (left, right), from the left side
    sum_latch: Latch
    carry_latch: Latch
    needed: int

    @property
    def width(self):
        return self.sites * template.SITE_WIDTH


def plan(series, parallel, latch_n, latch_p, discharge):
    """Placement of the stacks, the discharge islands and the latches for the five widths, in nm."""
    for name, value in zip(KEYS, (series, parallel, latch_n, latch_p, discharge)):
        if value < SMALLEST[name]:
            raise LayoutError(f"{NAME}: {name} {draw.um(value)} um is below {draw.um(SMALLEST[name])} um, "
                              f"the narrowest device that holds its contacts")
    sum_latch = Latch(latch_n, latch_p)
    carry_latch = Latch(latch_n, latch_p)
    # the A pad left of D3 keeps END_CLEAR from the latch's inner gate and from D3's own
    left = max(sum_latch.reach, sum_latch.inner_right + END_CLEAR + PAD + END_CLEAR)
    columns = {}
    for name, width, gap in (("D3", discharge, GAP_D3_D2), ("D2", discharge, GAP_D2_D1),
                             ("D1", discharge, GAP_D1_D4), ("D4", discharge, GAP_D4_X1),
                             ("X1", series, GAP_XOR), ("X2", series, GAP_AND), ("AND", series, GAP_PAIR),
                             ("P", parallel, GAP_P_D5), ("D5", discharge, GAP_D5_D9),
                             ("D9", discharge, GAP_D9_D10), ("D10", discharge, 0)):
        columns[name] = (left, left + width)
        left += width + gap
    needed = columns["D10"][1] + carry_latch.reach
    sites = -(-needed // template.SITE_WIDTH)
    return Plan(series, parallel, latch_n, latch_p, discharge, sites, columns, sum_latch, carry_latch, needed)


class Drawing:
    def __init__(self, cell, plan):
        self.cell = cell
        self.plan = plan

    def box(self, name, left, bottom, right, top):
        return draw.rect(self.cell, name, left, bottom, right, top)

    def metal(self, net, left, bottom, right, top):
        # the net names the run for the reader; LVS finds the nets from the drawing
        return draw.rect(self.cell, "Metal1", left, bottom, right, top)

    def poly(self, left, bottom, right, top):
        return draw.rect(self.cell, "GatPoly", left, bottom, right, top)

    def row(self, left, right, bottom):
        """Contacts from left to right at the least pitch, centred on the grid, with their bottom at bottom."""
        count = (right - left + CONT_SPACE) // (CONT + CONT_SPACE)
        if count < 1:
            raise LayoutError(f"{NAME}: no contact fits from x = {draw.um(left)} to {draw.um(right)} um")
        start = left + (right - left - count * CONT - (count - 1) * CONT_SPACE) // (2 * GRID) * GRID
        for index in range(count):
            x = start + index * (CONT + CONT_SPACE)
            self.box("Cont", x, bottom, x + CONT, bottom + CONT)

    def contact(self, x, y):
        self.box("Cont", x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT)

    def pad(self, x, y):
        self.box("GatPoly", x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD)
        self.contact(x, y)

    def via(self, x, y):
        self.box("Via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def jumper(self, x, low, high):
        """A Metal2 run on a track between Via1 at y = low and y = high."""
        self.via(x, low)
        self.via(x, high)
        self.box("Metal2", x - METAL2_HALF, low - VIA_HALF - METAL2_END, x + METAL2_HALF,
                 high + VIA_HALF + METAL2_END)


class Side:
    """Latch drawing in coordinates measured inward from one side of the cell."""

    def __init__(self, drawing, latch, mirrored):
        self.drawing = drawing
        self.latch = latch
        self.mirrored = mirrored
        self.width = drawing.plan.width

    def x(self, value):
        return self.width - value if self.mirrored else value

    def span(self, low, high):
        return (self.width - high, self.width - low) if self.mirrored else (low, high)

    def box(self, name, low, bottom, high, top):
        left, right = self.span(low, high)
        return self.drawing.box(name, left, bottom, right, top)

    def metal(self, net, low, bottom, high, top):
        left, right = self.span(low, high)
        return self.drawing.metal(net, left, bottom, right, top)

    def row(self, low, high, bottom):
        self.drawing.row(*self.span(low, high), bottom)

    def pad(self, x, y):
        self.drawing.pad(self.x(x), y)


def latch(side, outer, inner):
    """Cross-coupled latch whose outer output rises at the side to TRACK6 and whose inner output
    leaves at OUTPUT height towards the stacks."""
    latch = side.latch

    # NMOS: VSS row on the rail, gate, output row
    for low, high in ((OUTER_NMOS, latch.outer_right), (latch.inner_left, latch.inner_right)):
        side.box("Activ", low, LATCH_ACTIV_N[0], high, LATCH_ACTIV_N[1])
        side.row(low + CONT_ACTIV, high - CONT_ACTIV, LATCH_ROW_N[0])
        side.metal("VSS", low + CONT_ACTIV - ENDCAP, 0, high - CONT_ACTIV + ENDCAP, LATCH_ROW_N[0] + CONT)
        side.row(low + CONT_ACTIV, high - CONT_ACTIV, LATCH_ROW_N[1])
    side.metal(outer, OUTER_RUN[0], LATCH_ROW_N[1], latch.outer_right - CONT_ACTIV + ENDCAP, LATCH_ROW_N[1] + CONT)
    side.metal(inner, latch.inner_left + CONT_ACTIV - ENDCAP, LATCH_ROW_N[1],
               latch.inner_right - CONT_ACTIV + ENDCAP, LATCH_ROW_N[1] + CONT)

    # NMOS gates: each runs into the gap between the islands and up to its cross contact
    bottom, top = LATCH_GATE_N
    side.box("GatPoly", OUTER_NMOS - GATE_END, bottom, latch.low_pad + HALF_GATE, top)
    side.box("GatPoly", latch.low_pad - HALF_GATE, bottom, latch.low_pad + HALF_GATE, sum(CROSS_HIGH) // 2)
    side.pad(latch.low_pad, sum(CROSS_HIGH) // 2)
    side.box("GatPoly", latch.high_pad - HALF_GATE, bottom, latch.inner_right + GATE_END, top)
    side.box("GatPoly", latch.high_pad - HALF_GATE, bottom, latch.high_pad + HALF_GATE, sum(CROSS_LOW) // 2)
    side.pad(latch.high_pad, sum(CROSS_LOW) // 2)

    # outer output: run at the side from the NMOS to TRACK6, low crossing to the inner gate
    side.metal(outer, OUTER_RUN[0], LATCH_ROW_N[1], OUTER_RUN[1], TRACK6[1])
    side.metal(outer, OUTER_RUN[0], CROSS_LOW[0], latch.high_pad + HALF_CONT + ENDCAP, CROSS_LOW[1])
    # inner output: run from the NMOS row to the PMOS row, high crossing to the outer gate
    run = latch.inner_run
    side.metal(inner, run[0], LATCH_ROW_N[1], run[1], LATCH_ROW_P[0] + CONT)
    side.metal(inner, latch.low_pad - HALF_CONT - ENDCAP, CROSS_HIGH[0], run[1], CROSS_HIGH[1])
    side.metal(inner, run[0], LATCH_ROW_N[1], latch.inner_right - CONT_ACTIV + ENDCAP, OUTPUT[1])

    # PMOS: inner output, gate of the outer net, PC, gate of the inner net, outer output
    pmos = (PMOS_LEFT, latch.pmos_right)
    side.box("Activ", pmos[0], LATCH_ACTIV_P[0], pmos[1], LATCH_ACTIV_P[1])
    low, high = PMOS_STRAP + ENDCAP, pmos[1] - CONT_ACTIV
    inner_row, pc_row, outer_row = LATCH_ROW_P
    side.row(low, high, inner_row)
    side.metal(inner, PMOS_STRAP, inner_row, latch.strap_end, inner_row + CONT)
    side.row(low, high, pc_row)
    side.metal("PC", PMOS_STRAP, pc_row, latch.jog + HALF_CONT, pc_row + CONT)
    side.row(low, high, outer_row)
    side.metal(outer, OUTER_RUN[0], TRACK6[0], pmos[1] - CONT_ACTIV + ENDCAP, TRACK6[1])

    # the lower PFET gate takes its contact at the side, on the outer run
    bottom, top = LATCH_GATE_P[0]
    middle = (bottom + top) // 2
    side.box("GatPoly", POLY_PAD_X[0], bottom, pmos[1] + GATE_END, top)
    side.pad((POLY_PAD_X[0] + POLY_PAD_X[1]) // 2, middle)
    side.metal(outer, OUTER_RUN[0], middle - HALF_CONT, POLY_PAD_X[1] - CONT_POLY + ENDCAP, middle + HALF_CONT)
    # the upper PFET gate drops beside the PMOS onto the inner output's row
    bottom, top = LATCH_GATE_P[1]
    drop = latch.gate_drop
    side.box("GatPoly", pmos[0] - GATE_END, bottom, drop + HALF_GATE, top)
    landing = inner_row + HALF_CONT
    side.box("GatPoly", drop - HALF_GATE, landing, drop + HALF_GATE, top)
    side.pad(drop, landing)

    # PC goes down at the jog to the top bus of the stacks
    side.metal("PC", latch.jog - HALF_CONT, TOP_BUS[0], latch.jog + HALF_CONT, pc_row + CONT)


def stack(drawing, left, right, rows):
    """An island from ACTIV[0] to ACTIV[1] with contact rows (bottom, low, high) over it."""
    drawing.box("Activ", left, ACTIV[0], right, ACTIV[1])
    for bottom, low, high in rows:
        drawing.row(left + low, right - high, bottom)


def island(drawing, left, right, activ, rows):
    """A discharge island with its VSS row dropping to the rail and contact rows at the heights in rows."""
    drawing.box("Activ", left, activ[0], right, activ[1])
    drawing.row(left + CONT_ACTIV, right - CONT_ACTIV, ROW0)
    drawing.metal("VSS", left + CONT_ACTIV - ENDCAP, 0, right - CONT_ACTIV + ENDCAP, ROW0 + CONT)
    for bottom in rows:
        drawing.row(left + CONT_ACTIV, right - CONT_ACTIV, bottom)


def rise(drawing, net, left, right):
    """Metal1 from the top row of tall discharge islands up to the outer output on TRACK6."""
    return drawing.metal(net, left + CONT_ACTIV - ENDCAP, TALL_ROW, right - CONT_ACTIV + ENDCAP, TRACK6[1])


def stacks(drawing):
    """The XOR, the AND, the parallel pair and the discharge islands, with their inputs; returns the
    bottom PC bus, the pin runs, the A runs that a jumper joins and the rises of the tall islands."""
    plan = drawing.plan
    columns = plan.columns
    x1, x2, carry, pair = (columns[name] for name in ("X1", "X2", "AND", "P"))
    edge = CONT_ACTIV

    # X1 and X2: PC, A, midpoint, B or B_N, output, B_N or B, midpoint, A_N, PC
    runs = {}
    for (left, right), net in ((x1, "S"), (x2, "S_N")):
        stack(drawing, left, right, ((ROW0, edge, edge), (ROW2, edge, 2 * edge), (ROW4, edge, edge)))
        runs[net] = drawing.metal(net, left + edge - ENDCAP, OUTPUT[0], right - 2 * edge + ENDCAP, OUTPUT[1])
    # AND: PC, A, midpoint, B, CO
    left, right = carry
    drawing.box("Activ", left, ACTIV[0], right, ROW2 + CONT + CONT_ACTIV)
    drawing.row(left + edge, right - edge, ROW0)
    drawing.row(left + edge, right - edge, ROW2)
    runs["CO"] = drawing.metal("CO", left + edge - ENDCAP, OUTPUT[0], right - edge + ENDCAP, OUTPUT[1])
    # parallel pair: PC, B_N, CO_N below and CO_N, A_N, PC above
    left, right = pair
    drawing.box("Activ", left, LOWER_ACTIV[0], right, LOWER_ACTIV[1])
    drawing.box("Activ", left, UPPER_ACTIV[0], right, UPPER_ACTIV[1])
    drawing.row(left + edge, right - edge, ROW0)
    drawing.row(left + 2 * edge, right - edge, LOWER_ROW)
    drawing.row(left + edge, right - edge, UPPER_ROW)
    drawing.row(left + edge, right - edge, ROW4)
    runs["CO_N"] = drawing.metal("CO_N", left + 2 * edge - ENDCAP, LOWER_STRAP[0], right - edge + ENDCAP,
                                 LOWER_STRAP[1])
    drawing.metal("CO_N", left + edge - ENDCAP, UPPER_ROW, right - edge + ENDCAP, UPPER_ROW + CONT)
    drawing.metal("CO_N", right - 2 * edge - 40, LOWER_STRAP[0], right - edge + ENDCAP, UPPER_ROW + CONT)

    bottom = drawing.metal("PC", x1[0] + edge - ENDCAP, BOTTOM_BUS[0], pair[1] - edge + ENDCAP, BOTTOM_BUS[1])

    # discharge islands of the sum: D3 and D4 rise to S_N, D2 and D1 end on the S row
    d3, d2, d1, d4 = (columns[name] for name in ("D3", "D2", "D1", "D4"))
    island(drawing, *d3, TALL_ACTIV, (TALL_ROW,))
    island(drawing, *d2, SHORT_ACTIV, (ROW2,))
    island(drawing, *d1, SHORT_ACTIV, (ROW2,))
    island(drawing, *d4, TALL_ACTIV, (TALL_ROW,))
    rises = [rise(drawing, "S_N", *d3), rise(drawing, "S_N", *d4)]

    # A: one line over X1, X2 and the AND, from a pad on TRACK1 left of X1, which carries A
    # over the discharge islands to the pads of the A gates of D1 and D3
    track1_y = sum(TRACK1) // 2
    a_pad = x1[0] - END_CLEAR - HALF_PAD
    drawing.poly(a_pad, GATE1[0], carry[1] + GATE_END, GATE1[1])
    drawing.pad(a_pad, track1_y)
    d1_pad = d1[0] - END_CLEAR - HALF_PAD
    drawing.pad(d1_pad, track1_y)
    drawing.poly(d1_pad, GATE2[0], d1[1] + GATE_END, GATE2[1])
    d3_pad = d3[0] - END_CLEAR - HALF_PAD
    drawing.pad(d3_pad, track1_y)
    drawing.poly(d3_pad, GATE2[0], d3[1] + GATE_END, GATE2[1])
    a_low = drawing.metal("A", d3_pad - HALF_CONT - ENDCAP, TRACK1[0], x1[1] - 2 * edge - METAL1_SPACE,
                          TRACK1[1])

    # B_N of D3 and D2: one line across both and the gap, rising between them to TRACK3
    drawing.poly(d3[0] - GATE_END, GATE1[0], d2[1] + GATE_END, GATE1[1])
    riser = d3[1] + END_CLEAR + HALF_GATE
    track3_y = sum(TRACK3) // 2
    drawing.poly(riser - HALF_GATE, GATE1[0], riser + HALF_GATE, track3_y)
    drawing.pad(riser, track3_y)

    # A_N: one line from D2 over D1, D4, X1, X2, over the AND and on through the pair
    a_n_drop = d2[1] + POLY_ACTIV + HALF_GATE
    pair_pad = pair[1] + PAIR_PAD
    drawing.poly(d2[0] - GATE_END, GATE2[0], a_n_drop + HALF_GATE, GATE2[1])
    drawing.poly(a_n_drop - HALF_GATE, GATE2[0], a_n_drop + HALF_GATE, GATE4[1])
    drawing.poly(a_n_drop - HALF_GATE, GATE4[0], pair_pad, GATE4[1])
    middle = (carry[0] + carry[1]) // (2 * GRID) * GRID
    drawing.box("GatPoly", middle - HALF_PAD, track3_y - HALF_PAD, middle + HALF_PAD, GATE4[1])
    drawing.contact(middle, track3_y)
    runs["A_N"] = drawing.metal("A_N", carry[0] + 100, TRACK3[0], carry[1] - 100, TRACK3[1])

    # B of D1 drops from X1's upper line, which continues through D4 as its B gate
    b_drop = d1[1] + END_CLEAR + HALF_GATE
    drawing.poly(d1[0] - GATE_END, GATE1[0], b_drop + HALF_GATE, GATE1[1])
    drawing.poly(b_drop - HALF_GATE, GATE1[0], b_drop + HALF_GATE, GATE3[1])

    # B_N of X1 ends right of it on a pad, whose run rises to TRACK3 and carries B_N back over
    # X1 to the riser between D3 and D2
    drawing.box("GatPoly", x1[0] - GATE_END, GATE2[0], x1[1] + POLY_ACTIV + PAD, GATE2[1])
    pad_x = x1[1] + POLY_ACTIV + HALF_PAD
    drawing.pad(pad_x, GATE2[0] + HALF_PAD)
    drawing.metal("B_N", pad_x - HALF_CONT - ENDCAP, TRACK1[0], pad_x + HALF_CONT + ENDCAP, TRACK3[1])
    drawing.metal("B_N", riser - HALF_CONT - ENDCAP, TRACK3[0], pad_x + HALF_CONT + ENDCAP, TRACK3[1])

    # B: X1's upper line jogs down between the columns to X2's lower one and on over the AND
    jog = (x1[1] + B_JOG[0], x1[1] + B_JOG[1])
    drawing.box("GatPoly", b_drop - HALF_GATE, GATE3[0], jog[1], GATE3[1])
    drawing.box("GatPoly", jog[0], GATE2[0], jog[1], GATE3[1])
    jog_x = (jog[0] + jog[1]) // 2
    drawing.contact(jog_x, sum(OUTPUT) // 2)
    drawing.metal("B", jog_x - HALF_CONT - ENDCAP, sum(OUTPUT) // 2 - HALF_CONT, jog_x + HALF_CONT + ENDCAP,
                  TRACK3[1])
    runs["B"] = drawing.metal("B", jog_x - HALF_CONT - ENDCAP, TRACK3[0], x2[1] - 90, TRACK3[1])

    # B_N of X2 ends right of it on a pad, and a run takes it down to TRACK1
    drawing.box("GatPoly", x2[0] - GATE_END, GATE3[0], x2[1] + POLY_ACTIV + PAD, GATE3[1])
    pad_x = x2[1] + POLY_ACTIV + HALF_PAD
    drawing.box("GatPoly", pad_x - HALF_PAD, GATE3[1] - PAD, pad_x + HALF_PAD, GATE3[1])
    drawing.contact(pad_x, GATE3[1] - HALF_PAD)
    drawing.metal("B_N", pad_x - HALF_CONT - ENDCAP, TRACK1[0], pad_x + HALF_CONT + ENDCAP,
                  GATE3[1] - HALF_PAD + HALF_CONT)

    # B_N of the pair: from a pad left of it on TRACK1 to a pad right of it, whose TRACK1 run
    # carries B_N on to D10
    pad_x = pair[0] - POLY_ACTIV - HALF_PAD
    drawing.box("GatPoly", pad_x - HALF_PAD, GATE1[0], pair_pad, GATE1[1])
    drawing.pad(pad_x, track1_y)
    runs["B_N"] = drawing.metal("B_N", x1[1] + POLY_ACTIV + HALF_PAD - HALF_CONT - ENDCAP, TRACK1[0],
                                pad_x + HALF_CONT + ENDCAP, TRACK1[1])
    drawing.pad(pair_pad, track1_y)
    drawing.pad(pair_pad, track3_y)

    # discharge islands of the carry: D5 ends on the CO_N run, D9 and D10 rise to CO
    d5, d9, d10 = (columns[name] for name in ("D5", "D9", "D10"))
    island(drawing, *d5, SHORT_ACTIV, (ROW2,))
    island(drawing, *d9, TALL_ACTIV, (TALL_ROW,))
    island(drawing, *d10, TALL_ACTIV, (TALL_ROW,))
    rises += [rise(drawing, "CO", *d9), rise(drawing, "CO", *d10)]

    # B leaves the AND's line right of it, crosses the pair between its islands and drops
    # beyond the pads to the lower gate of D5
    b_rise = carry[1] + POLY_ACTIV + HALF_GATE
    b_fall = d5[0] - END_CLEAR - HALF_GATE
    drawing.poly(jog[0], GATE2[0], b_rise + HALF_GATE, GATE2[1])
    drawing.poly(b_rise - HALF_GATE, GATE2[0], b_rise + HALF_GATE, CHANNEL[1])
    drawing.poly(b_rise - HALF_GATE, CHANNEL[0], b_fall + HALF_GATE, CHANNEL[1])
    drawing.poly(b_fall - HALF_GATE, GATE1[0], b_fall + HALF_GATE, CHANNEL[1])
    drawing.poly(b_fall - HALF_GATE, GATE1[0], d5[1] + GATE_END, GATE1[1])

    # A of D5 rises right of it to TRACK5
    a_riser = d5[1] + POLY_ACTIV + HALF_GATE
    track5_y = sum(TRACK5) // 2
    drawing.poly(d5[0] - GATE_END, GATE2[0], a_riser + HALF_GATE, GATE2[1])
    drawing.poly(a_riser - HALF_GATE, GATE2[0], a_riser + HALF_GATE, track5_y)
    drawing.pad(a_riser, track5_y)

    # A_N and B_N of D9 and D10 on pads between them, on the TRACK3 and TRACK1 runs
    pad_x = d9[1] + POLY_ACTIV + HALF_PAD
    drawing.poly(d9[0] - GATE_END, CO_GATE_A_N[0], pad_x, CO_GATE_A_N[1])
    drawing.pad(pad_x, track3_y)
    drawing.poly(pad_x, CO_GATE_B_N[0], d10[1] + GATE_END, CO_GATE_B_N[1])
    drawing.pad(pad_x, track1_y)
    drawing.metal("A_N", pair_pad - HALF_CONT - ENDCAP, TRACK3[0], pad_x + HALF_CONT + ENDCAP, TRACK3[1])
    drawing.metal("B_N", pair_pad - HALF_CONT - ENDCAP, TRACK1[0], pad_x + HALF_CONT + ENDCAP, TRACK1[1])

    a_high = (x1[0], a_riser + HALF_CONT + ENDCAP)
    return bottom, runs, a_low, a_high, rises


def tracks_under(box, plan):
    """Metal2 tracks whose Via1 lands on box with the enclosures of V1.c and V1.c1."""
    return [index for index in range(plan.sites)
            if box.left <= finish.strip_x(index) - VIA_REACH and finish.strip_x(index) + VIA_REACH <= box.right
            and box.height() >= finish.VIA1_SIZE + 2 * finish.VIA1_ENCLOSURE]


def top_bus(drawing, left, right, rises):
    """The top PC bus from left to right, one contact high within M1.b of a rise; returns its full-height pieces."""
    narrow = []
    for rise_box in sorted(rises, key=lambda box: box.left):
        low, high = rise_box.left - METAL1_SPACE, rise_box.right + METAL1_SPACE
        if low >= right or high <= left:
            continue
        # a full-height piece narrower than M1.a between two zones is left out
        if narrow and low - narrow[-1][1] < CONT:
            narrow[-1] = (narrow[-1][0], min(high, right))
        else:
            narrow.append((max(low, left), min(high, right)))
    pieces = []
    start = left
    for low, high in narrow:
        if low > start:
            pieces.append(drawing.metal("PC", start, TOP_BUS[0], low, TOP_BUS[1]))
        drawing.metal("PC", low, NARROW_BUS[0], high, NARROW_BUS[1])
        start = max(start, high)
    if start < right:
        pieces.append(drawing.metal("PC", start, TOP_BUS[0], right, TOP_BUS[1]))
    return pieces


def build(sizes=None):
    chosen = plan(*(sizes or widths()))
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    cell = layout.create_cell(NAME)
    drawing = Drawing(cell, chosen)
    width = chosen.width

    sum_side = Side(drawing, chosen.sum_latch, mirrored=False)
    carry_side = Side(drawing, chosen.carry_latch, mirrored=True)
    latch(sum_side, "S_N", "S")
    latch(carry_side, "CO", "CO_N")
    bottom, runs, a_low, a_high, rises = stacks(drawing)

    x1, x2, carry, pair = (chosen.columns[name] for name in ("X1", "X2", "AND", "P"))
    tops = top_bus(drawing, sum_side.x(chosen.sum_latch.jog) - HALF_CONT,
                   carry_side.x(chosen.carry_latch.jog) + HALF_CONT, rises)
    # the inner outputs meet their stacks at OUTPUT height
    drawing.metal("S", chosen.sum_latch.inner_run[0], OUTPUT[0], x1[0] + CONT_ACTIV, OUTPUT[1])
    drawing.metal("CO_N", pair[1] - 2 * CONT_ACTIV - 40, OUTPUT[0],
                  carry_side.x(chosen.carry_latch.inner_run[0]), OUTPUT[1])

    # S_N and CO reach their stacks over TRACK6 and a Metal2 jumper
    output_y = sum(OUTPUT) // 2
    track6_y = sum(TRACK6) // 2
    jumpers = {}
    for net, (left, right) in (("S_N", x2), ("CO", carry)):
        free = tracks_under(runs[net], chosen)
        if len(free) < 2:
            raise LayoutError(f"{NAME}: the {net} row from x = {draw.um(left)} to {draw.um(right)} um "
                              f"holds too few Metal2 tracks")
        jumpers[net] = free[0] if net == "S_N" else free[-1]
        drawing.jumper(finish.strip_x(jumpers[net]), output_y, track6_y)
    drawing.metal("S_N", OUTER_RUN[0], TRACK6[0], finish.strip_x(jumpers["S_N"]) + VIA_REACH, TRACK6[1])
    drawing.metal("CO", finish.strip_x(jumpers["CO"]) - VIA_REACH, TRACK6[0], width - OUTER_RUN[0], TRACK6[1])

    # A reaches D5 over TRACK5, which a jumper over X1 joins to the TRACK1 run of A
    free = tracks_under(db.Box(x1[0], a_low.bottom, a_low.right, a_low.top), chosen)
    if not free:
        raise LayoutError(f"{NAME}: no Metal2 track over X1 joins the two runs of A")
    jumpers["A"] = free[0]
    a_x = finish.strip_x(jumpers["A"])
    drawing.jumper(a_x, sum(TRACK1) // 2, sum(TRACK5) // 2)
    runs["A"] = drawing.metal("A", a_x - VIA_REACH, TRACK5[0], a_high[1], TRACK5[1])

    # pins on the longest run of each net; the PC strip takes a track free of them and the jumpers
    pins = runs
    used = set(jumpers.values())
    access = {}
    for net, box in pins.items():
        free = [index for index in tracks_under(box, chosen) if index not in used]
        if not free:
            raise LayoutError(f"{NAME}: pin {net} at {draw.where(box)} has no free Metal2 track")
        access[net] = free
    centre = width // 2
    landing = {}
    for piece in tops:
        for index in tracks_under(piece, chosen):
            landing[index] = piece
    strip = [index for index in range(chosen.sites) if index not in used
             and index in tracks_under(bottom, chosen) and index in landing
             and all(set(free) - {index} for free in access.values())]
    if not strip:
        raise LayoutError(f"{NAME}: no Metal2 track for the PC strip in {chosen.sites} sites")
    track = min(strip, key=lambda index: abs(finish.strip_x(index) - centre))
    finish.finish(cell, chosen.sites, track, {net: [box] for net, box in pins.items()}, [bottom, landing[track]])
    wells(cell, chosen)
    return layout, cell


def wells(cell, chosen):
    """Open the NWell and pSD over the stacks, and lower them under each latch PMOS."""
    width = chosen.width
    low = chosen.sum_latch.pmos_right
    high = width - chosen.carry_latch.pmos_right
    nwell = draw.region(cell, "NWell") - db.Region(db.Box(low + NWELL_SPACE, 0, high - NWELL_SPACE, WELL_HIGH))
    psd = draw.region(cell, "pSD") - db.Region(db.Box(low + PSD_GATE, template.PSD_PMOS_Y[0] - 10,
                                                      high - PSD_GATE, template.PSD_PMOS_Y[1] + 10))
    for left, right in ((template.WELL_SIDE, low + NWELL_SPACE), (high - NWELL_SPACE, width - template.WELL_SIDE)):
        nwell += db.Region(db.Box(left, WELL_LOW, right, template.NWELL_Y[0] + 10))
    for left, right in ((template.WELL_SIDE, low + PSD_GATE), (high - PSD_GATE, width - template.WELL_SIDE)):
        psd += db.Region(db.Box(left, WELL_LOW, right, template.PSD_PMOS_Y[0] + 10))
    draw.replace(cell, "NWell", nwell.merged())
    draw.replace(cell, "pSD", psd.merged())


def report(chosen):
    """The plan of the drawing, in um."""
    area = chosen.width * template.ROW_HEIGHT * template.DBU_UM ** 2
    columns = ", ".join(f"{name} {draw.um(left)} to {draw.um(right)}" for name, (left, right) in chosen.columns.items())
    return "\n".join([
        f"{NAME}: w_series {draw.um(chosen.series)}, w_parallel {draw.um(chosen.parallel)}, "
        f"w_latch_n {draw.um(chosen.latch_n)}, w_latch_p {draw.um(chosen.latch_p)}, "
        f"w_discharge {draw.um(chosen.discharge)} um, one finger each",
        f"width: {chosen.sites} sites, {draw.um(chosen.width)} um, area {area:.2f} um2 "
        f"({draw.um(chosen.needed)} um needed)",
        f"columns (x, um): {columns}",
    ])


if __name__ == "__main__":
    pfal.main(sys.argv, build, lambda: report(plan(*widths())))
