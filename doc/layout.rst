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
     - 10
     - 4.80
     - 18.14
   * - pfal_nand2_1
     - klayout.db, cells/pfal_nand2_1/pfal_nand2_1_layout.py
     - 29
     - 13.92
     - 52.62
   * - pfal_ha_1
     - klayout.db, cells/pfal_ha_1/pfal_ha_1_layout.py
     - 96
     - 46.08
     - 174.18
   * - cmos2pfal_1
     - klayout.db, cells/cmos2pfal_1/cmos2pfal_1_layout.py
     - 14
     - 6.72
     - 25.40
   * - pfal2cmos_dlat_1
     - klayout.db, cells/pfal2cmos_dlat_1/pfal2cmos_dlat_1_layout.py
     - 8
     - 3.84
     - 14.52

The area is signoff's figure CELL.area_um2 from ``signoff run signoff/glace.toml --only drc,abutment,lvs,pex,lef,original,rebuilt,faults``, at the widths that the sizing studies chose (w_discharge = 0.3 um for the three PFAL cells). For comparison, sg13g2_buf_1 and sg13g2_nand2_1 are 4 sites, 1.92 um wide (7.26 um2), and sg13g2_xnor2_1 is 8 sites (14.52 um2). pfal_buf_1 has eight transistors against the kit buffer's four, drawn as twelve fingers of up to 1.25 um. pfal_nand2_1 has twelve against the kit NAND2's four, with 19.7 um of NMOS and 4 um of PMOS gate width. pfal_ha_1 has thirty-two against the ten of sg13g2_xnor2_1, with 87.6 um of NMOS and 12 um of PMOS gate width, of which the twelve discharge devices take 3.6 um. The function and latch widths are those that the rule's forced case set before the cells had a discharge network (doc/sizing.rst). cmos2pfal_1 has the latch and function network of pfal_buf_1, six transistors, and the two of a static inverter, and at the function and latch widths of pfal_buf_1 it is 11 sites wide, one site more than pfal_buf_1. pfal2cmos_dlat_1 has nine transistors against the eighteen of the kit's D latch sg13g2_dlhq_1, which is 17 sites (8.16 um) wide.

lclayout
--------

The plan starts every cell with LibreCell's lclayout (0.0.18 from PyPI) and the technology file glace/tech/sg13g2.py, whose values are taken from the SG13G2 layout rules and cited by rule name. tests/test_tech.py holds every quantity that the file shares with the kit's technology LEF (database unit, manufacturing grid, Metal1 and Metal2 widths, spacings and areas, Cont and Via1 sizes and spacings) equal to the LEF's, and each metal enclosure of a cut at least the LEF's. The file's routing grid (0.27 um by 0.245 um) is lclayout's grid inside the cell and is not the LEF's track pitch, so the two are not compared. The Makefile calls glace/layout/lclayout_run.py for a cell that has no klayout.db script. It writes a copy of the schematic in which each kit MOS is an M element of model NMOS or PMOS, because lclayout takes the channel type from the model's first letter, and it splits each device wider than the file's widest finger (0.96 um for NMOS, 1.24 um for PMOS) into equal fingers. It then runs lclayout, removes lclayout's own pins and boundary, and applies the finishing step.

On the first pfal_buf_1 schematic (function NMOS 1.0 um, latch devices 0.5 um) lclayout routed a cell of 3.78 um (8 sites) that was nearly clean in the kit's DRC, but the cell could not be finished, for these reasons:

- lclayout routes PC in Metal1 and Metal2 on its own grid. On every run, each Metal2 track of the cell either had another net's Metal2 within rule Mn.b of the strip or had no PC Metal1 wide enough for a Via1, so the strip could not be placed. Routing with Metal2 taken away from lclayout failed on every run.
- Two cuts of the same net are never checked against each other, which left one Cnt.b or V1.b error on most runs.
- Routing is not repeatable. The same inputs gave different layouts, also with a fixed PYTHONHASHSEED, and lclayout's own placer never gave a cell that routed and passed its own LVS. A placement written by hand routed on every one of four runs.
- The technology file alone works round three other limits of the tool. Diffusion is made a routing layer, because otherwise PC, the only net that drives no gate, has no terminal ("Net 'PC' has no routing terminal"). Layers with a notch rule are marked connectable, because notch filling fails under KLayout 0.30. Metal1 rows are 0.245 um apart, because via conflicts are checked as if the landing pads were bare wires.

pfal_buf_1 is therefore drawn with klayout.db. At the first widths that drawing was also two sites narrower than lclayout's result. The runner stops with lclayout's error, or with the finishing step's, for any cell that it cannot finish.

On pfal_ha_1 (series devices 4.0 um, parallel pair 2.5 um, latch NMOS 0.75 um and PMOS 1.5 um) the runner stopped before lclayout started, with "device XMF11: 2500 nm in 3 fingers is off the 5 nm grid". The runner's own conversion, with XMF11 and XMF12 split into four fingers of 0.625 um instead of three, gives a netlist of 70 fingers. On it lclayout's EulerPlacer was still searching for a transistor placement after 15 minutes, when the run was stopped. It gave no layout, so there is no DRC result or width to report. pfal_ha_1 is drawn with klayout.db.

Finishing
---------

The finishing step takes the cell, its width in sites, the Metal2 track of its power clock and the Metal1 boxes of its signal pins and of the PC net. It refuses a cell whose Activ, GatPoly, Cont, Metal1, Via1 or Metal2 reach past its sides, and a PC landing that cannot hold a Via1 with the enclosures of rules V1.c and V1.c1 of the SG13G2 layout rules. A static CMOS cell such as pfal2cmos_dlat_1 has no power clock. It passes no track and no landings and gets no strip, and the finishing step refuses it if it holds a PC label or any Metal2.

The power clock is a Metal2 strip 0.20 um wide, centred on a Metal2 track of the cell (x = 0.24 + 0.48 n um) and running from y = 0.36 to 3.42 um, with a Via1 onto each landing and its pin shape and label on Metal2. The strip is kept 0.36 um from the cell's bottom and top edges so that it stays 0.21 um (M2.b) from the Metal2 pads of the power grid's via stacks on the rails. glace/layout/strip.py checks this for a finished cell:

.. code-block:: none

    python -m glace.layout.strip build/gds/pfal_buf_1.gds pfal_buf_1

It fails on a strip that is not 0.20 um wide, is off a track, has Metal2 outside y = 0.36 to 3.42 um, or reaches a Metal1 rail through a Via1, and on a cell with no PC pin. With ``--unclocked`` it checks a cell that has no PC port instead, and fails on a PC label or any Metal2 in it. tests/test_strip.py runs one check or the other on every cell of signoff/glace.toml, by whether the cell's schematic has a PC port.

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

The device widths of pfal_buf_1 come from the sizing study of doc/sizing.rst, which picks the allowed sizing of least energy per cycle. The cell is drawn by glace/layout/pfal.py, which pfal_nand2_1 shares, and its script cells/pfal_buf_1/pfal_buf_1_layout.py holds only its NMOS row, its sizing keys, its inputs and the crossing of A_N. The widths are read from table [chosen] of benches/sizing/pfal_buf_1.toml, in um, and the schematic cells/pfal_buf_1/pfal_buf_1.spice carries the same widths. All devices have L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
   * - w_function
     - XMF1 (gate A), XMF2 (gate A_N)
   * - w_discharge
     - XMD1 (gate A_N), Y to VSS, and XMD2 (gate A), Y_N to VSS
   * - w_latch_n
     - XMN1, XMN2
   * - w_latch_p
     - XMP1, XMP2

