"""Row template of sg13g2_stdcell, in database units of 1 nm.

The values are those that tools/measure_template.py reads from the kit's
cells; tests/test_template.py holds the two equal.
"""

DBU_UM = 0.001

SITE_NAME = "CoreSite"
SITE_WIDTH = 480
ROW_HEIGHT = 3780

# rails on Metal1
RAIL_HALF_WIDTH = 220
VSS_RAIL = (-220, 220)
VDD_RAIL = (3560, 4000)

# wells and implants
NWELL_Y = (1750, 4170)
NWELL_X_EXTENSION = 240
PSD_PMOS_Y = (1760, 3600)
PSD_TIE_Y = (-180, 180)
PSD_X_EXTENSION = 65
# a cell may reshape NWell and pSD inside, but keeps the template's edges this far in from each
# side, the NWell width of NW.a, so that it abuts any cell of the row
WELL_SIDE = 380

# well and substrate ties under the rails
TIE_ACTIV_HALF_HEIGHT = 150
TIE_CONT_SIZE = 160
TIE_CONT_PITCH = 480
TIE_CONT_X0 = 160

# Metal2 tracks and the power-clock strip
METAL2_PITCH = 480
METAL2_OFFSET = 240
PC_STRIP_WIDTH = 200
PC_STRIP_Y = (360, 3420)

# GDS layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}
