Sizing
======

The widths of every PFAL cell are chosen by a sizing study on its schematic. The study simulates the cell in a chain at each sizing of a grid, refuses every sizing that breaks the rule below, and picks the allowed sizing of least energy per cycle. glace/sizing.py runs it in ngspice with the kit's models, and each cell has a sizing file and a schematic with its widths as parameters under benches/sizing/:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - benches/sizing/CELL.spice
     - the cell's .subckt, each device width a parameter of the .subckt line
   * - benches/sizing/CELL.toml
     - the chained pins, the held inputs and the senses of the other outputs, the fanouts of the cell's instances in pfal_counter4, max_capacitance, the cell's driver and receiver in the counter, the grid and the chosen widths
   * - cells/CELL/CELL.spice
     - the schematic that LVS reads, the same devices at the chosen widths

tests/test_sizing.py holds the cell's schematic to the parameterised one at the chosen widths. All devices have L = 0.13 um, and no width is below the kit's 0.15 um. The sense latch pfal2cmos_dlat_1 is not a PFAL cell, and its bench, rule and energy reading are given in its own section below.

Chain
-----

The chain is a slice of the counter's ring: six stages on consecutive phases, each passing its chained output pair to the input pair of the next. The third stage is the stage under test (the DUT), at the widths under test. The two stages before it are its driver and its driver's driver, and the three after it are its receiver and the receivers that follow, each at the widths chosen for its own cell. The sizing file of each cell names its driver and its receiver. The first stage takes ideal dual-rail data, trapezoids on the phase before it. The DUT has its own power-clock source, with the same waveform as its phase, and a 0 V source in its VDD tie. Data are a constant pattern (1 in every cycle) and an alternating one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Stages 1 to 6
     - Chained pins
     - Held inputs
   * - pfal_buf_1
     - six pfal_buf_1
     - A, A_N to Y, Y_N
     -
   * - pfal_nand2_1
     - pfal_buf_1, pfal_buf_1, DUT, pfal_buf_1, pfal_buf_1, pfal_buf_1
     - A, A_N to Y, Y_N (inverting)
     - B high
   * - pfal_ha_1
     - pfal_buf_1, pfal_buf_1, DUT, pfal_nand2_1, pfal_buf_1, pfal_buf_1
     - A, A_N to S, S_N (inverting)
     - B high
   * - cmos2pfal_1
     - cmos2pfal_1, cmos2pfal_1, DUT, pfal_buf_1, pfal_buf_1, pfal_buf_1
     - A (CMOS) to Y, Y_N
     -

The second input pair of the NAND2 and the half adder is held. B follows a trapezoid of the phase before its stage and B_N stays at 0 V, so with alternating data the NAND2's flip to Y_N goes through its series pair and its flip to Y through A_N, and both flips of the half adder's sum go through a series pair of its XOR. The half adder's carry then follows A, through the series pair of its AND to CO and through A_N to CO_N. Outputs other than the chained pair are judged, forced and read for the residue like the chained pair, and the sizing file gives the sense of each (key other_inverting).

The converter cmos2pfal_1 has a static CMOS input, so no PFAL stage can drive it (sizing file key driver = "cmos"). Each converter stage of its chain takes A from a source of its own that changes in the middle of the wait interval of that stage's phase, with an edge of 50 ps, which is the timing of the block's input windows. The two stages before the DUT are copies of the converter at the widths under test, each driving the DUT's receivers (pfal_buf_1) in its place.

Every output carries an explicit capacitance to ground besides its receivers. The energy runs put 2 fF of wire on each output, and the chained output drives as many receivers as the cell's instance drives in the counter: the next stage, and copies of the next stage on the same phase for the rest. The other outputs carry their fanout in copies of the cell at the DUT only, driven on A and A_N, and the explicit load alone at the other stages. The checks of the rule put max_capacitance on each output, with the next stage as the only receiver of the chained pair and no receiver on the other outputs. The chained pair's load is therefore above max_capacitance, which is on the safe side.

Every run is one ngspice session in its own folder under build/sizing/CELL, with a copy of the kit's .spiceinit, one thread, a maximum step of T/500, `.option trtol=1 reltol=1e-4`, 12 cycles and an energy window of the last eight.

Energy reading
--------------

The energy of the DUT is the power into all its pins, integrated by a behavioural current source into a 1 F capacitor over the eight cycles of the window. Besides its own power-clock and VDD tie sources, 0 V sources in series with each of its input pins (the held ones too), and with the input pin of each of its receivers, carry the energy that crosses its boundary. The integrator sums v i of the power clock and the tie, adds v i at the inputs and subtracts v i into the receivers. Over whole cycles the energy stored in the DUT and its wire returns, so the integral is what the DUT dissipates.

A CMOS input is not read as v i. Its gate charge returns to the source over each cycle, so v i nets to almost nothing, while a CMOS driver on VDD pays C V² for each rise and gets nothing back on the fall. The reading adds instead VDD times the current into the pin while the pin's source rises and for T/16 after, which is the charge that a driver on VDD would deliver. The window lies in the wait interval of the converter's phase, when its power clock is flat, so no coupling from PC enters it. tests/test_sizing.py::test_driver_share_of_a_capacitor holds this term to C V² per rise within 2% for a 10 fF capacitor behind 1 kOhm, with two rises and two falls. The charge that the static inverter draws from VDD is read at the DUT's VDD tie like any other.

The DUT's own sources alone do not give its energy. A receiver's function NMOS has the DUT's output on its gate. While the DUT holds, the receiver evaluates, and the channel that rises with the receiver's power clock pushes the gate charge back through the DUT's PMOS into the DUT's power clock at full VDD. That energy comes from the receiver's power clock and is not dissipated. The DUT pays the same to its own driver, so the two cancel only when the DUT has exactly one driver and one receiver of its own size. With two receivers the own-source reading of pfal_buf_1 before its discharge network (latch devices 0.15 um, function NMOS 0.5 um, typical corner, 10 MHz, 2 fF) was -0.408 fJ per cycle with constant data and -0.589 fJ with alternating data, against 0.399 fJ and 0.186 fJ from the pins. With one receiver the two readings were 0.388 fJ and 0.388 fJ (constant) and 0.273 fJ and 0.262 fJ (alternating). Both readings are printed by every run (``sources`` and ``pins`` in run.log), and only the pin reading is used.