Each device is split into equal fingers. The script tries up to six fingers for each function and latch device and one for each discharge device, and keeps the narrowest cell in whole sites. Among cells of equal width it keeps one whose fingers add up to the chosen width exactly, and then the one with the fewest fingers. A finger width that is off the 5 nm grid is rounded to it, so the drawn width can differ from the schematic's by up to 2.5 nm per finger, which is within the 1% to which LVS compares sizes. A finger is at least 0.30 um wide, so that it holds a contact. Each candidate is drawn before it is accepted, so one whose crossing reaches a PMOS island or whose pads find no Metal2 track gives way to the next. The script stops with a message when no drawing fits. Its plan for the widths in [chosen] is printed by:

.. code-block:: none

    .venv/bin/python cells/pfal_buf_1/pfal_buf_1_layout.py --plan

The following widths were drawn and passed the drawn checks of ``signoff run signoff/glace.toml --only drc,abutment,lvs,pex,lef,original,rebuilt,faults``, with [chosen], the schematic and the committed LEF set to them. The first row is the chosen sizing, and the next two hold it at the other widths of w_discharge that the sweep tries. The others keep the function and latch widths of earlier trials. The fingers are those printed by ``--plan``, and the area is signoff's figure pfal_buf_1.area_um2.

.. list-table::
   :header-rows: 1

   * - w_function (um)
     - w_discharge (um)
     - w_latch_n (um)
     - w_latch_p (um)
     - Fingers: function, discharge, latch NMOS, latch PMOS
     - Width (sites)
     - Area (um2)
   * - 2.5
     - 0.3
     - 0.75
     - 1.5
     - 2, 1, 1, 2
     - 10
     - 18.14
   * - 2.5
     - 0.5
     - 0.75
     - 1.5
     - 2, 1, 1, 2
     - 10
     - 18.14
   * - 2.5
     - 0.75
     - 0.75
     - 1.5
     - 2, 1, 1, 2
     - 10
     - 18.14
   * - 2.0
     - 0.3
     - 1.0
     - 1.5
     - 2, 1, 1, 2
     - 11
     - 19.96
   * - 2.5
     - 0.3
     - 1.0
     - 1.0
     - 2, 1, 1, 2
     - 11
     - 19.96
   * - 3.0
     - 0.3
     - 1.5
     - 2.0
     - 3, 1, 2, 2
     - 16
     - 29.03
   * - 3.0
     - 0.75
     - 1.5
     - 2.0
     - 3, 1, 2, 2
     - 16
     - 29.03

The cell has one NMOS diffusion row over the substrate tie and two PMOS islands under the n-well tie, on one grid of diffusion contacts 0.51 um apart. At the chosen widths (2.5, 0.3, 0.75 and 1.5 um) the rows read left to right as in the table, with each gate between the two diffusions that it separates. The y coordinates of the rows and of the poly contacts are those that ``--plan`` prints.

.. list-table::
   :header-rows: 1

   * - Row
     - Diffusions and gates
   * - PMOS, y from 2.55 to 3.30 um
     - PC, gate Y_N (XMP1), Y, gate Y_N (XMP1), PC, then three empty columns, then PC, gate Y (XMP2), Y_N, gate Y (XMP2), PC
   * - NMOS, y from 0.48 to 1.73 um
     - VSS, gate Y_N (XMN1), Y, gate A (XMF1), PC, gate A (XMF1), Y, gate A_N (XMD1), VSS, gate A (XMD2), Y_N, gate A_N (XMF2), PC, gate A_N (XMF2), Y_N, gate Y (XMN2), VSS

The order is the same at other widths. The latch NMOS sit at the outer ends, from a VSS or Y diffusion at the side to Y (Y_N on the right). The function fingers follow inward and alternate PC and Y. The discharge pair lies between the two halves on a VSS diffusion of its own, XMD1 on the Y of the left half and XMD2 on the Y_N of the right half. An even number of function fingers ends on Y and Y_N, which the pair then shares. An odd number ends on PC, and the pair takes a break in the Activ at each side, with a Y and a Y_N diffusion of its own, which costs four columns. Each PMOS island holds the latch PMOS of one side over that side's latch NMOS and ends on PC at its inner side.

The discharge fingers start at the bottom of the NMOS row, like the others, and a taller finger beside one steps its Activ 0.07 um (Gat.d) from the poly of the shorter finger. The Y and Y_N diffusions beside the pair therefore take their contacts low, within the height of the discharge finger. Every PC diffusion of the NMOS runs down to a Metal1 bus at y = 0.44 to 0.65 um, and every PC diffusion of the PMOS runs up to a bus at y = 3.13 to 3.34 um. The buses keep 0.22 um (M1.e) from the rails. The NMOS bus breaks 0.31 um clear of the pair's VSS and of the diffusions beside the pair, whose contacts sit at its height. Each piece of the bus that is shorter than 0.77 um grows over the latch drain beside it, to 0.31 um from the latch's VSS column, and that drain then takes its contacts above the bus. With two function fingers a side the latch NMOS must therefore be at least 0.58 um wide, and with a latch NMOS of 0.5 um the plan takes three or four function fingers a side (15 sites at w_function = 2.5 um). The strip lands on one piece and on the PMOS bus, and the other piece takes a Metal2 jumper to the PMOS bus on a track of its own, which the LEF lists under OBS. The outer VSS diffusions drop to the rail outside the span of the bus, and the pair's VSS drops to it through the break. The Y diffusions of each row are joined by a Metal1 strap, which lies 0.625 to 0.785 um below the poly contacts in the NMOS and as far above them in the PMOS, and the Y_N diffusions on the right likewise. Diffusion metal of another net stops 0.18 um short of a strap. Where a column ends next to metal of another net, its metal ends flush with the last contact and is 0.26 um wide there, which gives the endcap of M1.c1 at the sides instead.

All poly contacts lie in one row 0.22 um (Cnt.e) above the top of the taller NMOS, which is taken as at least 1.455 um so that the NMOS PC and VSS contacts fit under the straps. At the chosen widths the row is at y = 1.95 um. The PMOS starts at least 0.73 um above the same NMOS top, so that each PFET endcap keeps 0.18 um (Gat.b) from the poly pads. The function fingers of each side end on a poly bar under the input pad, with a contact on each finger. The latch fingers of one device are joined by poly under the NMOS (y = 0.28 to 0.41 um) and over the PMOS. The innermost latch NMOS finger of each side continues straight up into a PMOS finger of the same gate net, and this link carries the poly contact of the cross-coupling.

The gates of the pair are in the order A_N, A, the reverse of the inputs' pads, so A_N crosses over A. The A pad runs from the fingers of XMF1 over the gate of XMD1 to a contact on XMD2. XMD1 has no contact. Its gate continues up past the row of poly contacts to a poly run at 0.33 to 0.46 um above the row (y = 2.28 to 2.41 um at the chosen widths), 0.18 um (Gat.b) above the poly pad of XMD2, and the run comes down onto the first finger of XMF2. The drawing refuses a plan in which a PMOS island comes within 0.07 um (Gat.d) of the run or a PMOS gate within 0.18 um (Gat.b). At the chosen widths three latch PMOS fingers a side would bring the right island over the end of the run.

