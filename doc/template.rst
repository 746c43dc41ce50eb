Row template
============

The GLACE cells are drawn in the row template of sg13g2_stdcell, so that they abut the kit's cells in a row and share its rails, wells and ties. The template was measured with klayout.db from the kit's GDS on five cells (sg13g2_buf_1, sg13g2_nand2_1, sg13g2_xnor2_1, sg13g2_inv_1 and sg13g2_fill_1), and the site was read from SITE CoreSite of the kit's cell LEF. The values below come from this command, run at the top of the repository::

    PDK_ROOT=/opt/pdk .venv/bin/python tools/measure_template.py

glace/template.py holds the same values in nm for the layout code, and tests/test_template.py requires the two to agree.

Template
--------

Coordinates are in um and relative to the lower left corner of the cell boundary. Every strip runs the full cell width unless an x range is given.

.. list-table::
   :header-rows: 1

   * - Item
     - Layer
     - Value (um)
   * - Site CoreSite
     -
     - 0.48 x 3.78
   * - Boundary
     - prBoundary (189/4)
     - x from 0 to a multiple of 0.48, y from 0 to 3.78
   * - VSS rail
     - Metal1 (8/0), pin on 8/2
     - y from -0.22 to 0.22
   * - VDD rail
     - Metal1 (8/0), pin on 8/2
     - y from 3.56 to 4.00
   * - NWell
     - NWell (31/0)
     - y from 1.75 to 4.17, x from -0.24 to width + 0.24
   * - pSD over the PMOS
     - pSD (14/0)
     - y from 1.76 to 3.60, x from -0.065 to width + 0.065
   * - pSD over the substrate tie
     - pSD (14/0)
     - y from -0.18 to 0.18, x as above
   * - VSS tie
     - Activ (1/0)
     - y from -0.15 to 0.15
   * - VDD tie
     - Activ (1/0)
     - y from 3.63 to 3.93
   * - Tie contacts
     - Cont (6/0)
     - 0.16 x 0.16 at 0.48 pitch from x = 0.16, y from -0.08 to 0.08 and from 3.70 to 3.86

The pin shape of each rail has exactly the extent of the rail, and each rail is 0.44 um wide. The NWell reaches 0.24 um past the VDD tie at the top and at both cell edges, which is the least NWell enclosure of an NWell tie allowed by rule NW.e of the SG13G2 layout rules.

The five cells agree on every value but the pSD extension past the cell edge. It is 0.065 um on the left of sg13g2_buf_1, 0.08 um on the left of sg13g2_xnor2_1 and 0.07 um at every other edge. The template uses 0.065 um, the least of them. This still covers the substrate tie's Activ, which ends at the cell edge, by more than the 0.03 um that rule pSD.c1 requires.

The measured cells have these widths:

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Contacts per tie
   * - sg13g2_buf_1
     - 4
     - 4
   * - sg13g2_nand2_1
     - 4
     - 4
   * - sg13g2_xnor2_1
     - 8
     - 8
   * - sg13g2_inv_1
     - 3
     - 3
   * - sg13g2_fill_1
     - 1
     - 1

Tap policy
----------

Every cell ties its own n-well and substrate under its rails, so a row needs no tap cell. The VDD tie is an n+ Activ strip inside NWell and outside pSD, and the VSS tie is a p+ Activ strip under pSD and outside NWell. Both carry a contact in every site, under the Metal1 rail that they connect to. All five measured cells have both ties, including the one-site sg13g2_fill_1. The GLACE cells must keep the same ties, so that they can share a row with the kit's cells and with each other.

Failures
--------

The tool prints the measured values next to those of glace/template.py. It stops with a message and a non-zero exit status when the GDS or LEF is missing or cannot be read, when a cell is not in the library, has no boundary or has a width that is not a multiple of the site, and when a cell breaks the tap policy. It also stops when the cells disagree on any value other than the pSD extension, or when the boundary height differs from the site height.

Routing tracks
--------------

The kit's technology LEF and the ORFS platform script make_tracks.tcl for ihp-sg13g2 give different pitches for Metal1 and Metal2:

.. list-table::
   :header-rows: 1

   * - Layer
     - Technology LEF
     - make_tracks.tcl
   * - Metal1
     - HORIZONTAL, PITCH 0.42, OFFSET 0.0
     - -x_pitch 0.48 and -y_pitch 0.48, offsets 0.0
   * - Metal2
     - VERTICAL, PITCH 0.48, OFFSET 0.0
     - -x_pitch 0.42 and -y_pitch 0.42, offsets 0.0

The pitch that one file gives to Metal1 is the pitch that the other gives to Metal2. The power-clock strip of each cell is centred at x = 0.24 + 0.48 n um of the cell (METAL2_OFFSET and METAL2_PITCH in glace/template.py), which follows the Metal2 pitch of the technology LEF. Neither file gives an offset of 0.24 um.
