Counter block
=============

The block is not built yet. This page describes pfal_counter4 and cmos_counter4 as they will be built, and holds the timing rules that the cells and the energy runs must keep. Every part of it stands as a row of signoff/pending until it exists.

Power clock
-----------

The four phases pc0 to pc3 are trapezoids of period T with four equal intervals. Phase k lags phase 0 by kT/4.

.. list-table::
   :header-rows: 1

   * - Interval of pc(k)
     - Start
     - End
   * - evaluate (rise)
     - kT/4
     - kT/4 + T/4
   * - hold (high)
     - kT/4 + T/4
     - kT/4 + T/2
   * - recover (fall)
     - kT/4 + T/2
     - kT/4 + 3T/4
   * - wait (low)
     - kT/4 + 3T/4
     - kT/4 + T

Times are taken modulo T.

pfal_counter4
-------------

Each bit is a ring of four stages, one on each phase: a pfal_ha_1, a pfal_nand2_1 that applies the clear, and two pfal_buf_1. The value of bit i goes round the ring once per cycle. The half adder of bit i is on phase i, its NAND2 on phase i+1 and its buffers on phases i+2 and i+3 (modulo 4). The carry of bit i leaves its half adder on phase i and enters the half adder of bit i+1 on phase i+1, so the count is skewed by one phase per bit.

The NAND2 of bit i computes !(S & CLR_N), where S is the half adder's sum and CLR_N the clear on phase i. Its output rails are swapped into the buffer (Y_N drives A, Y drives A_N), so that the ring carries S & CLR_N.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Kind
     - Description
   * - hit
     - in
     - CMOS
     - one count per cycle while high, sampled by a cmos2pfal_1 on pc3
   * - clear_n
     - in
     - CMOS
     - synchronous clear, active low, sampled by a cmos2pfal_1 on pc0
   * - pc0 to pc3
     - in
     - power clock
     - the four phases
   * - en
     - in
     - CMOS
     - readout strobe, inside the hold interval of pc0
   * - count[3:0]
     - out
     - CMOS
     - the latched count
   * - VDD, VSS
     - supply
     -
     - rails

Input timing
~~~~~~~~~~~~

A cmos2pfal_1 input may change only while its own power clock is in its wait interval. A change during evaluate decides the wrong rail, and a change during hold or recover turns on the input NMOS of the rail that the latch holds low, which then conducts from PC to VSS until PC falls. The ports therefore have these windows:

.. list-table::
   :header-rows: 1

   * - Port
     - Converter phase
     - May change from
     - Until
   * - hit
     - pc3
     - T/2
     - 3T/4
   * - clear_n
     - pc0
     - 3T/4
     - T

A hit that changes in its window of cycle n pairs with a clear_n that changes in its window of the same cycle. Benches place each input edge in the middle of its window, because at 1 GHz the window is only 250 ps. The Liberty and Verilog views of cmos2pfal_1 state the rule as a setup time against the rise of PC and a hold time against its fall. Both are half a ramp, so they are tables over the transition of PC and not scalars. The block's SDC states the windows as input delays against the phase clocks.

Clear
~~~~~

clear_n is sampled once, by one cmos2pfal_1 on pc0. Its output feeds the NAND2 of bit 0 (on pc1) and a chain of pfal_buf_1 on pc1, pc2 and pc3, whose outputs feed the NAND2 of bits 1, 2 and 3. Each bit therefore sees the clear of the same cycle, one phase later per bit, which matches the skew of the count. A converter per phase would not work, because the four wait intervals are disjoint and clear_n could never change inside all of them.

Readout
~~~~~~~

The four bits are latched together, in the hold interval of pc0, by four pfal2cmos_dlat_1 that share one strobe, en. Each bit is taken after its clear from the stage of its ring that is on pc0:

.. list-table::
   :header-rows: 1

   * - Bit
     - Taken from
     - D, D_N
   * - 3
     - its NAND2
     - Y_N, Y
   * - 2
     - its first buffer
     - Y, Y_N
   * - 1
     - its second buffer
     - Y, Y_N
   * - 0
     - one more pfal_buf_1 on pc0, fed by its second buffer
     - Y, Y_N

The four latches therefore always hold one count. A hit presented in the hit window of cycle n, with the clear_n presented in the clear window of the same cycle, is in the word that en latches in cycle n + 2. While clear_n is low the count reads 0, as a synchronous clear of cmos_counter4 does, whatever hit is.

cmos_counter4
-------------

The same counter from the same behaviour, count <= clear ? 0 : count + hit, synthesised by Yosys to sg13g2_stdcell and placed and routed by the same flow with a clock tree. Its clk is a square CMOS clock of period T whose rising edge lies at T/4, after both input windows of the previous cycle.

Exercise chain
--------------

The library's other row cells (pfal_nor2_1, pfal_xnor2_1, the reference buffers and mpfal_buf_1) are placed in a chain in the same block, so that the routed check sees every cell. The chain has its own power-clock ports (xpc0 to xpc3, and PCB and PC2B for the cells that need them) and its own input and output ports. In the counter energy runs its power clocks are held at 0 V, so that it adds nothing to the counter's figure.

Energy runs
-----------

Both counters are simulated at transistor level with cells from ``signoff extract`` and the routed wire capacitance. Each is run with hit held low (E0) and with hit held high for a full wrap of 16 counts (E1). clear_n is held low for the first two of the settling cycles, so that both counters start from 0.

Every CMOS input of both counters (hit, clear_n, en and clk) is driven from a sg13g2_buf_1 on a VDD source of its own, and the energy drawn from those sources is counted in the counter's figure, because the strobe of the PFAL counter and the clock of the CMOS counter cost energy that would otherwise be left out. The strobe and the clock run in every cycle of both runs. The ideal sources that drive those buffers are not counted, so the figure leaves out whatever produces the strobe's timing.

Each run compares the latched count with the expected sequence in every cycle of the window, with the latency of two cycles given above, and fails on any difference, so that a counter that does not count gives no energy figure. The E1 run is the one that shows counting, because a counter stuck at 0 passes E0.