Y_N crosses to the link on the left 0.285 to 0.445 um below the poly contacts, and Y crosses to the link on the right as far above them. Y runs from its NMOS strap to its PMOS strap at the left side of the cell and Y_N at the right side, each 0.18 um clear of the other output's link contact, so the two outputs cross without touching.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Metal2 tracks for access at the chosen widths (x, um)
   * - A
     - Metal1 pad 0.21 um high from the XMF1 fingers to XMD2
     - 1.68, 2.16, 2.64
   * - A_N
     - Metal1 pad 0.21 um high over the XMF2 fingers
     - 3.12
   * - Y
     - Metal1 at the left side, 0.21 um wide on the first track
     - 0.24
   * - Y_N
     - Metal1 at the right side, 0.21 um wide on the last track
     - 4.56
   * - PC
     - Metal2 strip
     - 1.20
   * - VDD, VSS
     - Metal1 rails
     -

The strip takes the track nearest the middle of the cell over a piece of each bus, and each input pad takes a free track over it, so the tracks move with the widths. At the chosen widths the strip lands on the left piece of the NMOS bus and the jumper on the right piece runs on the track at x = 3.60 um, so the A pad also covers the strip's track and the A_N pad the jumper's, and neither is listed.

The PMOS bodies are tied to VDD only through the n-well tie, and the NMOS bodies to VSS through the substrate tie. Rule pSD.j keeps an NFET gate 0.30 um from the pSD over the substrate tie, so the NMOS starts at y = 0.48 um, and rule NW.d keeps N+ Activ 0.31 um from the NWell at y = 1.75 um, so that the template alone allows NMOS fingers of 0.96 um. The NWell and the pSD over the PMOS are therefore raised to 0.31 um above the NMOS top between x = 0.38 um and 0.38 um from the right side, which is y = 2.04 um at the chosen widths. The raised part ends 0.62 um inside the NWell's outer edge (NW.a), and the template's edges are kept at both sides of the cell, so the cell abuts the kit's cells unchanged.

Near the sides the template's NWell still limits N+ Activ to y = 1.44 um. A latch NMOS finger wider than 0.96 um is moved in from the side until it keeps 0.31 um (NW.d) from that NWell and its gate keeps 0.30 um (pSD.j) from the pSD. Its outer diffusion stays at y = 1.44 um and steps up 0.23 um (Act.c) away from the gate.

The NMOS row sets the width of the cell. Its nine diffusion columns, around eight gates, span 4.08 um. A latch NMOS of 0.96 um or less needs 0.305 um at each side, so at the chosen widths the row needs 4.69 um (the figure that ``--plan`` prints) and the cell is 10 sites wide, one more than before the discharge pair. A latch NMOS of 1.0 um puts the outer VSS diffusions 0.575 um in from each side, and the same function width then gives 11 sites. Three function fingers of 1.0 um with two latch NMOS fingers of 0.75 um give 15 columns and 16 sites.

pfal_nand2_1
------------

pfal_nand2_1 is drawn with klayout.db by glace/layout/pfal.py, the drawing of pfal_buf_1, and its script cells/pfal_nand2_1/pfal_nand2_1_layout.py holds its own NMOS row, the joining of the series node n1 and the crossings of its inputs. lclayout was tried first, on the schematic before the discharge network, and did not give a cell. At the chosen widths the runner stops before lclayout starts, because 2.5 um in three fingers of at most 0.96 um is off the 5 nm grid (``device XMF1: 2500 nm in 3 fingers is off the 5 nm grid``). With XMF1 and XMF2 set to 2.4 um for the trial, the netlist held 28 fingers, and lclayout had not finished its first attempt after 14 minutes, when it was stopped. No GDS was written, so there is no DRC result or width to report.

The script reads table [chosen] of benches/sizing/pfal_nand2_1.toml, in um. All devices have L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
   * - w_parallel
     - XMF1 (gate A_N), XMF2 (gate B_N), PC to Y
   * - w_series
     - XMF3 (gate A), PC to n1, and XMF4 (gate B), n1 to Y_N
   * - w_discharge
     - XMD1 (gate A), Y to d1, and XMD2 (gate B), d1 to VSS, XMD3 (gate A_N) and XMD4 (gate B_N), Y_N to VSS
   * - w_latch_n
     - XMN1, XMN2
   * - w_latch_p
     - XMP1, XMP2

Fingers are chosen as for pfal_buf_1, with up to six per function or latch device and one per discharge device, and the narrowest cell in whole sites is kept. Its plan is printed by:

.. code-block:: none

    .venv/bin/python cells/pfal_nand2_1/pfal_nand2_1_layout.py --plan

The PMOS islands, the latch NMOS at both ends, the links, the crossings of Y and Y_N, their side runs, the PC buses and the raised NWell are those of pfal_buf_1. The NMOS row between the latches holds the Y side of both networks, then the Y_N side. At the chosen widths it reads, left to right:

.. list-table::
   :header-rows: 1

   * - Row
     - Diffusions and gates
   * - PMOS, y from 2.72 to 3.22 um
     - PC, then four fingers of XMP1 (gate Y_N) alternating Y and PC, then 15 empty columns, then PC and four fingers of XMP2 (gate Y) alternating Y_N and PC
   * - NMOS, y from 0.48 to at most 1.73 um
     - VSS, gate Y_N (XMN1), Y, three fingers of XMF1 (gate A_N) alternating PC and Y, break, VSS, gate B (XMD2), d1, gate A (XMD1), Y, three fingers of XMF2 (gate B_N) alternating PC and Y, break, VSS, gate A_N (XMD3), Y_N, gate B_N (XMD4), VSS, break, n1, four fingers of XMF3 (gate A) alternating PC and n1, four fingers of XMF4 (gate B) alternating Y_N and n1, break, Y_N, gate Y (XMN2), VSS

The fingers are 1.0 um (XMF1, XMF2), 1.25 um (XMF3, XMF4), 0.3 um (XMD1 to XMD4), 1.25 um (latch NMOS) and 0.5 um (latch PMOS, four per device). A break in the Activ is placed wherever two sections would meet on different nets, and it costs one column. XMF3 starts on PC for an odd number of fingers and on n1 for an even number, so that it always ends on the n1 diffusion that it shares with XMF4.

Each series device is drawn as parallel fingers of itself, so n1 is one node. The n1 diffusions of XMF3 rise to an n1 strap at the height of the Y strap. The n1 diffusions of XMF4 drop to an n1 bus beside the VSS rail, at the height of the PC bus, and the Y_N diffusions between them start 0.18 um (M1.b) above that bus. The first n1 diffusion of XMF4 reaches both the strap and the bus. XMD1 and XMD2 share d1, which has no contact. The Y_N diffusion of XMD3 and XMD4 lies left of the n1 strap, so it rises past the level of the straps to the Y_N crossing, and the Y_N strap starts at the first Y_N diffusion of XMF4. The discharge fingers start at the bottom of the row, as in pfal_buf_1, and the PC bus breaks 0.31 um clear of their diffusions, so the VSS of XMD2 and the VSS of XMD3 and XMD4 split it into three pieces, under XMF1, XMF2 and XMF3. At the chosen widths the strip runs on the track at x = 5.52 um over the piece under XMF2, and the other two pieces take Metal2 jumpers to the PMOS bus on the tracks at x = 2.64 and 8.40 um.

Every input meets both halves of the row, so the inputs cross each other above the row of poly contacts. The gates are placed so that the crossings nest:

