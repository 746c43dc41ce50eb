Cells
=====

Every PFAL cell is a cross-coupled inverter pair whose PMOS sources are on the power clock PC and whose NMOS sources are on VSS, with the NMOS function network of each output in parallel with that output's PMOS, from PC to the output. Each output also has a discharge network of NMOS from the output to VSS, gated by the complement of the output's function, so that it conducts exactly when the output must be low. Dual-rail inputs and outputs come in pairs (A, A_N). A pair is valid only while the phase that drives it holds, and both rails low means no data. All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um. The PMOS bodies are tied to VDD through the row's n-well tie, and VDD feeds no PFAL transistor otherwise.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Pins (besides VDD, VSS)
     - Transistors
     - State
   * - pfal_buf_1
     - Y = A
     - A, A_N, PC, Y, Y_N
     - 8
     - built
   * - pfal_nand2_1
     - Y = !(A & B)
     - A, A_N, B, B_N, PC, Y, Y_N
     - 12
     - built
   * - pfal_ha_1
     - S = A ^ B, CO = A & B
     - A, A_N, B, B_N, PC, S, S_N, CO, CO_N
     - 32
     - built
   * - cmos2pfal_1
     - Y = A, A is static CMOS
     - A, PC, Y, Y_N
     - 8
     - built
   * - pfal2cmos_dlat_1
     - Q follows D while EN is high
     - D, D_N, EN, Q
     - 9
     - built
   * - pfal_nor2_1
     - Y = !(A | B)
     - A, A_N, B, B_N, PC, Y, Y_N
     - 12
     - not built
   * - pfal_xnor2_1
     - Y = !(A ^ B)
     - A, A_N, B, B_N, PC, Y, Y_N
     - 20
     - not built
   * - a2n2p_buf_1
     - 2N2P buffer (reference)
     - A, A_N, PC, Y, Y_N
     - 4
     - not built
   * - a2n2n2p_buf_1
     - 2N-2N2P buffer (reference)
     - A, A_N, PC, Y, Y_N
     - 6
     - not built
   * - dcpal_buf_1
     - DCPAL buffer with footer (reference)
     - A, A_N, PC, PCB, Y, Y_N
     - 5
     - not built
   * - mpfal_buf_1
     - modified PFAL buffer
     - A, A_N, PC, PC2B, Y, Y_N
     - 8
     - not built

Power clock
-----------

PC is a trapezoid of period T with four equal intervals: wait (low), evaluate (rise), hold (high) and recover (fall), and every phase swings from 0 V to VDD. The inputs present while PC rises decide which output rail follows PC up. That rail holds while PC is high and follows PC down, and it stops falling at a residue of a few hundred millivolts when PC drops below the PMOS threshold. The residue stays until the end of the next wait, when the driver's rising rail turns on either the rail's function network, which empties it into PC while PC is still at 0 V, or its discharge network, which empties it into VSS. At 10 MHz both rails start evaluate within a few millivolts of 0 V. At 100 MHz with slow devices the series discharge pairs do not finish within wait. After a flip at ss, 1.08 V and -40 C with 10 fF on the outputs, the rail that must stay low still holds up to 0.29 V in pfal_nand2_1 and 0.50 V on S of pfal_ha_1 when evaluate starts, against 6 mV in pfal_buf_1 (extracted cells, ``make crossings``). The inputs stay high through evaluate, so the network goes on pulling that rail down while the other rises. The discharge network is needed because a residue left on the rail that must stay low holds the PMOS of the rising rail off and its latch NMOS on. With slow devices at 1.08 V and -40 C, where the residue is 0.53 to 0.55 V, both rails would then stall near half of VDD.

VDD must be up before any phase rises and stay up until every phase is back at 0 V. The PMOS sources on PC are p+ diffusions in the n-well, and the n-well is on VDD, so a phase more than a diode drop above VDD forward-biases those junctions and drives current from PC into VDD.

The discharge networks of the built cells are listed below. Every discharge device has the width w_discharge of the cell's sizing file.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rail
     - Discharge network to VSS
   * - pfal_buf_1
     - Y, Y_N
     - A_N, A
   * - pfal_nand2_1
     - Y
     - A and B in series
   * - pfal_nand2_1
     - Y_N
     - A_N and B_N in parallel
   * - pfal_ha_1
     - S
     - A and B in series, in parallel with A_N and B_N in series
   * - pfal_ha_1
     - S_N
     - A and B_N in series, in parallel with A_N and B in series
   * - pfal_ha_1
     - CO
     - A_N and B_N in parallel
   * - pfal_ha_1
     - CO_N
     - A and B in series

The cells are meant to work with VDD from 1.08 to 1.32 V and from -40 to 125 C, and that range is checked at 10 and 100 MHz. Above 100 MHz only the typical corner (tt, 1.20 V, 25 C) and the slow corner (ss, 1.08 V, 125 C) are run, on the schematics (``make sizing-fmax``, doc/sizing.rst). At every crossing of typical, slow and fast devices with 1.08, 1.20 and 1.32 V and -40, 25 and 125 C, at 10 and 100 MHz, with 1 fF and with max_capacitance on the outputs, the extracted pfal_buf_1, pfal_nand2_1 and pfal_ha_1, with the converters and buffers that drive them, hold the right rail through every hold, and pfal2cmos_dlat_1 reads every bit (``make crossings``, results in doc/crossings/). The bench of that command is described in the README.

Interface cells
---------------

cmos2pfal_1 drives a PFAL buffer core from A and from A inverted by a static inverter on VDD. A may change only while PC is in its wait interval. A change while PC rises decides the wrong rail. A change while PC is high or falling turns on the input NMOS of the rail that the latch holds low, which then conducts from PC through the latch NMOS to VSS until PC is low. The schematic study tools/study_cmos2pfal_hold.sp shows this path with latch and inverter devices of 0.5 um, not with the widths of the built cell (latch PMOS 3.0 um, latch NMOS 1.0 um, inverter 0.3 um), and the energy that such a change costs the built cell has not been measured. The rule is stated in the Liberty and Verilog views as a setup time against the rise of PC and a hold time against its fall.

pfal2cmos_dlat_1 is a static latch on VDD, written through both rails D and D_N while the CMOS enable EN is high and holding while EN is low, with a static CMOS output Q. EN must lie inside the hold interval of the phase that drives D.
