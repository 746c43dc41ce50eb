"""Layout of pfal_buf_1, drawn with klayout.db in nm."""

import sys
from pathlib import Path

import klayout.db as db

# the script runs as a file from make, so the package is found from the repository
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from glace import template  # noqa: E402
from glace.layout import draw, finish  # noqa: E402
from glace.layout.draw import rect  # noqa: E402

NAME = "pfal_buf_1"
SITES = 6
PC_TRACK = 2

CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
HALF_GATE = 65

# diffusion contacts at even columns, gates at odd ones
X = [255, 510, 795, 1050, 1305, 1560, 1815, 2100, 2355]

# output pins on Metal2 tracks, 0.21 um wide to hold a Via1 with the enclosure of V1.c
Y_TRACK = 240
Y_N_TRACK = 2160
PIN_HALF = 105

# gates start 0.30 um above the tie's pSD (pSD.j)
NMOS_BOTTOM = 480
LATCH_TOP = 980
FUNCTION_TOP = 1480
PMOS_BOTTOM = 2800
# pSD.i keeps the PFET gates 0.30 um below the top of the pSD
PMOS_TOP = 3300

# Gat.c
POLY_BOTTOM = NMOS_BOTTOM - 180
POLY_TOP = PMOS_TOP + 180

# A 1.0 um gate does not fit between the tie's pSD and the template's NWell (pSD.j, NW.d), so
# NWell and pSD start 0.04 um higher over the function NMOS. The notch ends 0.62 um inside the
# NWell's outer edges (NW.a).
WELL_NOTCH = db.Box(380, 1700, 2275, 1790)


def contact_column(cell, x, bottom, top):
    draw.cuts(cell, "Cont", db.Box(x - CONT // 2, bottom, x + CONT // 2, top), CONT, CONT_SPACE)


def gate(cell, column, bottom, top):
    return rect(cell, "GatPoly", X[column] - HALF_GATE, bottom, X[column] + HALF_GATE, top)


def poly_contact(cell, x, y):
    """Cont on a GatPoly pad, with the 0.07 um poly enclosure of Cnt.d."""
    rect(cell, "GatPoly", x - 150, y - 150, x + 150, y + 150)
    rect(cell, "Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)


def devices(cell):
    # NMOS: latch devices in the low strip, function devices in the tall middle
    rect(cell, "Activ", X[0] - 150, NMOS_BOTTOM, X[8] + 150, LATCH_TOP)
    rect(cell, "Activ", X[2] - 150, NMOS_BOTTOM, X[6] + 150, FUNCTION_TOP)
    for column in (0, 8):
        contact_column(cell, X[column], NMOS_BOTTOM + 70, LATCH_TOP - 70)
    # the top contacts sit low, because their Metal1 ends 0.05 um above them (M1.c1) and
    # 0.18 um below the input pads
    for column in (2, 4, 6):
        contact_column(cell, X[column], NMOS_BOTTOM + 70, FUNCTION_TOP - 90)

    # PMOS
    rect(cell, "Activ", X[2] - 150, PMOS_BOTTOM, X[6] + 150, PMOS_TOP)
    for column in (2, 4, 6):
        contact_column(cell, X[column], PMOS_BOTTOM + 70, PMOS_TOP - 70)

    # A and A_N, contacted 0.14 um above the function diffusion (Cnt.e)
    for column in (3, 5):
        gate(cell, column, POLY_BOTTOM, 1550)
        poly_contact(cell, X[column], 1700)

    # Y_N drives the left latch NMOS and the left PMOS
    gate(cell, 1, POLY_BOTTOM, 2210)
    rect(cell, "GatPoly", X[1] - HALF_GATE, 2080, X[3], 2210)
    poly_contact(cell, X[3], 2230)
    gate(cell, 3, 2380, POLY_TOP)

    # Y drives the right latch NMOS and the right PMOS
    gate(cell, 7, POLY_BOTTOM, 2550)
    rect(cell, "GatPoly", X[5], 2420, X[7] + HALF_GATE, 2550)
    poly_contact(cell, X[5], 2570)
    gate(cell, 5, 2720, POLY_TOP)


def wiring(cell):
    """Metal1 of every net, returned as (pins, PC landings)."""
    # VSS sources to the rail
    for column in (0, 8):
        rect(cell, "Metal1", X[column] - 80, template.VSS_RAIL[0], X[column] + 80, 860)

    # the latch nets cross in Metal1 at two heights, each to a poly contact of the other side
    left, right = Y_TRACK - PIN_HALF, Y_TRACK + PIN_HALF
    y = [
        rect(cell, "Metal1", X[2] - 80, 500, X[2] + 80, 1440),
        rect(cell, "Metal1", left, 1280, X[2] + 80, 1440),
        rect(cell, "Metal1", left, 1280, right, 3180),
        rect(cell, "Metal1", left, 2920, X[2] + 80, 3180),
        rect(cell, "Metal1", left, 2490, X[5] + 130, 2650),
    ]
    left, right = Y_N_TRACK - PIN_HALF, Y_N_TRACK + PIN_HALF
    y_n = [
        rect(cell, "Metal1", X[6] - 80, 500, X[6] + 80, 1440),
        rect(cell, "Metal1", X[6] - 80, 1280, right, 1440),
        rect(cell, "Metal1", left, 1280, right, 3180),
        rect(cell, "Metal1", X[6] - 80, 2920, right, 3180),
        rect(cell, "Metal1", X[3] - 130, 2150, right, 2310),
    ]
    # input pads reach the Metal2 tracks at x = 0.72 and 1.68 um
    a = [rect(cell, "Metal1", 575, 1620, X[3] + 130, 1970)]
    a_n = [rect(cell, "Metal1", X[5] - 130, 1620, 1840, 1970)]

    # PC diffusions, widened to take the strip's Via1 at x = 1.2 um
    landings = [
        rect(cell, "Metal1", 1055, 500, X[4] + 130, 1440),
        rect(cell, "Metal1", 1055, 2900, X[4] + 130, 3200),
    ]
    return {"A": a, "A_N": a_n, "Y": y, "Y_N": y_n}, landings


def notch(cell):
    for name in ("NWell", "pSD"):
        layer = draw.region(cell, name) - db.Region(WELL_NOTCH)
        draw.replace(cell, name, layer)


def build():
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    cell = layout.create_cell(NAME)
    devices(cell)
    pins, landings = wiring(cell)
    finish.finish(cell, SITES, PC_TRACK, pins, landings)
    notch(cell)
    return layout, cell


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUT.gds")
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout, cell = build()
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