.. list-table::
   :header-rows: 1

   * - Input
     - Pad (Metal1, 0.21 um high, in the row of poly contacts)
     - Crossing
   * - A_N
     - from the XMF1 fingers over XMD2, XMD1 and XMF2 to XMD3
     - none
   * - B_N
     - over XMD4
     - the fingers of XMF2 have no contacts and are joined by a poly bar under the A_N pad, which rises at the last finger to a poly run 0.33 to 0.46 um above the row and comes down onto XMD4 over the contact of XMD3
   * - A
     - over the XMF3 fingers
     - the gate of XMD1 rises to a poly contact 0.705 um above the row, and a Metal1 run on the rows of the PMOS straps, 0.625 to 0.785 um above the row, leads to a poly contact over the first finger of XMF3
   * - B
     - over the XMF4 fingers
     - the gate of XMD2 rises to a poly run 1.035 to 1.165 um above the row, 0.18 um (Gat.b) above the poly pads of the A run, and comes down onto the first finger of XMF4

The B_N run lies inside the span of the A run and the A run inside that of the B run, so no run meets a rising gate of another input. The runs lie between the PMOS islands, and the drawing refuses a plan in which a PMOS island comes within Gat.d or Gat.b of a poly run, or the Metal1 of another net within M1.b of the Metal1 run. The A run is not part of the A pin, and the LEF lists it under OBS. Every pad is grown along the row of poly contacts until it holds a Via1 on a free Metal2 track and has the area of rule M1.d (0.09 um2), and it keeps 0.18 um from the pads and link contacts beside it. At the chosen widths A_N holds a Via1 on every track from x = 1.68 to 6.48 um except those of the jumper and the strip, B_N on the track at x = 7.44 um, A on 8.88 and 9.36 um and B on 10.32 to 11.76 um.

The row may be moved sideways within the spare width of the cell to let a pad reach a track. The poly contact of each link sits 0.03 um in from its gate, the most that Gat.b to the next input pad allows, which brings the outer columns 0.03 um closer to the sides. Beside a shorter finger, a taller one steps its Activ down 0.23 um (Act.c) from its own gate, so that the function fingers next to a latch NMOS keep 0.31 um (NW.d) from the template's NWell at the sides. Where a PMOS island reaches the outer column, that column is at least 0.265 um from the side, so that the Activ keeps 0.18 um (pSD.c) inside the template's pSD. The inward link contacts and the Activ step of 0.23 um are chosen by the pfal_nand2_1 script, and pfal_buf_1 keeps its link contacts on the gates and steps its Activ 0.07 um (Gat.d).

The 25 columns span 12.24 um, and the latch NMOS of 1.25 um puts the outer columns 0.73 um from the sides, so at the chosen widths the row needs 13.70 um, which fits 29 sites. Before the discharge network the cell was 24 sites wide.

The following width sets passed the drawn checks of ``signoff run signoff/glace.toml --only drc,abutment,lvs,pex,lef,original,rebuilt,faults``, with [chosen], the schematic and the committed LEF set to them. The first row is the chosen sizing, and the next two hold it at the other widths of w_discharge that the sweep tries. The others keep the function and latch widths of earlier trials. The fingers are those printed by ``--plan``, and the area is signoff's figure pfal_nand2_1.area_um2.

.. list-table::
   :header-rows: 1

   * - w_parallel (um)
     - w_series (um)
     - w_discharge (um)
     - w_latch_n (um)
     - w_latch_p (um)
     - Fingers: parallel, series, discharge, latch NMOS, latch PMOS
     - Width (sites)
     - Area (um2)
   * - 3.0
     - 5.0
     - 0.3
     - 1.25
     - 2.0
     - 3, 4, 1, 1, 4
     - 29
     - 52.62
   * - 3.0
     - 5.0
     - 0.5
     - 1.25
     - 2.0
     - 3, 4, 1, 1, 4
     - 29
     - 52.62
   * - 3.0
     - 5.0
     - 0.75
     - 1.25
     - 2.0
     - 3, 4, 1, 1, 4
     - 29
     - 52.62
   * - 2.5
     - 4.0
     - 0.3
     - 0.75
     - 1.5
     - 2, 3, 1, 1, 2
     - 22
     - 39.92
   * - 1.5
     - 3.0
     - 0.3
     - 0.5
     - 0.5
     - 2, 3, 1, 1, 1
     - 22
     - 39.92
   * - 2.5
     - 5.0
     - 0.3
     - 1.0
     - 1.0
     - 2, 4, 1, 1, 2
     - 26
     - 47.17
   * - 1.5
     - 2.0
     - 0.3
     - 1.5
     - 2.0
     - 2, 2, 1, 2, 2
     - 23
     - 41.73
   * - 4.0
     - 6.0
     - 0.3
     - 1.5
     - 2.0
     - 3, 5, 1, 2, 3
     - 30
     - 54.43

A w_parallel of 1.0 um cannot be drawn beside a latch NMOS of 0.5 um. Its piece of the PC bus under XMF1 is shorter than 0.77 um, so it grows over the latch drain, which is too short for contacts above the bus. The script then stops with a message, and the eight cases of tests/test_finish.py with w_parallel = 1.0 um and w_latch_n = 0.5 um, at w_discharge of 0.3 and 0.75 um, are expected failures. The same corners with w_latch_n = 1.5 um draw.

pfal_ha_1
---------

pfal_ha_1 is drawn with klayout.db by cells/pfal_ha_1/pfal_ha_1_layout.py, because lclayout gave no placement for it (see lclayout above). The script reads the device widths from table [chosen] of benches/sizing/pfal_ha_1.toml, in um, and the schematic cells/pfal_ha_1/pfal_ha_1.spice carries the same widths. All devices have L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
   * - w_series
     - XMF1 to XMF10
   * - w_parallel
     - XMF11, XMF12
   * - w_latch_n
     - XMN1 to XMN4
   * - w_latch_p
     - XMP1 to XMP4
   * - w_discharge
     - XMD1 to XMD12

Every device is one finger lying on its side. Its gate is a horizontal poly line across an Activ island, and its width is the width of the island in x, rounded to the 5 nm grid. Each series pair is therefore a stack of two gates around a midpoint (n1 to n5, d1 to d5) that is a single diffusion without contacts, and no width of the sizing range needs fingers. Every discharge pair has an island of its own, so no two pairs share a midpoint. A latch NMOS or discharge device narrower than 0.30 um, or any other device narrower than 0.37 um, cannot hold its contacts, and the script stops with a message. The plan for the widths in [chosen] is printed by:

.. code-block:: none

    .venv/bin/python cells/pfal_ha_1/pfal_ha_1_layout.py --plan

It gives the width and the x of every column of the table below except the latches. The columns read left to right as in the table, and the rows of each column from the bottom up, each gate between the two diffusions that it separates. The carry latch at the right side is the mirror image of the sum latch, with CO_N in place of S and CO in place of S_N. The discharge columns are named after their midpoints (D1 to D5) or, for the two single devices, after the devices (D9, D10).

