Layout
======

Every cell is drawn in the row template of doc/template.rst. A generator draws the devices and their wiring, and glace/layout/finish.py then adds the template: rails with their pin shapes and labels, the well and substrate ties, the NWell and pSD edges, the prBoundary and the power-clock strip. The same finishing functions serve the lclayout output and the cells drawn with klayout.db. The LEF view is written from the finished GDS by glace/layout/lef.py.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Width (sites)
     - Width (um)
     - Area (um2)
   * - pfal_buf_1
     - klayout.db, cells/pfal_buf_1/pfal_buf_1_layout.py
     - 6
     - 2.88
     - 10.89

For comparison, sg13g2_buf_1 is 1.92 um wide (7.26 um2). pfal_buf_1 has six transistors against the kit buffer's four, and its function NMOS are 1.0 um wide.

lclayout
--------

The plan starts every cell with LibreCell's lclayout (0.0.18 from PyPI) and the technology file glace/tech/sg13g2.py, whose values are taken from the SG13G2 layout rules and cited by rule name. tests/test_tech.py holds every quantity that the file shares with the kit's technology LEF (database unit, manufacturing grid, Metal1 and Metal2 widths, spacings and areas, Cont and Via1 sizes and spacings) equal to the LEF's, and each metal enclosure of a cut at least the LEF's. The file's routing grid (0.27 um by 0.245 um) is lclayout's grid inside the cell and is not the LEF's track pitch, so the two are not compared. The Makefile calls glace/layout/lclayout_run.py for a cell that has no klayout.db script. It writes a copy of the schematic in which each kit MOS is an M element of model NMOS or PMOS, because lclayout takes the channel type from the model's first letter, and it splits the 1.0 um function NMOS into two fingers of 0.5 um. It then runs lclayout, removes lclayout's own pins and boundary, and applies the finishing step.

On pfal_buf_1 lclayout routed a cell of 3.78 um (8 sites) that was nearly clean in the kit's DRC, but the cell could not be finished, for these reasons:

- lclayout routes PC in Metal1 and Metal2 on its own grid. On every run, each Metal2 track of the cell either had another net's Metal2 within rule Mn.b of the strip or had no PC Metal1 wide enough for a Via1, so the strip could not be placed. Routing with Metal2 taken away from lclayout failed on every run.
- Two cuts of the same net are never checked against each other, which left one Cnt.b or V1.b error on most runs.
- Routing is not repeatable. The same inputs gave different layouts, also with a fixed PYTHONHASHSEED, and lclayout's own placer never gave a cell that routed and passed its own LVS. A placement written by hand routed on every one of four runs.
- The technology file alone works round three other limits of the tool. Diffusion is made a routing layer, because otherwise PC, the only net that drives no gate, has no terminal ("Net 'PC' has no routing terminal"). Layers with a notch rule are marked connectable, because notch filling fails under KLayout 0.30. Metal1 rows are 0.245 um apart, because via conflicts are checked as if the landing pads were bare wires.

pfal_buf_1 is therefore drawn with klayout.db. It is also two sites narrower than lclayout's result. The runner stops with lclayout's error, or with the finishing step's, for any cell that it cannot finish.

Finishing
---------

The finishing step takes the cell, its width in sites, the Metal2 track of its power clock and the Metal1 boxes of its signal pins and of the PC net. It refuses a cell whose Activ, GatPoly, Cont, Metal1, Via1 or Metal2 reach past its sides, and a PC landing that cannot hold a Via1 with the enclosures of rules V1.c and V1.c1 of the SG13G2 layout rules.

The power clock is a Metal2 strip 0.20 um wide, centred on a Metal2 track of the cell (x = 0.24 + 0.48 n um) and running from y = 0.36 to 3.42 um, with a Via1 onto each landing and its pin shape and label on Metal2. The strip is kept 0.36 um from the cell's bottom and top edges so that it stays 0.21 um (M2.b) from the Metal2 pads of the power grid's via stacks on the rails. glace/layout/strip.py checks this for a finished cell:

.. code-block:: none

    python -m glace.layout.strip build/gds/pfal_buf_1.gds pfal_buf_1

