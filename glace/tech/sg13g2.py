"""lclayout technology for IHP SG13G2 in the sg13g2_stdcell row template.

Lengths are in database units of 1 nm and come from the SG13G2 layout rules,
cited by rule name. lclayout loads this file by path, so it imports nothing
from the glace package.
"""

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter

db_unit = 1e-9
manufacturing_grid = 5

# row template
unit_cell_height = 3780
power_rail_width = 440
power_layer = [l_metal1]
pin_layer = l_metal1

# The gate pitch must hold a diffusion contact between two gates, which is
# Gat.a + 2 Cnt.f + Cnt.a = 510 nm. It is rounded up to 540 nm so that the
# contacts fall on a 270 nm grid, and it then also keeps Act.b across a
# diffusion break.
unit_cell_width = 540

# NMOS active starts 0.48 um above the VSS rail, because the tie's pSD ends at
# 0.18 um and pSD.j asks 0.30 um to an NFET gate. PMOS active ends 0.48 um
# below the VDD rail, 0.30 um inside the pSD that ends at 3.60 um (pSD.i).
transistor_offset_y = 480

# widest finger of each row; lclayout_run splits wider devices
max_finger_width_nmos = 960  # NW.d to the NWell at 1.75 um, pSD.j to the pSD at 1.76 um
max_finger_width_pmos = 1240  # NW.c from the NWell at 1.75 um to the PMOS top at 3.30 um

# routing grid
routing_grid_pitch_x = unit_cell_width // 2
grid_offset_x = routing_grid_pitch_x
routing_grid_pitch_y = 245
grid_offset_y = 630

# lclayout looks for conflicts between a via and the metal nodes around it as
# if each node were a bare wire, but every node can carry a 310 nm landing pad.
# Two pads need 490 nm between centres (M1.b), which is more than the conflict
# distance of 415 nm. The rows are therefore 245 nm apart, so that two rows are
# either close enough to conflict or at least 490 nm apart. They are counted from the
# lowest NMOS contact row and from the highest PMOS one, which lclayout adds
# 150 nm inside each active. The rail lines carry the VDD and VSS terminals.
grid_ys = sorted(
    [0, unit_cell_height]
    + [grid_offset_y + routing_grid_pitch_y * n for n in range(6)]
    + [unit_cell_height - grid_offset_y - routing_grid_pitch_y * n for n in range(5)]
)

# transistors
gate_length_nmos = 130  # Gat.a1
gate_length_pmos = 130  # Gat.a2
gate_extension = 180  # Gat.c
minimum_gate_width_nfet = 150  # Act.a
minimum_gate_width_pfet = 150  # Act.a
transistor_channel_width_sizing = 1

# GDS layers
output_map = {
    l_nwell: (31, 0),
    l_ndiffusion: (1, 0),
    l_pdiffusion: (1, 0),
    l_pplus: (14, 0),
    l_poly: (5, 0),
    l_ndiff_contact: (6, 0),
    l_pdiff_contact: (6, 0),
    l_poly_contact: (6, 0),
    l_metal1: (8, 0),
    l_metal1_pin: (8, 2),
    l_metal1_label: (8, 25),
    l_via1: (19, 0),
    l_metal2: (10, 0),
    l_metal2_pin: (10, 2),
    l_metal2_label: (10, 25),
    l_abutment_box: (189, 4),
}

# Diffusion is a routing layer only so that its contacts become terminals.
# It has no edges, so no active is drawn outside the devices. Metal2 runs
# vertically, as in the kit's tech LEF.
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'v',
    l_metal1: 'hv',
    l_metal2: 'v',
}

wire_width = {
    l_poly: 130,  # Gat.a
    l_metal1: 160,  # M1.a
    l_metal2: 200,  # Mn.a
}
wire_width_horizontal = dict(wire_width)

minimum_width = {
    l_ndiffusion: 150,  # Act.a
    l_pdiffusion: 150,  # Act.a
    l_poly: 130,  # Gat.a
    l_metal1: 160,  # M1.a
    l_metal2: 200,  # Mn.a
}

minimum_pin_width = 160  # M1.a

via_size = {
    l_ndiff_contact: 160,  # Cnt.a
    l_pdiff_contact: 160,  # Cnt.a
    l_poly_contact: 160,  # Cnt.a
    l_via1: 190,  # V1.a
}