.. list-table::
   :header-rows: 1

   * - Column
     - Rows from the bottom
   * - Sum latch, NMOS
     - two islands side by side: VSS, gate S (XMN2), S_N, and VSS, gate S_N (XMN1), S
   * - Sum latch, PMOS
     - one island over both: S, gate S_N (XMP1), PC, gate S (XMP2), S_N
   * - D3
     - VSS, B_N (XMD6), d3, A (XMD5), S_N
   * - D2
     - VSS, B_N (XMD4), d2, A_N (XMD3), S
   * - D1
     - VSS, B (XMD2), d1, A (XMD1), S
   * - D4
     - VSS, B (XMD8), d4, A_N (XMD7), S_N
   * - X1
     - PC, A (XMF1), n1, B_N (XMF2), S, B (XMF4), n2, A_N (XMF3), PC
   * - X2
     - PC, A (XMF5), n3, B (XMF6), S_N, B_N (XMF8), n4, A_N (XMF7), PC
   * - AND
     - PC, A (XMF9), n5, B (XMF10), CO
   * - Pair
     - PC, B_N (XMF12), CO_N, and in a second island above it CO_N, A_N (XMF11), PC
   * - D5
     - VSS, B (XMD12), d5, A (XMD11), CO_N
   * - D9
     - VSS, A_N (XMD9), CO
   * - D10
     - VSS, B_N (XMD10), CO
   * - Carry latch
     - as the sum latch, mirrored

The stacks span y = 0.37 to 2.31 um, and their gate lines start at y = 0.71, 1.02, 1.53 and 1.84 um. The lower PC rows lie under a Metal1 bus at y = 0.44 to 0.65 um and the upper ones under a bus at y = 2.08 to 2.29 um, which rises at each end to the PC row of the latch PMOS (y = 2.51 to 2.67 um). The strip lands on both buses with one Via1 each.

The discharge columns lie between the latches and the stacks, outside the lower PC bus, so the VSS row at the bottom of each island drops straight to the rail. D1, D2 and D5 end on the output row of the stacks, and their islands span y = 0.37 to 1.49 um with gates at y = 0.71 and 1.02 um. D3, D4, D9 and D10 end on S_N or CO, which run at y = 3.02 to 3.23 um above the upper bus. Their islands reach y = 2.65 um, under the upper bus, to a row of contacts at y = 2.42 um, and from each of them Metal1 rises to that run. Within 0.18 um of a rise the upper bus is one contact high (y = 2.08 to 2.24 um), so that it keeps M1.b from the rise while the Activ keeps 0.35 um (NW.d) from the NWell at y = 3.00 um. Each tall island rises on its own, because a rise wider than 1 um over the narrow bus would need the 0.22 um of M1.e. D3 has its gates at y = 0.71 and 1.02 um. D4 takes the two upper gate lines of X1 (B at 1.53 um and A_N at 1.84 um). D9 and D10 have one gate each, at the middle of the Metal1 track of their input (y = 1.69 and 0.89 um).

The inputs run in poly along the gate lines and on three Metal1 tracks: TRACK1 (y = 0.85 to 1.06 um) and TRACK3 (y = 1.65 to 1.86 um) over the midpoints of the stacks, and TRACK5 (y = 2.47 to 2.68 um) above the upper bus.

- A is one line across X1, X2 and the AND. It starts left of X1 on a pad on TRACK1, whose Metal1 carries A left to the pads that end the A gates of D1 and D3, and right over X1. There a Metal2 jumper takes A up to TRACK5, which runs on to the right of D5, where the A gate of D5 rises to a contact.
- A_N is one line from D2 over D1, through D4 and X1, across X2, over the AND, where it has a contact under the A_N pin, and through the upper island of the pair to a pad on TRACK3 right of the pair. That TRACK3 run carries A_N to a pad that ends the gate of D9.
- B leaves X1 on its upper inner line. To the left this line runs through D4 and drops to the lower gate of D1. To the right it jogs down between X1 and X2 onto the lower inner line of X2 and the AND, with a contact on the jog. Right of the AND it rises to y = 1.285 to 1.415 um, crosses the pair between its two islands and drops to the lower gate of D5.
- B_N has five pieces of poly. The line of X1 ends on a pad right of X1, whose Metal1 joins the B_N run on TRACK1 over X2 and the AND and also rises to TRACK3, which carries B_N back over X1 to a riser between D3 and D2. The lower gates of D3 and D2 are one line on that riser. The line of X2 has a pad of its own onto TRACK1. The line of the pair runs from a pad on TRACK1 left of it to a pad right of it, whose TRACK1 run carries B_N to a pad that ends the gate of D10.

In each latch the inner output, next to the stacks, has the inner NMOS island and the lowest PMOS row, and the outer output has the outer island and the highest PMOS row. The gates of the two NMOS islands rise between them to contacts at two heights, where each output's Metal1 crosses over to the other island's gate. The lower PFET gate takes its contact at the side of the cell on the outer output's Metal1, and the upper PFET gate drops beside the PMOS onto the inner output's row. S and CO_N reach their stacks at the height of the output rows, over the output rows of D2 and D1 or of D5. S_N and CO rise at the sides of the cell to their run at y = 3.02 to 3.23 um, which the tall discharge islands meet, and from which a Metal2 jumper takes each down to the output row of X2 and of the AND. These two jumpers and the one of A are the only Metal2 apart from the strip, and each is on a track that no pin needs.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
   * - A
     - Metal1 on TRACK5 from X1 to D5, y = 2.47 to 2.68 um
   * - A_N
     - Metal1 over the AND, y = 1.65 to 1.86 um
   * - B
     - Metal1 over X2, y = 1.65 to 1.86 um
   * - B_N
     - Metal1 over X2 and the AND, y = 0.85 to 1.06 um
   * - S, S_N, CO
     - output rows of X1, X2 and the AND, y = 1.26 to 1.47 um
   * - CO_N
     - lower CO_N row of the pair, y = 0.95 to 1.16 um
   * - PC
     - Metal2 strip, on the track nearest the middle of the cell that both buses hold and that leaves each pin a free track
   * - VDD, VSS
     - Metal1 rails

The NWell and pSD are opened over the stacks and the discharge columns. Under each latch PMOS, which starts at y = 1.93 um, both are lowered to y = 1.59 um from 0.38 um in from the side, so that the template's edges stay at the sides of the cell. The first and the last discharge column start 0.62 um beyond the latch PMOS, which keeps their tall islands 0.31 um (NW.d) from the lowered NWell. Over the stacks the NWell starts at y = 3.00 um, higher than the 2.62 um that NW.d alone needs for the stacks. The kit's DRC derives nBuLay from the NWell of two rows that meet, wherever that NWell is thicker than 2.99 um. With the NWell at 2.62 um, signoff's abutment check found a latch facing the stacks of the next row, which left two pieces of nBuLay offset in y and 1.32 um apart (NBL.b, 1.5 um). From 3.00 um the NWell over the stacks never takes part in nBuLay, whatever the neighbouring cell.

The width in sites follows from the five widths. At the chosen widths with w_discharge = 0.3 um the stacks take 24.0 um and the gaps between them 2.47 um, the seven discharge islands 2.10 um and the gaps beside them 5.29 um, and the two latches up to D3 and from D10 12.10 um. Every 0.1 um of w_discharge adds 0.7 um. D3 keeps at least 1.02 um from the inner latch NMOS for the A pad between them, and the pads, risers and drops set the other gaps beside the discharge islands, which do not depend on the widths.