It fails on a strip that is not 0.20 um wide, is off a track, has Metal2 outside y = 0.36 to 3.42 um, or reaches a Metal1 rail through a Via1, and on a cell with no PC pin. tests/test_strip.py runs it on every cell of signoff/glace.toml.

LEF
---

.. code-block:: none

    python -m glace.layout.lef build/gds/pfal_buf_1.gds pfal_buf_1 build/lef/pfal_buf_1.lef

Each label on Metal1 or Metal2 becomes a PIN, whose shapes are the merged metal under its pin shape on the same layer. All other Metal1 and Metal2 goes under OBS. SIZE is taken from the prBoundary, which must start at the origin and be a whole number of CoreSite sites. Signal pins are listed in name order, followed by VDD and VSS, which is the port order of the schematics.

.. list-table::
   :header-rows: 1

   * - Pins
     - DIRECTION
     - USE
   * - A, A_N, B, B_N, D, D_N, EN
     - INPUT
     - SIGNAL
   * - Y, Y_N, S, S_N, CO, CO_N, Q
     - OUTPUT
     - SIGNAL
   * - PC, PCB, PC2B
     - INPUT
     - CLOCK
   * - VDD
     - INOUT
     - POWER
   * - VSS
     - INOUT
     - GROUND

The writer stops with a message for a missing or unreadable GDS, a cell that the GDS does not hold, a missing or misplaced prBoundary, a label with no pin shape under it, a pin shape off its metal, two pins on the same metal, and a pin name that is not in the table.

pfal_buf_1
----------

The cell has one NMOS diffusion row over the substrate tie and one PMOS diffusion row under the n-well tie. Both rows are read left to right in the table, with each gate between the two diffusions that it separates.

.. list-table::
   :header-rows: 1

   * - Row
     - Diffusions and gates
   * - PMOS, y from 2.80 to 3.30 um
     - Y, gate Y_N (XMP1), PC, gate Y (XMP2), Y_N
   * - NMOS, y from 0.48 um
     - VSS, gate Y_N (XMN1), Y, gate A (XMF1), PC, gate A_N (XMF2), Y_N, gate Y (XMN2), VSS

The latch NMOS are 0.5 um wide and sit at the outer ends of the NMOS row, where their VSS diffusions drop straight to the rail. The function NMOS are 1.0 um wide and share the PC diffusion in the middle. The PC diffusions of both rows lie under the strip on track 2 (x = 1.20 um), which joins them through two Via1. The gate of each latch NMOS continues up as poly and joins the PMOS gate of the same net above the input contacts. Y and Y_N each reach the gates of the opposite side through a poly contact, and their two Metal1 crossings lie at different heights between the rows.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Metal2 track for access (x, um)
   * - A
     - Metal1 pad
     - 0.72
   * - A_N
     - Metal1 pad
     - 1.68
   * - Y
     - Metal1, vertical, 0.21 um wide
     - 0.24
   * - Y_N
     - Metal1, vertical, 0.21 um wide
     - 2.16
   * - PC
     - Metal2 strip
     - 1.20
   * - VDD, VSS
     - Metal1 rails
     -

The PMOS bodies are tied to VDD only through the n-well tie, and the NMOS bodies to VSS through the substrate tie.

The input NMOS are 1.0 um wide so that the function network wins against a 0.6 V residue on the rail that must stay low. In the trial on the schematic buffer (GLACE architecture, section Cells), input NMOS of 0.5 um against cross-coupled PMOS of 0.5 um evaluated the wrong rail from that residue, while 1.0 um passed at the typical and slow corners. The cross-coupled PMOS and NMOS are 0.5 um wide. Sizing for the least energy per cycle comes later.

A straight 1.0 um gate does not fit in the template's NMOS space. Rule pSD.j keeps an NFET gate 0.30 um from the pSD over the substrate tie, so a gate starts at y = 0.48 um, and rule NW.d keeps N+ Activ 0.31 um from the NWell at y = 1.75 um, so Activ ends at 1.44 um. The NWell and the pSD over the PMOS are therefore raised to y = 1.79 um between x = 0.38 and 2.275 um, over the function NMOS, whose diffusion ends at 1.48 um. The raised part ends 0.62 um inside the NWell's outer edge (NW.a), and the template's edges are kept at both sides of the cell, so the cell abuts the kit's cells unchanged.