The pin reading is compared at one point with a second simulation. A ring of four stages of the cell, one on each phase, with 2 fF on each output and no probes, gives the total energy drawn from all its sources (the held inputs' sources too) divided by four. tests/test_sizing.py::test_pin_energy_matches_a_ring requires the pin reading of a chain of the cell alone, at the chosen widths, typical corner and 10 MHz, to lie within 2% of it, for pfal_buf_1 with alternating data and for pfal_nand2_1 with constant data. The NAND2 is not compared with alternating data, because the ring swaps the rails on its last link, which drives the NAND2's unequal inputs A and A_N the other way round at one stage, so the four stages of that ring differ. With constant data two stages of its ring hold A at 1 and two hold A at 0, and the two senses cost 2.535 and 1.727 fJ in a chain, so the ring is compared with the mean of a chain with A at 1 and one with A at 0 (data pattern ``zero``). The half adder has no ring, because its carry has no place in one.

The receivers change the reading, because a PFAL receiver on the next phase couples part of the DUT's residue back into its own falling power clock during the DUT's wait. pfal_buf_1 is still studied with copies of itself as receivers, although it drives a pfal_ha_1, a pfal_nand2_1 or a pfal2cmos_dlat_1 in several places of the counter, so its sweep is to be run again with its real neighbours.

Rule
----

A sizing is allowed when it passes all three checks below. The residue is the falling rail's voltage at the instant its power clock reaches 0 V at the end of recover. The limit used by the checks is the worst residue of the DUT over the window at the slow corner and 100 MHz, with 1, 2, 5 fF and max_capacitance on the outputs. The residue decays during wait, so it is never read later.

.. list-table::
   :header-rows: 1

   * - Check
     - Corner
     - Frequency
     - Load
     - Passes when
   * - slow
     - slow_1p08V_125C (ss, 1.08 V, 125 C)
     - 100 MHz
     - max_capacitance
     - every stage holds the right rail in every cycle after the first with alternating data, the high rail at 90% of VDD or more and the low rail below the residue throughout hold
   * - typical
     - typ_1p20V_25C (tt, 1.20 V, 25 C)
     - 10 MHz
     - max_capacitance
     - the same
   * - cold
     - ss_1p08V_m40C (ss, 1.08 V, -40 C)
     - 100 MHz, and 10 MHz
     - max_capacitance at 100 MHz, 1 fF at 10 MHz
     - the same, in both runs
   * - forced
     - slow_1p08V_125C
     - 100 MHz
     - max_capacitance
     - the DUT, driven by the cell's driver in the counter and with its low rail held at the residue plus 0.2 V until each evaluate of the window starts, holds the right rail in hold as above

Each output of a drive-1 cell has a max_capacitance of 10 fF. In the forced run a switch holds each rail of the DUT that must stay low at the forced level during the second half of each wait interval of the window, and opens at the start of evaluate. For pfal_buf_1 the driver is a pfal_buf_1 at the same sizing and the flip goes through one function NMOS, which is its only function path. pfal_nand2_1 and pfal_ha_1 are driven by pfal_buf_1 at its chosen widths, and their flips go through the paths given under Chain.

Among the allowed sizings the study picks the least energy per cycle at 10 MHz, typical corner, activity 0.5 (the mean of the constant and alternating figures). The energy of each pattern is the mean over the cell's instances in pfal_counter4, each at its fanout. The 12 buffers of the counter drive one gate (7 buffers) or two (5 buffers).

The cold check crosses slow transistors with the lowest supply and temperature of the specification's corners, where the residue is highest and the devices that must clear it are weakest. The residue limit of the low rails is still the one read at the slow corner.

The rule runs in CI at the chosen widths of every sized cell::

    make sizing-check

A check that fails there passes CI only while signoff/pending lists it, as a row ``plan:miss:CELL_CHECK`` (``plan:miss:CELL_extracted_CHECK`` for the extracted cell). A row over a check that passes fails the command until it is removed.

The rule after extraction
-------------------------

The study sizes schematics, which carry no wiring. ``make sizing-check-extracted`` extracts each sized PFAL cell with ``signoff extract`` (RC) and runs the rule's checks on a chain in which every instance of the cell is the extracted one, while its neighbours stay schematics. It runs in CI after ``make sizing-check``, and a failing check passes there only while signoff/pending lists it as ``plan:miss:CELL_extracted_CHECK``. Every sized PFAL cell passes every check at its chosen widths:

.. list-table::
   :header-rows: 1

   * - Cell
     - Wiring (fF, signoff's pex)
     - Worst residue (V)
     - Lowest high rail in hold, slow / typical / cold / forced (V)
     - Highest low rail in hold, all checks (V)
   * - pfal_buf_1
     - 6.9
     - 0.450
     - 1.061 / 1.199 / 1.063 / 1.061
     - 0.002
   * - pfal_nand2_1
     - 20.7
     - 0.462
     - 1.054 / 1.198 / 1.057 / 1.061
     - 0.003
   * - pfal_ha_1
     - 56.1
     - 0.459
     - 1.013 / 1.196 / 1.009 / 1.060
     - 0.012
   * - cmos2pfal_1
     - 7.5
     - 0.019
     - 1.053 / 1.198 / 1.056 / 1.036
     - 0.011

The forced case no longer sets a width. Its rail, held at the residue plus 0.2 V until evaluate starts, is emptied by the discharge network as soon as the switch opens, so the forced run's levels equal those of the slow run within a few millivolts. The converter's forced case starts from 0.219 V, because its own residue is only 0.019 V, and its low rails are judged against the half adder's residue (0.461 V).

pfal_buf_1
----------

The function and latch widths of pfal_buf_1 were picked by a sweep of 150 sizings of the cell before it had a discharge network (``make sizing-sweep CELL=pfal_buf_1`` at commit e649e2f, w_function 0.5 to 3.0 um, both latch widths 0.15 to 2.0 um). There the forced-residue case set them: the rail that must rise, with the other rail held at the residue plus 0.2 V, reached 90% of VDD by the start of hold only with function NMOS of 2 um or more. They are held at that pick, and the discharge network is swept with them. The grid of ``make sizing-sweep CELL=pfal_buf_1`` is now:

.. list-table::
   :header-rows: 1

   * - Width
     - Values (um)
   * - w_function (XMF1, XMF2)
     - 2.5
   * - w_latch_n (XMN1, XMN2)
     - 0.75
   * - w_latch_p (XMP1, XMP2)
     - 1.5
   * - w_discharge (XMD1, XMD2)
     - 0.3, 0.5, 0.75

All three sizings pass the rule. The chosen one is w_discharge = 0.3 um, the least drawn finger: 0.860 fJ per cycle at 10 MHz and activity 0.5 (1.012 fJ with constant data, 0.707 fJ with alternating data), against 0.939 fJ at 0.5 um and 1.039 fJ at 0.75 um. The network costs energy. At the same function and latch widths the cell without it took 0.707 fJ (0.983 fJ constant, 0.432 fJ alternating), so the buffer now loses 22% more, nearly all of it with alternating data, where the residue of the falling rail is emptied into VSS in every cycle. With the network the forced case no longer needs wide function NMOS. In one schematic run of the rule, not kept, w_function = 1.0 um with both latch widths at 0.5 um passed every check and took 0.632 fJ. The grid of all four widths is to be swept again when the cells are sized in their places in the counter (pending row ``plan:sizing:ring``). The held widths set the highest frequencies below.

``make sizing-check`` at the chosen widths printed:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Lowest high rail in hold (V)
     - Highest low rail in hold (V)
     - Limit
   * - slow
     - pass
     - 1.061
     - 0.002
     - 0.972 and 0.451
   * - typical
     - pass
     - 1.199
     - 0.000
     - 1.080 and 0.451
   * - cold
     - pass
     - 1.063
     - 0.002
     - 0.972 and 0.451
   * - forced (low rail held at 0.651 V)
     - pass
     - 1.061
     - 0.002
     - 0.972 and 0.451

The residue at the slow corner and 100 MHz was 0.412, 0.418, 0.432 and 0.451 V with 1, 2, 5 and 10 fF on the outputs, so the worst residue is 0.451 V.

The table below is the whole sweep. Energies are in fJ per cycle at the typical corner with 2 fF of wire, weighted over the fanouts of the counter's buffers, and the residue is the worst at the slow corner and 100 MHz.

.. include:: sizing/pfal_buf_1_sweep.rst

Highest frequency
~~~~~~~~~~~~~~~~~

``make sizing-fmax CELL=pfal_buf_1`` runs the chain at the chosen widths with alternating data and judges it as the slow and typical checks do, with the rule's residue of 0.451 V as the limit of the low rail. It tries 10, 100, 200, 500 and 1000 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load on each output
     - Highest frequency that works
     - First frequency that fails
   * - typical
     - 2 fF
     - 500 MHz
     - 1000 MHz
   * - typical
     - 10 fF
     - 500 MHz
     - 1000 MHz
   * - slow
     - 2 fF
     - 500 MHz
     - 1000 MHz
   * - slow
     - 10 fF
     - 200 MHz
     - 500 MHz

Every failure is a high rail that lags its power clock at the end of the ramp and starts hold below 90% of VDD, in every stage. At 1 GHz with 2 fF (typical corner) the high rail starts hold at 1.058 V, and at the slow corner with 10 fF it starts hold at 0.915 V at 500 MHz and 0.636 V at 1 GHz. The low rails stay at 0.145 V or less in every run. pfal_buf_1 misses 1 GHz at the typical corner with both loads, and the miss stands as a row of signoff/pending. These levels were read from the waveforms of the same runs.

Schematic and extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sizing-extracted CELL=pfal_buf_1`` extracts the drawn cell with ``signoff extract`` (RC) and builds the same chain of it, every instance of the cell extracted (for the buffer every stage and receiver), with the same loads and fanouts. Energies at the typical corner, in fJ per cycle, with the extracted cell of the first release (without the discharge network, 9 sites, the same command at commit e649e2f) beside them:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Data
     - Schematic
     - Extracted
     - Extracted, without the discharge network
   * - 10 MHz
     - constant
     - 1.012
     - 1.173
     - 1.002
   * - 10 MHz
     - alternating
     - 0.707
     - 0.904
     - 0.707
   * - 100 MHz
     - constant
     - 1.860
     - 2.104
     - 1.667
   * - 100 MHz
     - alternating
     - 1.294
     - 1.586
     - 1.730

At activity 0.5 the extracted buffer takes 1.039 fJ per cycle at 10 MHz, 22% more than without the network (0.855 fJ), and 1.845 fJ at 100 MHz, 9% more (1.699 fJ). The drawn cell loses 13 to 28% more than its schematic. Its wiring (6.9 fF by signoff's pex, against 5.5 fF without the network) is not in the schematic.

Limits of the study
~~~~~~~~~~~~~~~~~~~

- The receivers are copies of pfal_buf_1, and the buffer's real receivers in the counter will change its energy (pending row ``plan:sizing:ring``).
- The function and latch widths were not swept again with the discharge network, and a narrower sizing passes the rule for less energy (above).
- In the design review's runs on a smaller sizing (doc/design_review.rst, E4), stages at odd and even positions of the chain differed in energy by about 20% at the slow corner with 10 fF, and by under 1% at the typical corner with 2 fF. Energy is therefore reported only at the typical corner with 2 fF.

pfal_nand2_1
------------

The function and latch widths of pfal_nand2_1 were picked by a sweep of 81 sizings of the cell before it had a discharge network (``make sizing-sweep CELL=pfal_nand2_1`` at commit e649e2f, w_series 4.0 to 6.0 um, w_parallel 3.0 to 5.0 um, both latch widths 1.25 to 2.0 um), where every refused sizing failed the forced case and no sizing with series devices of 4 um passed. They are held at that pick, and the discharge network is swept with them:

.. list-table::
   :header-rows: 1

   * - Width
     - Values (um)
   * - w_series (XMF3, XMF4)
     - 5.0
   * - w_parallel (XMF1, XMF2)
     - 3.0
   * - w_latch_n (XMN1, XMN2)
     - 1.25
   * - w_latch_p (XMP1, XMP2)
     - 2.0
   * - w_discharge (XMD1 to XMD4)
     - 0.3, 0.5, 0.75

All three sizings pass the rule. The chosen one is w_discharge = 0.3 um: 2.188 fJ per cycle at 10 MHz and activity 0.5 (2.525 fJ with constant data, 1.850 fJ with alternating data), against 2.233 fJ at 0.5 um and 2.294 fJ at 0.75 um. At the same function and latch widths the cell without the network took 3.412 fJ (2.370 fJ constant, 4.454 fJ alternating), so the network saves 36%. The saving is in alternating data, where a flip no longer evaluates against the residue of the falling rail. With the network the NAND2 loses less with alternating data than with constant data, as the buffer does.

With constant data the two senses now differ. In a chain of the cell alone (typical corner, 10 MHz, 2 fF, one receiver), a NAND2 with A held at 1 (Y low) took 2.535 fJ per cycle and one with A held at 0 (Y high) 1.727 fJ. The study's constant figure is the first of these.

``make sizing-check`` at the chosen widths printed:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Lowest high rail in hold (V)
     - Highest low rail in hold (V)
     - Limit
   * - slow
     - pass
     - 1.056
     - 0.002
     - 0.972 and 0.461
   * - typical
     - pass
     - 1.198
     - 0.000
     - 1.080 and 0.461
   * - cold
     - pass
     - 1.059
     - 0.002
     - 0.972 and 0.461
   * - forced (low rail held at 0.661 V)
     - pass
     - 1.062
     - 0.002
     - 0.972 and 0.461

The residue at the slow corner and 100 MHz was 0.433, 0.437, 0.447 and 0.461 V with 1, 2, 5 and 10 fF on the outputs. Energies are weighted over the counter's four NAND2, three with one receiver and one (bit 3, which also feeds a sense latch) with two.

.. include:: sizing/pfal_nand2_1_sweep.rst

``make sizing-fmax CELL=pfal_nand2_1`` judges every stage of the chain, buffers included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load on each output
     - Highest frequency that works
     - First frequency that fails
   * - typical
     - 2 fF
     - 500 MHz
     - 1000 MHz
   * - typical
     - 10 fF
     - 200 MHz
     - 500 MHz
   * - slow
     - 2 fF
     - 200 MHz
     - 500 MHz
   * - slow
     - 10 fF
     - 200 MHz
     - 500 MHz

At the typical corner with 10 fF and 500 MHz only the buffer that drives the NAND2 fails (its high rail starts hold at 1.075 V), and the NAND2 itself still holds at 1.108 V or more. At the slow corner with 2 fF and 500 MHz the buffer and the NAND2 both fail (0.949 V and 0.969 V). At 1 GHz and the typical corner with 2 fF the NAND2's high rail starts hold at 1.009 V. pfal_nand2_1 misses 1 GHz at the typical corner, and the miss stands as a row of signoff/pending. These levels were read from the waveforms of the same runs.

``make sizing-extracted CELL=pfal_nand2_1`` gave, in fJ per cycle at the typical corner:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Data
     - Schematic
     - Extracted
     - Extracted, without the discharge network
   * - 10 MHz
     - constant
     - 2.525
     - 2.601
     - 2.308
   * - 10 MHz
     - alternating
     - 1.850
     - 2.303
     - 4.850
   * - 100 MHz
     - constant
     - 4.084
     - 4.436
     - 3.777
   * - 100 MHz
     - alternating
     - 3.196
     - 4.006
     - 6.243

The last column is the extracted cell of the first release (24 sites), from the same command at commit e649e2f. At activity 0.5 the extracted NAND2 takes 2.452 fJ per cycle at 10 MHz, 31% less than without the network (3.579 fJ), and 4.221 fJ at 100 MHz, 16% less (5.010 fJ).


pfal_ha_1
---------

The function and latch widths of pfal_ha_1 were picked by a sweep of 54 sizings of the cell before it had a discharge network (``make sizing-sweep CELL=pfal_ha_1`` at commit e649e2f, w_series 7.0 to 9.0 um, w_parallel 2.0 to 4.0 um, w_latch_n 2.0 to 3.0 um, w_latch_p 2.5 and 3.0 um), in which every refused sizing had a parallel pair of 2.0 um and failed the forced case. They are held at that pick, and the discharge network is swept with them:

.. list-table::
   :header-rows: 1

   * - Width
     - Values (um)
   * - w_series (XMF1 to XMF10)
     - 7.0
   * - w_parallel (XMF11, XMF12)
     - 3.0
   * - w_latch_n (XMN1 to XMN4)
     - 2.0
   * - w_latch_p (XMP1 to XMP4)
     - 3.0
   * - w_discharge (XMD1 to XMD12)
     - 0.3, 0.5, 0.75

All three sizings pass the rule. The chosen one is w_discharge = 0.3 um: 10.994 fJ per cycle at 10 MHz and activity 0.5 (11.594 fJ with constant data, 10.395 fJ with alternating data), against 11.189 fJ at 0.5 um and 11.485 fJ at 0.75 um. At the same function and latch widths the cell without the network took 16.973 fJ (12.912 fJ constant, 21.034 fJ alternating), so the network saves 35%, most of it with alternating data.

``make sizing-check`` at the chosen widths printed:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Lowest high rail in hold (V)
     - Highest low rail in hold (V)
     - Limit
   * - slow
     - pass
     - 1.020
     - 0.007
     - 0.972 and 0.460
   * - typical
     - pass
     - 1.196
     - 0.001
     - 1.080 and 0.460
   * - cold
     - pass
     - 1.017
     - 0.006
     - 0.972 and 0.460
   * - forced (low rails held at 0.660 V)
     - pass
     - 1.060
     - 0.002
     - 0.972 and 0.460

The residue, the worst of the sum and the carry, was 0.443, 0.445, 0.451 and 0.460 V with 1, 2, 5 and 10 fF on the outputs at the slow corner and 100 MHz.

The half adder costs about five times the NAND2 and 13 times the buffer. Its inputs are heavy: A, A_N, B and B_N each drive three function NMOS and three discharge NMOS, so the cell's receivers load its outputs with about three series devices each. With B held high the carry toggles in every cycle of alternating data, and bit 3's carry drives nothing in the counter, so the figure overstates the half adder's share of the counter's energy (design review C6).

.. include:: sizing/pfal_ha_1_sweep.rst

``make sizing-fmax CELL=pfal_ha_1`` gives the frequencies below, judged on every stage of the chain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load on each output
     - Highest frequency that works
     - First frequency that fails
   * - typical
     - 2 fF
     - 200 MHz
     - 500 MHz
   * - typical
     - 10 fF
     - 200 MHz
     - 500 MHz
   * - slow
     - 2 fF
     - 100 MHz
     - 200 MHz
   * - slow
     - 10 fF
     - 100 MHz
     - 200 MHz

The first stage to fail is the pfal_buf_1 that drives the half adder, whose high rail starts hold at 0.915 V (typical, 2 fF, 500 MHz) and 0.943 V (slow, 2 fF, 200 MHz), because the half adder's inputs load it far beyond its 10 fF (pending row ``plan:case:ha_input_load``). The half adder itself holds in those runs, with its high rails at 1.109 V and 1.045 V, and fails first at the typical corner with 10 fF and 500 MHz (1.053 V). pfal_ha_1 misses 1 GHz at the typical corner, and the miss stands as a row of signoff/pending. These levels were read from the waveforms of the same runs.

``make sizing-extracted CELL=pfal_ha_1`` gave, in fJ per cycle at the typical corner:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Data
     - Schematic
     - Extracted
     - Extracted, without the discharge network
   * - 10 MHz
     - constant
     - 11.594
     - 11.715
     - 11.956
   * - 10 MHz
     - alternating
     - 10.395
     - 10.031
     - 17.666
   * - 100 MHz
     - constant
     - 19.130
     - 21.359
     - 18.603
   * - 100 MHz
     - alternating
     - 17.570
     - 18.159
     - 23.436

The last column is the extracted cell of the first release (80 sites), from the same command at commit e649e2f. At activity 0.5 the extracted half adder takes 10.873 fJ per cycle at 10 MHz, 27% less than without the network (14.811 fJ), and 19.759 fJ at 100 MHz, 6% less (21.020 fJ). Its devices lie on their side with uncontacted midpoints, so their drawn diffusions are smaller than the areas that the kit's model assumes for a schematic device (as and ad of w times 0.34 um). This was read from the extracted netlist and not checked by a run.

cmos2pfal_1
-----------

The converter is studied in the chain of the Chain section, with its A from a CMOS source in the middle of the wait of its phase, and with pfal_ha_1 as its receiver. The hit converter drives B and B_N of the half adder of bit 0, which gate three function NMOS and three discharge NMOS each (about 38 fF), and the clear converter drives a NAND2 and a buffer, which load it about a third as much, so the half adder on A stands for both and the energy is read with one receiver. The grid of ``make sizing-sweep CELL=cmos2pfal_1`` is every combination of these widths, 48 sizings in all:

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
     - Widths (um)
   * - w_function
     - XMF1, XMF2
     - 0.3, 0.5, 1.0, 1.5
   * - w_latch_n
     - XMN1, XMN2
     - 0.75, 1.0
   * - w_latch_p
     - XMP1, XMP2
     - 2.0, 2.5, 3.0
   * - w_inv_n
     - XMIN
     - 0.3
   * - w_inv_p
     - XMIP
     - 0.3, 0.5

The grid was placed after two earlier sweeps of the same command, which are not kept. With pfal_buf_1 as receiver (grid of commit ae80c31, stopped after 52 of its 72 sizings) the converter passed with function NMOS of 0.3 um (latch NMOS 0.5 um, latch PMOS 1.0 um), which the half adder's load refuses. With the half adder and the grid of commit 4e70652 (function NMOS 2.0 to 3.0 um, latch PMOS 1.0 and 1.5 um) every sizing with latch PMOS of 1.0 um failed the forced case, and the alternating figure grew with the function NMOS (8.11, 9.25 and 10.40 fJ at 2.0, 2.5 and 3.0 um, with latch NMOS of 0.75 um and PMOS of 1.5 um), so the grid was moved to narrower function NMOS and wider latch PMOS.

Twenty-two sizings pass the rule. Every sizing with function NMOS of 0.3 or 0.5 um fails the forced case, because the rail that must rise starts hold at 0.611 to 0.917 V, and so do the two with function NMOS of 1.0 um, latch NMOS of 0.75 um and latch PMOS of 2.0 um (0.959 V). The chosen sizing is w_function = 1.0 um, w_latch_n = 1.0 um, w_latch_p = 3.0 um, w_inv_n = 0.3 um and w_inv_p = 0.3 um: 4.276 fJ per cycle at 10 MHz and activity 0.5 (2.909 fJ with constant data, 5.644 fJ with alternating data). The next allowed sizing (latch NMOS 0.75 um) gives 4.299 fJ. The sweep was run with the receivers of the Chain section as they are now, with their discharge networks. In pfal_counter4 both converters see constant data for long stretches (hit in the E0 and E1 runs, clear_n after its first cycles), so the constant figure is the one that the counter mostly pays.

.. list-table::
   :header-rows: 1

   * - Key
     - Chosen (um)
     - Reason
   * - w_function
     - 1.0
     - The narrowest that passes. Function NMOS of 0.5 um fail the forced case with every latch of the grid. A wider pair costs more, because the CMOS driver charges the gate of XMF1 and the inverter that of XMF2 in every flip: at 1.5 um the least allowed figure is 4.782 fJ.
   * - w_latch_n
     - 1.0
     - Energy. With latch PMOS of 3.0 um both latch NMOS pass, and 1.0 um costs 0.023 fJ less than 0.75 um. With latch PMOS of 2.0 um only 1.0 um passes.
   * - w_latch_p
     - 3.0
     - Energy, at the edge of the grid. The figure falls as the latch PMOS widens (4.362, 4.310 and 4.276 fJ at 2.0, 2.5 and 3.0 um), because the PMOS carry the half adder's input charge to and from PC, so a wider PMOS may cost a little less still.
   * - w_inv_n
     - 0.3
     - The narrowest drawn finger. The inverter makes A_INV within the wait interval with it at the slow corner and 100 MHz, as the rule's checks show, and a wider device only adds capacitance to A and A_INV. It was not swept.
   * - w_inv_p
     - 0.3
     - Energy. 0.5 um gives the same verdict in every one of the 24 pairs of the grid and costs 0.42 to 0.43 fJ more with alternating data (6.065 fJ against 5.644 fJ at the pick).

The residue at the slow corner and 100 MHz was 0.014, 0.014, 0.016 and 0.018 V with 1, 2, 5 and 10 fF on the outputs (``make sizing-check``), because the input NMOS whose gate stays high through recover pulls the falling rail to 0 V with PC. The low rails are therefore judged against the half adder's residue, 0.461 V in the same runs (design review I1), while the forced case starts from 0.218 V. At the pick the low rail stays under 0.014 V in every judged hold, below the converter's own residue as well. The converter's figures are far above those of pfal_buf_1, whose function NMOS are wider, because the half adder's input (about 38 fF, design review C3) is many times that of a pfal_buf_1. The energy includes the driver share of A (Energy reading).

``make sizing-fmax CELL=cmos2pfal_1`` gives the frequencies below, judged on every stage of the chain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load on each output
     - Highest frequency that works
     - First frequency that fails
   * - typical
     - 2 fF
     - 200 MHz
     - 500 MHz
   * - typical
     - 10 fF
     - 200 MHz
     - 500 MHz
   * - slow
     - 2 fF
     - 200 MHz
     - 500 MHz
   * - slow
     - 10 fF
     - 200 MHz
     - 500 MHz

At 500 MHz and above the first failure is a converter's high rail, which starts hold at 1.044 V (typical, 2 fF, 500 MHz) and at 0.789 V (typical, 2 fF, 1 GHz). cmos2pfal_1 misses 1 GHz at the typical corner, and the miss stands as a row of signoff/pending. These levels were read from the waveforms of the same runs.

The table below is the whole sweep. Energies are in fJ per cycle at the typical corner with 2 fF of wire and one half adder as receiver, and the residue is the converter's worst at the slow corner and 100 MHz. A refused sizing names the checks that it failed.

.. include:: sizing/cmos2pfal_1_sweep.rst

pfal2cmos_dlat_1
----------------

The sense latch is a static CMOS latch on VDD, so it has a bench and a rule of its own, run by glace/latch_sizing.py. Its sizing file names the rails, the strobe and the output, the PFAL cell that drives D, D_N and the cell that the same rails feed in the ring, the max_capacitance of Q, the grid and the chosen widths. Every width of the latch is at least 0.30 um, so that each finger can hold a contact.

Bench
~~~~~

D and D_N are the outputs of a pfal_buf_1 on pc0 at its chosen widths, fed by the ideal dual-rail source of the chains. The same buffer drives a pfal_buf_1 on pc1, which stands for the next stage of the ring, and each of its rails carries 2 fF of wire. This is the place of bit 2's latch in the counter. EN is driven by an ideal source with 50 ps edges in every cycle. It starts to rise at 5T/16, T/16 after pc0 reaches its top, and is back at 0 V at 7T/16, T/16 before pc0 starts to fall. Q carries an explicit capacitance to ground and nothing else. The runs have the settings of the chains (12 cycles, T/500, `.option trtol=1 reltol=1e-4`, the last eight cycles judged and integrated), except that each run goes on until the strobe after the window, so that the hold of the last cycle is judged whole.

Rule
~~~~

A sizing is allowed when it passes both checks. Data alternate, so every strobe writes the opposite of the stored value.

.. list-table::
   :header-rows: 1

   * - Check
     - Corner
     - Frequency
     - Load on Q
     - Passes when
   * - slow
     - slow_1p08V_125C
     - 100 MHz
     - 10 fF
     - in every cycle of the window Q is at its new level (90% of VDD or more for a 1, 10% of VDD or less for a 0) when EN starts to fall, and stays within those bounds until the next strobe starts to rise
   * - typical
     - typ_1p20V_25C
     - 10 MHz
     - 10 fF
     - the same

The deadline is the start of the fall of EN, so Q must settle within T/8 - 50 ps of the start of its rise, 1200 ps at 100 MHz. The delay in the tables is the time from the start of the rise of EN until Q enters its bounds for the last time before the deadline, the worst over the window. The energy runs are judged in the same way, and a latch that fails in them is refused too (none did).

Energy reading
~~~~~~~~~~~~~~

The energy of a sizing is read at the typical corner and 10 MHz with 2 fF of wire on Q, with constant and with alternating data, over the eight cycles of the window. The figure at activity 0.5 is the mean of the two. It is the sum of three parts:

- v i of a 0 V source in the latch's VDD tie, which covers the latch's devices and the charge of the load on Q,
- v i at 0 V sources in series with D and D_N, as at the inputs of the PFAL cells,
- the strobe driver's share, VDD times the charge that enters EN during each 50 ps rise. A second integrator takes the current into EN, and it is read at the start and the end of every rise of the window.

v i at EN itself is not counted, because the gate charge returns in the fall and nets to about zero over a cycle, whereas a CMOS driver on VDD pays C V^2 for every rise. The charge that enters EN while it stays high, as the latch flips under it, is left out as well. At the chosen widths it would add 0.015 fJ per cycle with constant data and 0.153 fJ with alternating data (``python -m glace.latch_sizing energy benches/sizing/pfal2cmos_dlat_1.toml``). The driver's own short-circuit and internal energy, whatever produces the strobe's timing, and the energy of the driving buffer and its power clock beyond what crosses D and D_N are not counted. VSS is at 0 V and carries none.

The write is ratioed. The write stack pulls the high side of the latch down against the latch PMOS that holds it up, and both conduct from VDD to VSS until the latch has flipped. With constant data the figure is little more than the strobe's share. With alternating data the 2 fF on Q costs about 1.4 fJ per cycle (C V^2 in every second cycle), and most of the rest goes into the ratioed write. In the sweep, latch PMOS of 0.5 um raise the alternating figure of the chosen sizing from 14.537 to 24.932 fJ.

Second reading of the energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The energy reading is compared at one point with a second simulation that has no probes. ``python -m glace.latch_sizing second benches/sizing/pfal2cmos_dlat_1.toml`` runs, for each data pattern, one deck of three benches, each with sources of its own: the latch's bench, the same bench without the latch, and the strobe's inverter alone on a 1 fF capacitor. EN is driven by a static inverter of kit devices (sg13_lv_pmos of 0.6 um and sg13_lv_nmos of 0.3 um, L = 0.13 um) on a VDD source of its own. Its input is an ideal pulse with the strobe's timing and 50 ps edges, low while EN is high. The latch's energy is the energy drawn from every source of the first bench (both power clocks, the data sources, VDD, the inverter's supply and the inverter's input) less that of the second bench, over the same eight cycles. The strobe's share is the energy of the inverter's supply in the first bench less that in the second.

A kit inverter pays more than C V² for a capacitor on its output, because its own loss grows with its load. The third bench measures that growth against the hand figure. The inverter on 1 fF less the unloaded inverter, less C V² (1.44 fJ), came to 0.147 fJ per cycle at the inverter's supply and 0.224 fJ at its supply and input together, and these are subtracted from the two figures of the second reading. The inverter also pays for the charge that enters EN while EN is high, which the first reading leaves out and prints apart, so that charge is added to the first reading before the two are compared.

The two readings at the chosen widths, typical corner, 10 MHz and 2 fF on Q, in fJ per cycle:

.. list-table::
   :header-rows: 1

   * - Figure
     - Data
     - First reading
     - With the charge into EN while high
     - Second reading
     - Allowed difference
   * - strobe share
     - constant
     - 1.2065
     - 1.2214
     - 1.2001
     - 0.0600
   * - strobe share
     - alternating
     - 1.3616
     - 1.5142
     - 1.4885
     - 0.0744
   * - whole figure
     - constant
     - 1.2143
     - 1.2292
     - 1.2735
     - 0.0627
   * - whole figure
     - alternating
     - 14.5373
     - 14.6900
     - 14.7838
     - 0.1978

tests/test_latch_sizing.py::test_energy_matches_a_second_reading runs both readings of both patterns, four ngspice runs of which two run at a time, in about 15 s. It requires the strobe share to lie within 5% of the second reading and the whole figure within 0.05 fJ plus 1% of it. The second deck also counts the loss that the latch's gates add to the driving buffer, which the reading leaves out, and the 0.05 fJ covers it. The second reading fails when the latch of its first bench breaks the rule.

Each of these mistakes, planted in a copy of glace/latch_sizing.py, made the test fail:

.. list-table::
   :header-rows: 1

   * - Mistake
     - First reading against the second (fJ)
     - Figures that disagree
   * - strobe share doubled
     - 2.4279 against 1.2001 (strobe, constant)
     - all four
   * - strobe share halved
     - 0.6181 against 1.2001 (strobe, constant)
     - all four
   * - strobe share read on the fall of EN
     - -1.1938 against 1.2001 (strobe, constant)
     - all four
   * - v i at D counted with the wrong sign
     - 14.0823 against 14.7838 (whole figure, alternating)
     - the whole figure with alternating data

The wrong sign at D shows only with alternating data, because with constant data too little energy crosses D to move the figure beyond its tolerance.

Grid and pick
~~~~~~~~~~~~~

The grid of ``make sizing-sweep CELL=pfal2cmos_dlat_1`` is every combination of these widths, 192 sizings in all:

.. list-table::
   :header-rows: 1

   * - Width
     - Values (um)
   * - w_latch_p (XMP1, XMP2)
     - 0.3, 0.5
   * - w_latch_n (XMN1, XMN2)
     - 0.3, 0.5
   * - w_write (XMW1, XMW2)
     - 0.3, 0.5, 0.75
   * - w_enable (XME)
     - 0.3, 0.4, 0.5, 0.75
   * - w_out_p (XMQP)
     - 0.3, 0.75
   * - w_out_n (XMQN)
     - 0.3, 0.5

It was placed after runs of single sizings, which showed the least energy near write and enable devices of 0.5 um with every other width at 0.3 um. With the other widths of the pick, ``python -m glace.latch_sizing energy benches/sizing/pfal2cmos_dlat_1.toml --widths ...`` gave 8.419 fJ at activity 0.5 for write devices of 1.0 um, 8.942 fJ for an enable device of 1.0 um, and 10.580 fJ for output devices of 1.5 um (PMOS) and 0.75 um (NMOS), against 7.876 fJ at the pick. These widths were left out, and the sweep took 10 minutes with JOBS=6. The enable device has a step at 0.4 um because the strobe's share grows with its width.

132 sizings pass the rule. Every refused sizing fails the slow check, 36 of them the typical check as well, and in each of them Q has not reached its level when EN falls. No sizing fails by a droop in hold. 56 of the 60 refused sizings have latch PMOS of 0.5 um, which the write cannot overcome in time with an enable device of 0.3 um, with an enable device of 0.4 um and write devices of 0.5 um or less, or with write devices of 0.3 um. The other four have latch NMOS of 0.5 um with write and enable devices of 0.3 um. Of the allowed sizings, the one closest to the limit settles in 1125 ps at the slow corner (every width 0.3 um but the output NMOS, 0.5 um).

The chosen sizing is w_latch_p = 0.3 um, w_latch_n = 0.3 um, w_write = 0.5 um, w_enable = 0.5 um, w_out_p = 0.3 um and w_out_n = 0.3 um: 7.876 fJ per cycle at activity 0.5 (1.214 fJ with constant data, 14.537 fJ with alternating data). No width of it is set by the timing, because every neighbour in the grid is allowed and costs more:

.. list-table::
   :header-rows: 1

   * - Width
     - Chosen (um)
     - Neighbour (um)
     - Neighbour at a = 0.5 (fJ)
     - Reason
   * - w_latch_p
     - 0.3
     - 0.5
     - 13.074
     - energy, and the least drawn width. A wider PMOS lengthens the fight of every write.
   * - w_latch_n
     - 0.3
     - 0.5
     - 8.793
     - energy, and the least drawn width
   * - w_write
     - 0.5
     - 0.3 and 0.75
     - 8.476 and 8.060
     - energy. Narrower write devices lengthen the write (695 ps at the slow corner, against 596 ps), and wider ones cost more although they write faster (570 ps).
   * - w_enable
     - 0.5
     - 0.4 and 0.75
     - 7.943 and 8.304
     - energy. The strobe's share grows with the width (1.022, 1.284 and 1.951 fJ at 0.4, 0.5 and 0.75 um), and a narrower device lengthens the write.
   * - w_out_p
     - 0.3
     - 0.75
     - 8.595
     - energy, and the least drawn width. Q settles in 596 ps at the slow corner, within the 1200 ps of the rule.
   * - w_out_n
     - 0.3
     - 0.5
     - 8.220
     - energy, and the least drawn width

The next allowed sizing, with an enable device of 0.4 um, is 0.067 fJ (0.9%) above the pick. The cheapest allowed sizing with latch PMOS of 0.5 um has write and enable devices of 0.75 um and costs 10.643 fJ.

``python -m glace.latch_sizing check benches/sizing/pfal2cmos_dlat_1.toml``, which ``make sizing-check`` runs, printed at the chosen widths:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Q settled after the rise of EN (ps)
     - Lowest Q holding a 1 (V)
     - Highest Q holding a 0 (V)
     - Limits
   * - slow
     - pass
     - 596
     - 1.079
     - 0.000
     - 1200 ps, 0.972 and 0.108 V
   * - typical
     - pass
     - 380
     - 1.200
     - 0.000
     - 12450 ps, 1.080 and 0.120 V

The table below is the whole sweep. Energies are in fJ per cycle at the typical corner and 10 MHz with 2 fF on Q, and the strobe's share is the mean of its constant and alternating figures. A refused sizing has no energy figure, and a delay of "late" means that Q had not reached its level when EN fell.

.. include:: sizing/pfal2cmos_dlat_1_sweep.rst

Strobe timing
~~~~~~~~~~~~~

``python -m glace.latch_sizing strobe benches/sizing/pfal2cmos_dlat_1.toml`` measures the strobe that the latch needs at the chosen widths. It took 65 s with ``--jobs 6``. The width of EN is taken at half VDD, with 50 ps edges, and the pulse is centred on 3T/8, the middle of the hold of pc0, like the rule's strobe. By this measure the rule's strobe is T/8 - 50 ps wide, and the rule's deadline (the start of the fall of EN) comes exactly one width after the start of its rise.

The least width is found by bisection between 50 ps (a pulse of two edges) and the rule's strobe, with ten halvings, each judged by the rule with 10 fF on Q and alternating data. Both ends are simulated first, and the search stops with an error unless the narrow end fails and the wide end passes.

.. list-table::
   :header-rows: 1

   * - Check
     - Corner
     - Frequency
     - Least width that passes (ps)
     - Widest that fails (ps)
     - The rule's strobe (ps)
   * - slow
     - slow_1p08V_125C
     - 100 MHz
     - 596.9
     - 595.8
     - 1200
   * - typical
     - typ_1p20V_25C
     - 10 MHz
     - 389.1
     - 377.0
     - 12450

The least width is the time that Q takes to settle from the start of the rise of EN (596 ps and 380 ps in the rule's check), because the rule requires Q at its level when EN starts to fall. The block's strobe must therefore hold EN above half VDD for at least 600 ps, with 50 ps edges, inside the hold of pc0 and with 10 fF or less on Q. At 100 MHz the rule's strobe is twice that wide.

The same command runs the rule's strobe, and an EN that fills the whole hold of pc0 (T/4 to T/2), at the typical corner with 10 fF on Q and alternating data:

.. list-table::
   :header-rows: 1

   * - Frequency
     - EN
     - Width at half VDD (ps)
     - Result
   * - 500 MHz
     - the rule's strobe
     - 200
     - fails, Q at 0.376 V for a 1 when EN falls
   * - 500 MHz
     - the whole hold
     - 450
     - passes, Q settles in 375 ps
   * - 1 GHz
     - the rule's strobe
     - 75
     - fails, Q does not change
   * - 1 GHz
     - the whole hold
     - 200
     - fails, Q at 0.389 V for a 1 when EN falls

In the runs that fail with Q part way, the latch has flipped and Q reaches its level before the next strobe, but after the deadline of the rule. At 1 GHz the rising rail of D, D_N is at 1.21 V when the rule's strobe starts to rise but only at 1.05 V when an EN over the whole hold starts, because pfal_buf_1 misses 1 GHz (see Highest frequency under pfal_buf_1). These levels were read from the waveforms of the same runs (build/sizing/strobe/pfal2cmos_dlat_1/). The latch with the rule's strobe fails at 500 MHz and 1 GHz, and with an EN over the whole hold it fails at 1 GHz.

An EN that starts to rise at 3T/16, T/16 before pc0 reaches its top and so inside evaluate, was run for energy at the typical corner and 10 MHz with 2 fF on Q, falling at 7T/16 as in the rule, and as the rule's pulse moved T/8 earlier. Energies in fJ per cycle:

.. list-table::
   :header-rows: 1

   * - EN
     - Constant data
     - Alternating data
     - a = 0.5
   * - the rule's strobe, 5T/16 to 7T/16
     - 1.214
     - 14.537
     - 7.876
   * - 3T/16 to 7T/16
     - 1.213
     - 69.877
     - 35.545
   * - 3T/16 to 5T/16
     - 1.213
     - 69.833
     - 35.523

At 3T/16 the rising rail of D, D_N is at about 0.90 V (read from the waveforms of the same runs), so the write devices conduct less and the ratioed write against the latch PMOS lasts until Q settles 1201 to 1202 ps after the rise of EN, against 218 ps with the rule's strobe. With alternating data every cycle writes, and each write costs about 55 fJ more. With constant data nothing is written, so the figure does not change. The block's strobe must not rise before pc0 reaches its top.

Limits of the latch's study
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The latch is sized on its schematic, because its layout does not exist yet.
- The bench is that of bit 2. Bit 1's buffer drives a pfal_ha_1 besides the latch, bit 3's latch is driven by a pfal_nand2_1, and bit 0's by a pfal_buf_1 that drives the latch alone.
- EN has ideal 50 ps edges. In the block's energy runs a sg13g2_buf_1 drives it, and the edges and energy of that driver are counted there and not here. The kit-device inverter of the second reading lost 0.147 fJ per cycle of its own on 1 fF beyond C V², which the reading does not count.
- The least strobe width was measured with alternating data and 10 fF on Q at the two points of the rule only, and the early strobe at the typical corner only.
- Energy is read at 10 MHz only.
- Four widths of the pick lie at the least drawn width, so the grid cannot go below them.