The following width sets were drawn and passed the drawn checks of ``signoff run CONFIG --only drc,abutment,lvs,pex,lef,original``, where CONFIG differs from signoff/glace.toml in listing pfal_ha_1 alone and in taking its GDS, LEF and schematic at those widths from a scratch folder. The first row is [chosen] with w_discharge = 0.3 um, and ``signoff run signoff/glace.toml --only drc,abutment,lvs,pex,lef,original,rebuilt,faults`` also passed for pfal_ha_1 at it. The next two rows hold the other discharge widths of the sweep. The others are the width sets of the earlier sweep of the function and latch widths, each at both ends of the discharge range. The area is signoff's figure pfal_ha_1.area_um2. tests/test_finish.py draws the first three rows and, with 0.3 and 0.75 um, the six sets of the table that it drew before (all but w_series = 8.0 and 2.55 um), and holds each to its width in sites.

.. list-table::
   :header-rows: 1

   * - w_series (um)
     - w_parallel (um)
     - w_latch_n (um)
     - w_latch_p (um)
     - w_discharge (um)
     - Width (sites)
     - Area (um2)
   * - 7.0
     - 3.0
     - 2.0
     - 3.0
     - 0.3
     - 96
     - 174.18
   * - 7.0
     - 3.0
     - 2.0
     - 3.0
     - 0.5
     - 99
     - 179.63
   * - 7.0
     - 3.0
     - 2.0
     - 3.0
     - 0.75
     - 103
     - 186.88
   * - 8.0
     - 4.0
     - 2.0
     - 3.0
     - 0.3
     - 105
     - 190.51
   * - 8.0
     - 4.0
     - 2.0
     - 3.0
     - 0.75
     - 111
     - 201.40
   * - 4.0
     - 2.5
     - 0.75
     - 1.5
     - 0.3
     - 66
     - 119.75
   * - 4.0
     - 2.5
     - 0.75
     - 1.5
     - 0.75
     - 73
     - 132.45
   * - 2.0
     - 1.0
     - 0.5
     - 0.5
     - 0.3
     - 48
     - 87.09
   * - 2.0
     - 1.0
     - 0.5
     - 0.5
     - 0.75
     - 55
     - 99.79
   * - 6.0
     - 4.0
     - 1.5
     - 2.0
     - 0.3
     - 88
     - 159.67
   * - 6.0
     - 4.0
     - 1.5
     - 2.0
     - 0.75
     - 94
     - 170.55
   * - 3.0
     - 1.5
     - 1.0
     - 1.0
     - 0.3
     - 60
     - 108.86
   * - 3.0
     - 1.5
     - 1.0
     - 1.0
     - 0.75
     - 66
     - 119.75
   * - 5.0
     - 2.5
     - 1.5
     - 0.5
     - 0.3
     - 79
     - 143.34
   * - 5.0
     - 2.5
     - 1.5
     - 0.5
     - 0.75
     - 85
     - 154.22
   * - 2.0
     - 4.0
     - 0.5
     - 2.0
     - 0.3
     - 58
     - 105.24
   * - 2.0
     - 4.0
     - 0.5
     - 2.0
     - 0.75
     - 64
     - 116.12
   * - 2.55
     - 1.335
     - 0.615
     - 1.105
     - 0.3
     - 53
     - 96.16
   * - 2.55
     - 1.335
     - 0.615
     - 1.105
     - 0.75
     - 60
     - 108.86

cmos2pfal_1
-----------

cmos2pfal_1 is pfal_buf_1 with a static inverter, which makes A_INV from the CMOS input A, in place of the input A_N. It is drawn with klayout.db by glace/layout/pfal.py, the drawing of pfal_buf_1, and its script cells/cmos2pfal_1/cmos2pfal_1_layout.py holds its NMOS row and the inverter. At the trial widths the lclayout runner stops before lclayout starts (``device XMF1: 2500 nm in 3 fingers is off the 5 nm grid``), so lclayout gave no layout to compare.

The script reads table [chosen] of benches/sizing/cmos2pfal_1.toml, in um. That table holds the widths that the sizing sweep of the cell picked, and the schematic cells/cmos2pfal_1/cmos2pfal_1.spice carries the same widths. All devices have L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
   * - w_function
     - XMF1 (gate A), XMF2 (gate A_INV)
   * - w_inv_n
     - XMIN
   * - w_inv_p
     - XMIP
   * - w_latch_n
     - XMN1, XMN2
   * - w_latch_p
     - XMP1, XMP2

The function and latch devices are split into fingers as in pfal_buf_1, and each inverter device is one finger. The plan for the widths in [chosen] is printed by:

.. code-block:: none

    .venv/bin/python cells/cmos2pfal_1/cmos2pfal_1_layout.py --plan

At the chosen widths (1.0, 0.3, 0.3, 1.0 and 3.0 um in the order of the table) the cell is 14 sites wide. The function and latch NMOS are one finger each, and each latch PMOS is three fingers of 1.0 um. The rows read left to right as follows, over 11 columns.

.. list-table::
   :header-rows: 1

   * - Row
     - Diffusions and gates
   * - PMOS, y from 2.30 to 3.30 um
     - Y, gate Y_N (XMP1), PC, gate Y_N (XMP1), Y, gate Y_N (XMP1), PC, then VDD, gate A (XMIP), A_INV from y = 3.00 um, then the upper A_INV contact, then PC, gate Y (XMP2), Y_N, gate Y (XMP2), PC, gate Y (XMP2), Y_N
   * - NMOS, y from 0.48 to 1.48 um
     - VSS, gate Y_N (XMN1), Y, gate A (XMF1), PC, break, one empty column, VSS, gate A (XMIN), A_INV up to y = 0.78 um, break, the lower A_INV contact, one empty column, PC, gate A_INV (XMF2), Y_N, gate Y (XMN2), VSS

The latches, the function fingers, the links, the crossings and the side runs of Y and Y_N are those of pfal_buf_1. The inverter NMOS sits between the two halves of the row, with a break in the Activ on each side, and the inverter PMOS sits over it at the top of the PMOS row. One poly line is the gate of both, from under the NMOS to over the PMOS. It joins the poly bar of XMF1, so the Metal1 pad of A over that bar reaches the gates of XMF1, XMIN and XMIP. The source of the inverter NMOS drops to the VSS rail, and that of the PMOS rises to the VDD rail.

A_INV runs in poly under the Metal1 of the latch. A poly line rises from a contact at the drain of the inverter NMOS to the poly bar that joins the XMF2 fingers, which has no pad, and a second line rises from that bar to a contact beside the drain of the inverter PMOS, in the column after it. Each drain reaches its contact through Metal1.

The inverter breaks both PC buses. Its VSS and A_INV columns split the bus beside the VSS rail into a piece under XMF1 and a piece under XMF2, and each piece ends 0.31 um from the centre of the nearest inverter column, which allows for a widened contact there. Over the PMOS each island has a bus of its own, and the inner PC columns of the two islands drop to a PC bridge 0.625 to 0.835 um above the poly contacts, under the inverter PMOS. The strip lands on one NMOS piece and on the bridge or an island's bus, and a Metal2 jumper on a track of its own joins the other NMOS piece to the bridge or to the bus of an island, with a Via1 on each. At the chosen widths the strip is on the track at x = 2.16 um and the jumper on the track at x = 4.56 um, from y = 0.40 to 3.38 um, and the jumper lands on the bus of the right island. The jumper is the only Metal2 of the cell apart from the strip, and the LEF lists it under OBS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
   * - A
     - Metal1 pad 0.21 um high over the XMF1 fingers and the inverter gate, in the row of poly contacts
   * - Y, Y_N
     - Metal1 at the left and right side, as in pfal_buf_1
   * - PC
     - Metal2 strip
   * - VDD, VSS
     - Metal1 rails

