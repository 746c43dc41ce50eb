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
   * - en0 to en3
     - in
     - CMOS
     - readout strobes, en(k) inside the hold interval of pc(k)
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

The Liberty and Verilog views of cmos2pfal_1 state the same rule as a setup time against the rise of PC and a hold time against its fall, and the block's SDC states the windows as input delays against the phase clocks.

Clear
~~~~~

clear_n is sampled once, by one cmos2pfal_1 on pc0. Its output feeds the NAND2 of bit 0 (on pc1) and a chain of pfal_buf_1 on pc1, pc2 and pc3, whose outputs feed the NAND2 of bits 1, 2 and 3. Each bit therefore sees the clear of the same cycle, one phase later per bit, which matches the skew of the count. A converter per phase would not work, because the four wait intervals are disjoint and clear_n could never change inside all of them.

Readout
~~~~~~~

Bit i is read from the output of its NAND2, after the clear, and not from its half adder. A pfal2cmos_dlat_1 takes D from the NAND2's Y_N and D_N from its Y, and its EN is the strobe of the NAND2's phase, en(i+1 mod 4), inside the hold interval of that phase. While clear_n is low the count therefore reads 0, as a synchronous clear of cmos_counter4 does, whatever hit is.

cmos_counter4
-------------

The same counter from the same behaviour, count <= clear ? 0 : count + hit, synthesised by Yosys to sg13g2_stdcell and placed and routed by the same flow with a clock tree. Its clk is a square CMOS clock of period T.

Energy runs
-----------

Both counters are simulated at transistor level with cells from ``signoff extract`` and the routed wire capacitance. Each is run with hit held low (E0) and with hit held high for a full wrap of 16 counts (E1).

Every CMOS input of both counters (hit, clear_n, en0 to en3 and clk) is driven from a sg13g2_buf_1 on a VDD source of its own, and the energy drawn from those sources is counted in the counter's figure, because the strobes of the PFAL counter and the clock of the CMOS counter cost energy that would otherwise be left out. The strobes and the clock run in every cycle of both runs.

Each run compares the latched count with the expected sequence in every cycle of the window and fails on any difference, so that a counter that does not count gives no energy figure.