# lclayout draws a square pad around every cut and does not know which side
# is an end, so the metal enclosures are at least the endcap rules on every
# side. The Metal1 pads are 310 nm, because a pin can be a lone pad and
# lclayout's area fixer cannot grow pads (M1.d).
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 70,  # Cnt.c
    (l_pdiffusion, l_pdiff_contact): 70,  # Cnt.c
    (l_poly, l_poly_contact): 70,  # Cnt.d
    (l_metal1, l_ndiff_contact): 75,  # M1.c1, M1.d
    (l_metal1, l_pdiff_contact): 75,  # M1.c1, M1.d
    (l_metal1, l_poly_contact): 75,  # M1.c1, M1.d
    (l_metal1, l_via1): 60,  # V1.c1, M1.d
    (l_metal2, l_via1): 50,  # Mn.c1
    (l_nwell, l_pdiffusion): 310,  # NW.c
    (l_pplus, l_pdiff_contact): 90,  # Cnt.g2
    (l_nplus, l_ndiff_contact): 90,  # Cnt.g1

    # The template ties the wells under the rails. An enclosure of a whole
    # row leaves lclayout no room for taps of its own.
    (l_nwell, l_nplus): unit_cell_height,
    (l_pwell, l_pplus): unit_cell_height,
}

min_spacing = {
    # The kit has no PWell layer, and the template's NWell replaces
    # lclayout's, so the two halves of lclayout's well template may touch.
    (l_nwell, l_pwell): 0,

    (l_ndiffusion, l_ndiffusion): 210,  # Act.b
    (l_pdiffusion, l_pdiffusion): 210,  # Act.b
    (l_ndiffusion, l_pdiffusion): 620,  # NW.c + NW.d

    (l_poly, l_poly): 180,  # Gat.b
    (l_poly, l_ndiffusion): 70,  # Gat.d
    (l_poly, l_pdiffusion): 70,  # Gat.d
    (l_poly, l_ndiff_contact): 110,  # Cnt.f
    (l_poly, l_pdiff_contact): 110,  # Cnt.f
    (l_poly_contact, l_ndiffusion): 140,  # Cnt.e
    (l_poly_contact, l_pdiffusion): 140,  # Cnt.e

    # lclayout checks new cuts against the gates only through this entry.
    # It is the 70 nm poly enclosure of the 160 nm cut plus Gat.b, so that a
    # poly pad keeps Gat.b from every gate.
    (l_poly_contact, l_poly): 70 + 180,

    (l_ndiff_contact, l_ndiff_contact): 180,  # Cnt.b
    (l_pdiff_contact, l_pdiff_contact): 180,  # Cnt.b
    (l_poly_contact, l_poly_contact): 180,  # Cnt.b
    (l_ndiff_contact, l_pdiff_contact): 180,  # Cnt.b
    (l_ndiff_contact, l_poly_contact): 180,  # Cnt.b
    (l_pdiff_contact, l_poly_contact): 180,  # Cnt.b

    (l_metal1, l_metal1): 180,  # M1.b
    (l_via1, l_via1): 220,  # V1.b
    (l_metal2, l_metal2): 210,  # Mn.b

    # The power grid drops Via1 stacks on the rails with Metal2 pads 0.29 um
    # high, so cell Metal2 keeps 0.145 um + Mn.b from the rail centres. The
    # entry adds a 290 nm Via1 pad and takes off half a wire.
    (l_metal2, l_border_vertical): 145 + 210 + 145 - 100,
}

# lclayout 0.0.18 fills notches polygon by polygon on layers outside
# connectable_layers, and that path fails under KLayout 0.30 (Region +=
# PolygonWithProperties). Every layer with a notch rule is therefore
# connectable, where lclayout also fills the gaps between shapes. A gap
# between two nets then becomes a short that lclayout's own LVS refuses, so
# it cannot pass silently.
minimum_notch = {
    l_poly: 180,  # Gat.b
    l_metal1: 180,  # M1.b
    l_metal2: 210,  # Mn.b
    l_nwell: 620,  # NW.b
}
connectable_layers = set(minimum_notch)

min_area = {
    l_ndiffusion: 122000,  # Act.d
    l_pdiffusion: 122000,  # Act.d
    l_poly: 90000,  # Gat.e
    l_metal1: 90000,  # M1.d
    l_metal2: 144000,  # Mn.d
}

# Router costs. A diffusion contact costs ten times a poly contact, because the
# router otherwise passes a net through a diffusion on two contacts of the
# same column, 200 nm apart (Cnt.b), which it does not check.
weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 1,
}
via_weights = {
    (l_metal1, l_ndiffusion): 5000,
    (l_metal1, l_pdiffusion): 5000,
    (l_metal1, l_nplus): 5000,
    (l_metal1, l_pplus): 5000,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
orientation_change_penalty = 100

# writers
output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
    LefWriter(
        db_unit=1e-6,
        output_map={l_metal1: 'Metal1', l_via1: 'Via1', l_metal2: 'Metal2'},
        obstruction_layers=[l_metal1, l_metal2],
        site='CoreSite',
    ),
]