The contact of A_INV at the NMOS drain is placed over the drain where it fits, which saves a column. There it sits 0.14 um right of the drain, Gat.b from the inverter gate, and its metal ends 0.16 um from the widened lowest contact of the next column (y = 0.83 to 0.99 um). The contact therefore starts at y = 1.125 um, where its metal keeps M1.b from that contact diagonally. To keep the same metal 0.18 um (M1.b) under the Y_N crossing, the row of poly contacts rises to y = 1.96 um or more. The contacts of the inverter PMOS start 0.18 um above the bridge, which keeps the row of poly contacts at or below y = 2.055 um. Where the raised row leaves no room for the latch PMOS or the inverter PMOS, or where a PMOS island would reach the column after the inverter, the contact takes that column instead, beside the drain and at the height of the drain's own contact, and the cell is one column wider. ``--plan`` then lists A_INV for two columns, of which the second has no diffusion.

At the chosen widths a PMOS finger can be at most 1.09 um tall, because the PMOS starts 0.51 um above the row of poly contacts, which sits 0.22 um above the NMOS top at y = 1.48 um. A latch PMOS of 2.5 or 3.0 um therefore takes at least three fingers a side, and each island spans at least four columns. Where an island would reach the columns of the inverter PMOS, the NMOS row takes an empty column on each side of the inverter, as many as the island needs, and the inverter PMOS moves into the room that they leave between the islands. ``--plan`` lists an empty column as -. At the chosen widths the islands take columns 0 to 3 and 7 to 10, and the inverter PMOS, its drain and the upper A_INV contact take columns 4 to 6. A latch NMOS of 1.0 um is moved in from the sides as in pfal_buf_1, which puts the outer columns at least 0.575 um from the sides, so the 11 columns need 6.25 um, which is 0.01 um more than 13 sites.

With one function finger a side, each piece of the NMOS bus holds a single PC column. An empty column does not break the bus, so a piece with an empty column beside it is 0.79 um long and holds a Via1 on a track. A piece of a broken bus that is shorter than 0.77 um (a Via1 with its endcaps and one track pitch) grows over the latch drain beside it, to 0.31 um from the latch's VSS column, and the latch drain then takes its contacts above the bus. That drain needs a function finger and a latch NMOS of at least 0.58 um, so a shorter one takes the empty columns even where the PMOS does not need them. This is how w_function of 0.3 and 0.5 um, and w_function = 1.0 um with w_latch_n = 0.5 um, are drawn.

The breaks in the NMOS bus, their growth, the empty columns, the bridge and the jumper are part of the shared drawing. pfal_buf_1 and pfal_nand2_1 break their bus at the VSS of their discharge devices and take jumpers as well, but have no empty column and no bridge. The crossings of their inputs above the row of poly contacts were added to the shared drawing later, and the GDS of cmos2pfal_1 built by ``make all`` at its chosen widths is the same on every layer (XOR) before and after.

The script draws every width set of the grid in benches/sizing/cmos2pfal_1.toml (w_function of 0.3, 0.5, 1.0 or 1.5 um, w_latch_n of 0.75 or 1.0 um, w_latch_p of 2.0, 2.5 or 3.0 um, w_inv_p of 0.3 or 0.5 um and w_inv_n of 0.3 um), and tests/test_finish.py draws the same grid with w_inv_n of 0.5 um as well. The inverter widths do not change the plan. Every width set of the grid passed the drawn checks of ``signoff run CONFIG --only drc,abutment,lvs,pex,lef,original``, where CONFIG differs from signoff/glace.toml in listing cmos2pfal_1 alone and in taking its GDS, LEF and schematic at those widths from a scratch folder. The same checks passed at the chosen widths with both inverter devices at 0.5 um, and at w_function = 1.0 um and w_latch_n = 0.5 um with w_latch_p of 1.0, 1.5 and 2.0 um. The chosen widths also passed the checks of signoff/glace.toml. The fingers are those that ``--plan`` prints, and the area is signoff's figure cmos2pfal_1.area_um2.

.. list-table::
   :header-rows: 1

   * - w_function (um)
     - w_latch_n (um)
     - w_latch_p (um)
     - Fingers: function, latch NMOS, latch PMOS
     - Empty columns a side
     - A_INV contact at the NMOS drain
     - Width (sites)
     - Area (um2)
   * - 0.3 or 0.5
     - 0.75
     - 2.0
     - 1, 1, 2
     - 1
     - beside it
     - 12
     - 21.77
   * - 0.3 or 0.5
     - 0.75
     - 2.5
     - 1, 1, 3
     - 1
     - beside it
     - 12
     - 21.77
   * - 0.3 or 0.5
     - 0.75
     - 3.0
     - 1, 1, 3
     - 1
     - beside it
     - 12
     - 21.77
   * - 0.3 or 0.5
     - 1.0
     - 2.0
     - 1, 1, 2
     - 1
     - beside it
     - 14
     - 25.40
   * - 0.3 or 0.5
     - 1.0
     - 2.5
     - 1, 2, 4
     - 1
     - beside it
     - 14
     - 25.40
   * - 0.3 or 0.5
     - 1.0
     - 3.0
     - 1, 1, 3
     - 1
     - beside it
     - 14
     - 25.40
   * - 1.0
     - 0.75
     - 2.0
     - 1, 1, 2
     - 0
     - beside it
     - 10
     - 18.14
   * - 1.0
     - 0.75
     - 2.5
     - 1, 1, 3
     - 1
     - beside it
     - 12
     - 21.77
   * - 1.0
     - 0.75
     - 3.0
     - 1, 1, 3
     - 1
     - beside it
     - 12
     - 21.77
   * - 1.0
     - 1.0
     - 2.0
     - 1, 1, 2
     - 0
     - beside it
     - 11
     - 19.96
   * - 1.0
     - 1.0
     - 2.5
     - 1, 2, 4
     - 1
     - beside it
     - 14
     - 25.40
   * - 1.0
     - 1.0
     - 3.0
     - 1, 1, 3
     - 1
     - beside it
     - 14
     - 25.40
   * - 1.5
     - 0.75
     - 2.0
     - 2, 1, 2
     - 0
     - beside it
     - 12
     - 21.77
   * - 1.5
     - 0.75
     - 2.5
     - 2, 1, 3
     - 0
     - beside it
     - 12
     - 21.77
   * - 1.5
     - 0.75
     - 3.0
     - 2, 1, 3
     - 0
     - beside it
     - 12
     - 21.77
   * - 1.5
     - 1.0
     - 2.0
     - 2, 2, 3
     - 0
     - over it
     - 13
     - 23.59
   * - 1.5
     - 1.0
     - 2.5
     - 2, 2, 4
     - 0
     - beside it
     - 14
     - 25.40
   * - 1.5
     - 1.0
     - 3.0
     - 2, 1, 3
     - 0
     - beside it
     - 14
     - 25.40

At 1.5, 1.0 and 2.0 um the A_INV contact fits over the NMOS drain, which saves a column. At 1.5, 0.75 and 2.0 um the two PMOS fingers of 1.0 um leave no room for the raised row of poly contacts, and at every other width set a PMOS island would reach the column after the inverter, so the contact takes that column. The tests also draw the 32 corners of the trial grid (w_function 1.5 to 3.0 um, w_latch_n 0.5 to 1.0 um, w_latch_p 1.0 to 2.0 um, each inverter device 0.3 or 0.5 um), none of which takes an empty column.

pfal2cmos_dlat_1
----------------

pfal2cmos_dlat_1 is drawn with klayout.db by cells/pfal2cmos_dlat_1/pfal2cmos_dlat_1_layout.py. It is a static CMOS cell on VDD and VSS with no power clock, so it has no PC strip and holds no Metal2. The script reads the widths from table [chosen] of benches/sizing/pfal2cmos_dlat_1.toml, in um, which the latch's sizing study picked (Sizing, section pfal2cmos_dlat_1), and the schematic cells/pfal2cmos_dlat_1/pfal2cmos_dlat_1.spice carries the same widths. All devices have L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
   * - w_latch_p
     - XMP1, XMP2
   * - w_latch_n
     - XMN1, XMN2
   * - w_write
     - XMW1 (gate D), XMW2 (gate D_N)
   * - w_enable
     - XME
   * - w_out_p
     - XMQP
   * - w_out_n
     - XMQN

EN is asserted only inside the hold interval of the phase that drives D, so the latch is written only while one rail of D is high and the other low. Both rails are low in wait and at the ends of evaluate and recover, and then nothing is written. An EN that rises before the driving phase reaches its top still writes the right value, but through a rail that is still rising, so the write fights the latch PMOS for longer and draws crossing current from VDD: 35.4 fJ a cycle at activity 0.5 with EN from 3T/16, against 7.9 fJ with the rule's strobe (Sizing, section pfal2cmos_dlat_1). The strobe must therefore not rise before the hold interval starts, and must stay above half VDD for at least 600 ps with 10 fF on Q at the slow corner.

lclayout was tried first, through ``python -m glace.layout.lclayout_run pfal2cmos_dlat_1 OUT.gds`` on the schematic at the trial widths, which differ from the chosen ones only in w_out_p (0.5 um). Every device was one finger. It had not finished its first attempt after 15 minutes, when it was stopped, and wrote no GDS, so there is no DRC result or width to report.

Every device is one finger, except that XMQP takes two fingers where one does not fit under the PMOS top, which at the chosen widths is above 1.17 um. A finger is at least 0.30 um wide. The plan for the widths in [chosen] is printed by:

.. code-block:: none

    .venv/bin/python cells/pfal2cmos_dlat_1/pfal2cmos_dlat_1_layout.py --plan

The NMOS row is one diffusion and the PMOS row two islands. Where a column holds both an NMOS and a PMOS gate, one poly line serves both. The rows read left to right:

.. list-table::
   :header-rows: 1

   * - Row
     - Diffusions and gates
   * - PMOS, up to y = 3.30 um
     - Q, gate M_N (XMQP), VDD, then over the latch M_N, gate M (XMP2), VDD, gate M_N (XMP1), M
   * - NMOS, from y = 0.48 um
     - Q, gate M_N (XMQN), VSS, gate EN (XME), T, gate D (XMW1), M_N, gate M (XMN2), VSS, gate M_N (XMN1), M, gate D_N (XMW2), T

With two fingers, XMQP reads VDD, gate M_N, Q, gate M_N, VDD over the NMOS columns of Q, VSS and T. Its second gate starts above the EN pad and joins the first in poly, and Q turns from its run at the left side to the middle column above the input stubs.

T meets three devices, so it takes both ends of the write pair, which a Metal1 strap at y = 0.89 to 1.05 um joins over the NMOS. The drains M_N and M and the VSS of the latch lie between them. The VSS contact sits under the strap, and each drain rises past it to a single contact at y = 1.28 um. The drain columns are 0.54 um from their neighbours, and the gates beside them are 0.285 um from the drain, so that they keep 0.07 um (Gat.d) from the raised diffusion. M_N runs in a band at y = 1.23 to 1.39 um to the output gate at the left and to the gate of XMN1 and XMP1, and M crosses to the gate of XMN2 and XMP2 one poly pad higher.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1
   * - D, D_N, EN
     - pad over the pin's gate line in the row of input pads (y = 1.73 um), with a stub that holds a Via1 on a Metal2 track
   * - Q
     - run at the left side from the NMOS to the PMOS, widened over the PMOS to hold a Via1 on the first track
   * - VDD, VSS
     - Metal1 rails

Each input stub takes the lowest height at which it reaches a free track M1.b clear of the other nets. The script tries the three nearest tracks of each pad, with the pads in every order, and keeps the choice whose highest stub is lowest. At the chosen widths Q, EN, D and D_N hold a Via1 on the tracks at x = 0.24, 0.72, 1.20 and 3.60 um.

The NWell and pSD are raised over the NMOS to 0.31 um above its highest Activ, from 0.38 um in from each side, as in the PFAL cells. The drain contacts put that Activ at y = 1.51 um at every width of the range, so the raised NWell starts at y = 1.82 um. XMW2 sits at the right side. Above 0.96 um its Activ comes within 0.31 um (NW.d) of the template's NWell at the side, and the cell widens by one site.

The chosen widths, the trial widths and all 64 corners of a range wider than the sizing study's grid were drawn: w_latch_p and w_latch_n at 0.3 and 0.5 um, w_write and w_enable at 0.3 and 1.0 um, w_out_n at 0.3 and 0.75 um and w_out_p at 0.3 and 1.5 um. Each drawing matched its schematic in ``signoff extract signoff/glace.toml pfal2cmos_dlat_1``, with [chosen] and the schematic set to its widths, and the kit's three KLayout decks, run as signoff runs them, found no error in any of them. Every corner with w_write = 1.0 um is 9 sites wide and every other one 8 sites, and XMQP takes two fingers at every corner with w_out_p = 1.5 um. tests/test_finish.py draws the same 66 width sets and holds each to its width in sites and to a Via1 on its own track for every pin. The drawn checks of ``signoff run signoff/glace.toml --only drc,abutment,lvs,pex,lef,original,rebuilt,faults`` passed at the chosen widths and at the trial widths, the first two rows of the table. Without faults, whose patch does not touch the latch, they also passed at the four corners below them, with [chosen], the schematic and the LEF set to each. The area is signoff's figure pfal2cmos_dlat_1.area_um2.

.. list-table::
   :header-rows: 1

   * - w_latch_p (um)
     - w_latch_n (um)
     - w_write (um)
     - w_enable (um)
     - w_out_p (um)
     - w_out_n (um)
     - Fingers of XMQP
     - Width (sites)
     - Area (um2)
   * - 0.3
     - 0.3
     - 0.5
     - 0.5
     - 0.3
     - 0.3
     - 1
     - 8
     - 14.52
   * - 0.3
     - 0.3
     - 0.5
     - 0.5
     - 0.5
     - 0.3
     - 1
     - 8
     - 14.52
   * - 0.3
     - 0.3
     - 0.3
     - 0.3
     - 0.3
     - 0.3
     - 1
     - 8
     - 14.52
   * - 0.3
     - 0.3
     - 0.3
     - 0.3
     - 1.5
     - 0.75
     - 2
     - 8
     - 14.52
   * - 0.5
     - 0.5
     - 1.0
     - 0.3
     - 0.3
     - 0.3
     - 1
     - 9
     - 16.33
   * - 0.5
     - 0.5
     - 1.0
     - 1.0
     - 1.5
     - 0.75
     - 2
     - 9
     - 16.33

The script stops with a message for a width below 0.30 um, for a w_out_p that fits in neither one nor two fingers (above 2.08 um at the chosen widths), and for a w_latch_p that leaves no room for the poly contacts under the latch PMOS (above 1.17 um).
