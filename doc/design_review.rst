Design review
=============

The plan was reviewed before any design work by three reviewers who were given only the requirements and the plan. Each looked for one kind of failure (ordinary operation, limits and mode changes, and budgets) and worked concrete cases, several with short ngspice and OpenROAD runs. Eleven faults remained after duplicates were merged, and the plan was changed for each of them. The table gives each finding as this project tracks it. A finding whose test does not exist yet names the part of the plan that will bring it, and stands as a row of signoff/pending until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first plan did not fit in 60 minutes of CI on two cores. Long chains, counters run for about a hundred cycles and setup and hold tables by bisection added up to hours of simulation.
     - high
     - Five-stage chains at a step of T/500, constant and alternating data patterns, counters from two runs (no hits, a hit every cycle), cell energy decks run once inside ``signoff run``, scalar setup and hold in at most 8 bisection steps, and a time budget for each CI step.
     - Each issue reports ``taskset -c 0,1 bash .ci/run`` with the wall time of each step. The test that holds the characteriser's simulation count to its budget comes with characterisation (pending row ``plan:test:char_budget``).
   * - R2
     - OpenROAD-flow-scripts inserts kit cells on power clocks and ports. Clock-tree synthesis put buffers on the phase nets and port buffering put a buffer on every data port, and a static buffer on a power clock recovers no charge.
     - high
     - The flow's SDC has virtual clocks only, with DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR and SKIP_CTS_REPAIR_TIMING set and dont_touch on power-clock and dual-rail nets. The routed block is timed in a separate OpenSTA session with the real phase clocks.
     - A test that lists the cell types after placement, clock-tree synthesis and routing, with the block (pending row ``plan:test:no_kit_cells_on_pc``).
   * - R3
     - A power-clock strip can short to the power grid. Where a TopMetal1 stripe crosses a row, the platform's via stack leaves a Metal2 pad 0.29 um high on the rail, and a strip that ended 0.105 um inside the cell overlapped it.
     - high
     - Every strip runs from y = 0.36 um to 3.42 um, which keeps M2.b (0.21 um) from a pad 0.145 um each side of the rail.
     - Cell level: tests/test_strip.py checks every cell of signoff/glace.toml for a strip centred on a Metal2 track inside that span, and fails on a strip that ends at 0.35 um. Block level: a test on the placed database and ``signoff run --only routed`` (pending row ``plan:test:pc_pin_clearance``).
   * - R4
     - The falling rail of a PFAL gate stops at a residue of 0.4 to 0.7 V. It never reaches the kit's 20% slew threshold, misses 50% at fast ramps and large loads at the slow corner, and a plain flip-flop model claims an output that holds after PC falls.
     - high
     - A return-to-zero Liberty model (Y is IQ & PC), complementary input pairs declared as legal, output levels from the worst residue plus 0.05 V, the library's own slew thresholds above the residue, an index range limited to measurable ramps, and a pre-check at the fastest ramp and largest load.
     - Characterisation and ``signoff run --only logic,liberty,arcs`` (pending rows ``glace:logic``, ``glace:liberty``, ``glace:arcs``).
   * - R5
     - Energy through PC is not seen by signoff's arcs check, which counts energy drawn from the supplies. A PFAL chain drew almost nothing from VDD while each stage lost energy through PC.
     - high
     - A project test compares Liberty's PC energy with the chain figure within 10% at one point. If the arcs check refuses the figures, the item stays open as a ``tool:`` row that says what was seen.
     - Characterisation (pending row ``plan:test:pc_energy``).
   * - R6
     - Summing the energy of a phase source over a chain does not give the energy of one stage, because each phase feeds two stages. The sum over the chain divided by the stage count was 43% above a middle stage.
     - medium
     - The stage under test has its own power-clock sources and a 0 V source in its VDD tie.
     - A test that the middle stages of a chain agree within 10% (pending row ``plan:test:stage_energy``).
   * - R7
     - An 8-cycle window of random data spreads the toggle count by 35%, and at a hit rate of 0.01 such a window holds less than one count.
     - medium
     - Constant and alternating data patterns weighted by activity, and counters measured with no hits and with a hit every cycle over a full wrap.
     - ``make energy-fast`` checks the formula against a 1,600-cycle run at a hit rate of 0.01 (pending row ``plan:test:hit_rate_formula``).
   * - R8
     - An RC proof with a long time constant and a fine step could not fail where the benches run. With the benches' own step rule the same method was 8% off.
     - medium
     - The proof runs at a cell-like RC (5 kOhm, 5 fF) with the benches' ramps and step rule, and every energy bench also runs at T/2000 and must agree with T/500 within 1%.
     - The specification rows energy_rc_ramp and energy_rc_cycle, and tests of the convergence check just inside and just past 1% (pending rows ``glace:spec:energy_rc_ramp``, ``glace:spec:energy_rc_cycle``).
   * - R9
     - A transition index in 10 to 90% units read with 20 to 80% thresholds drives ramps a third longer than the ones that were characterised.
     - medium
     - The index is in the library's own slew units, and each ramp is the index divided by the threshold span.
     - A test that the two ends of the index equal the ramps of the fastest and slowest characterised frequencies (pending row ``plan:test:index_ends``).
   * - R10
     - The low rail of mpfal_buf_1 sits at about 0.33 V in hold, well above 10% of the supply, so the cell has no stated swing.
     - medium
     - The swing of the modified PFAL buffer is stated per corner and given to signoff with ``levels``, and a row of its bench bounds the low rail in hold.
     - The logic check on mpfal_buf_1 at the typical and slow corners and its bench (pending rows ``plan:cell:mpfal_buf_1``, ``plan:bench:mpfal``).
   * - R11
     - A failed simulation can pass. ``ngspice -b`` exits with 0 after a failed measure, the environment names another kit so that the kit's .spiceinit loads no models, and .spiceinit is read from the working folder.
     - medium
     - The runner checks every expected name and the log's error lines, the Makefile exports PDK=ihp-sg13g2, and each run folder gets its own .spiceinit.
     - The Makefile exports PDK=ihp-sg13g2. glace/ngspice.py is the runner, and tests/test_ngspice.py runs it on an unreachable measure, a missing name, an unknown subcircuit, PDK=nokit, a truncated copy of the kit's .spiceinit and a missing one, each of which must stop the run.

Second review
-------------

A second reading of the plan raised five cases, none of them simulated by the reader. Each held for the plan. None of the parts that they concern is built yet, so each rule now stands in the description of its part (the counter block and the interface cells) and each case is a row of signoff/pending until its part and test exist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Energy was read only at the power-clock and VDD pins of the counter, so the four CMOS readout strobes, which come from outside, cost the PFAL counter nothing. At 5 fF each they dissipate about 29 fJ a cycle, about as much as the sixteen ring stages lose at 10 MHz, while the CMOS counter pays for its clock tree from VDD.
     - high
     - Every CMOS input of both counters is driven from a sg13g2_buf_1 on a counted VDD source, and the strobe and clock run in every cycle of both runs.
     - The counter energy runs (pending row ``plan:case:S1``).
   * - S2
     - A cmos2pfal_1 input that falls while PC is high turns on the input NMOS of the rail that the latch holds low, so PC conducts to VSS until it falls. A schematic run (tools/study_cmos2pfal_hold.sp, typical corner, 10 MHz) lost 2.6 pJ from PC in that cycle against 0.05 fJ with A held, and Y_N rose to 0.76 V while PC fell.
     - high
     - A converter input may change only while its PC is in its wait interval. Liberty and Verilog state it as setup against the rise of PC and hold against its fall, and the block's ports have windows.
     - The cmos2pfal_1 bench and constraints (pending row ``plan:case:S2``).
   * - S3
     - clear_n had no sampling phase. One converter per phase cannot work, because the four wait intervals are disjoint, and a clear that reached bit 0 a cycle later than the other bits could leave the count at 2.
     - high
     - One cmos2pfal_1 on pc0 samples clear_n, and pfal_buf_1 stages on pc1 to pc3 carry it to the NAND2 of bits 1 to 3, one phase later per bit.
     - The counter's count check (pending row ``plan:case:S3``).
   * - S4
     - Each bit was read from its half adder, before the clear, so a counter held in clear with hit high read 0001.
     - medium
     - Each bit is read after its NAND2, whose rails are swapped into the reader.
     - The counter's count check (pending row ``plan:case:S4``).
   * - S5
     - Nothing checked that the counters count while their energy is measured. A carry that failed at the slow corner would stop bits 1 to 3 and make the PFAL counter look better.
     - high
     - Every counter energy run compares the latched count with the expected sequence in every cycle and fails on any difference.
     - The counter energy runs (pending row ``plan:case:S5``).

Review of the changed block
---------------------------

The rules above changed the plan, so the counter block as described in doc/block.rst was reviewed again by a reviewer who saw only the requirements and the plan. The reviewer ran a cycle-level model of the counter (2,000 random sequences of hits and clears of 60 cycles each, against count <= clear ? 0 : count + hit) and the schematic study of S2. The clear path and the input windows were found sound. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - Outcome
   * - B1
     - With a strobe per phase, bit i latched on phase i+1 and bit 3 lagged bit 0 by three quarters of a cycle. The word held one count only for less than T/4, and going from 7 to 8 it read 7, 6, 4, 0, 8.
     - high
     - Fixed in doc/block.rst. All bits are latched on the hold of pc0 with one strobe en, each from the stage of its ring on pc0, with one more pfal_buf_1 for bit 0. The model of this readout passed every sequence at every sampling slot.
   * - B2
     - The plan still said that a converter input must be stable only until PC is high, and that each bit is read on its own phase.
     - medium
     - doc/cells.rst and doc/block.rst state the changed rules, and the Liberty, Verilog and SDC views will follow them.
   * - B3
     - The converter's setup and hold are half a ramp each, so they scale with the period and cannot be scalars, and a hold against the fall of PC may be refused by the liberty check.
     - medium
     - They are tables over the transition of PC. If signoff refuses them, a 'tool:' row will say what was seen.
   * - B4
     - The exercise chain and the extra clocks of dcpal_buf_1 and mpfal_buf_1 had no ports, and a chain on pc0 to pc3 would add its energy to the counter's.
     - medium
     - Fixed in doc/block.rst. The chain has its own power-clock ports, held at 0 V in the counter energy runs.
   * - B5
     - The counter's start state was undefined, and the E0 run cannot tell a counter stuck at 0 from a working one.
     - medium
     - Fixed in doc/block.rst. clear_n is low for the first two settling cycles, and E1 is the run that shows counting.
   * - B6
     - The pairing of hit and clear_n windows and the clock edge of cmos_counter4 were not stated.
     - low
     - Fixed in doc/block.rst.
   * - B7
     - The ideal sources in front of the strobe buffers are not counted.
     - low
     - Stated in doc/block.rst as a limit of the figure.
   * - B8
     - The input window is T/4 with no margin, 250 ps at 1 GHz.
     - low
     - Benches place each input edge in the middle of its window, as doc/block.rst says.

The sizing rule
---------------

The probes on the first drawn pfal_buf_1 led to a sizing rule, which a further reading of the plan changed in five places before it was built. The rule now stands in doc/sizing.rst, and glace/sizing.py applies it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The forced-residue case was first run with 0.6 fF on each output, a load that the cell never sees in the counter. The sizing it allowed evaluated the wrong rail at 2 fF and at 5 fF.
     - high
     - Every check of the rule runs with each output at its max_capacitance (10 fF for drive-1 cells).
     - tests/test_sizing.py: test_rule_deck_loads_every_output_at_max_capacitance, test_sizing_that_fails_only_at_max_capacitance_is_refused and test_rule_needs_its_runs_at_max_capacitance. ``make sizing-check`` runs the rule at the chosen widths in CI.
   * - W2
     - At the slow corner and 100 MHz with 20 fF, the same sizing failed an unforced flip, so a characterisation that went past the rated load would stop.
     - high
     - Liberty states max_capacitance on every output and its tables end there, and the routed block's OpenSTA session must find no net above it.
     - The slow run of ``make sizing-check`` flips at 10 fF. The Liberty and block parts come with characterisation and the block (pending rows ``plan:view:liberty`` and ``plan:block:pfal_counter4``).
   * - W3
     - The buffer's widths do not carry over to the NAND2 and the half adder, whose series pairs and weak drivers fail from a lower residue.
     - high
     - Each cell is sized on its own, with its flip through its weakest function path and driven by its real driver in the counter, and with latch and function widths free.
     - The forced-residue run takes its driver from the cell's sizing file (tests/test_sizing.py: test_forced_deck_releases_at_each_evaluate). The NAND2 and half adder sizing files come with those cells (pending rows ``plan:cell:pfal_nand2_1`` and ``plan:cell:pfal_ha_1``).
   * - W4
     - A highest frequency measured at 0.6 fF overstated what the block can do.
     - medium
     - The highest frequency is measured with 2 fF and with max_capacitance on the outputs, at the typical and slow corners, and a miss of 1 GHz at the typical corner is listed.
     - ``make sizing-fmax`` and the frequency table of doc/sizing.rst, with a pending row for each miss.
   * - W5
     - A residue read at the start of evaluate is lower than one read at the end of recover, and the lower reading let minimum devices through.
     - medium
     - The residue is the falling rail's voltage when its power clock reaches 0 V at the end of recover, the worst over loads from 1 fF to max_capacitance at the slow corner.
     - tests/test_sizing.py: test_residue_is_read_at_the_end_of_recover (on a recorded waveform), test_residue_refuses_an_instant_that_is_not_the_end_of_recover and test_worst_residue_over_loads_in_both_orders.

Review of the energy reading
----------------------------

While the sizing study was built, the energy of the stage under test read from its own sources went negative as soon as it drove two receivers (doc/sizing.rst, section Energy reading). The study therefore reads the power into all the pins of that stage. This change, and the load of the rule's checks, were given to one fresh reviewer with the requirements of the sizing issue and the whole plan. The reviewer ran schematic chains and rings of pfal_buf_1 (latch 0.15 um, function NMOS 0.5 um, typical corner, 2 fF) and reproduced the readings of the change. The sum of the pin readings of all stages equalled the total drawn from all sources in every case run. The probes did not change the circuit, and moving the wire capacitance across a probe changed nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - Outcome
   * - E1
     - The reading depends on the kind of receiver. A PFAL receiver on the next phase takes part of the residue back into its own power clock while that clock falls, so the stage's own loss drops as PFAL receivers are added. With alternating data at 10 MHz the stage read 0.262 fJ with one buffer receiver, 0.192 fJ with two, 0.390 fJ with a buffer and a static inverter, and 0.795 fJ with a plain 3 fF capacitor.
     - medium
     - Stated in doc/sizing.rst. The study loads each output with copies of the cell under study, because the counter's other receivers are not built yet. The buffer's sizing is run again with its real receivers (pfal_nand2_1, pfal_ha_1 and pfal2cmos_dlat_1) once they exist (pending row ``plan:sizing:pfal_buf_1_receivers``). The Liberty energy on PC and the cell energy chain must use the same kind of load for the comparison of R5.
   * - E2
     - The hand calculation first proposed (half the charge that flows back into PC during wait times the residue) reuses figures of the same run, and the charge it reads is not the node's. It agreed within 1% at fanout 2 by coincidence and was 18% high at fanout 1 with constant data.
     - medium
     - Replaced by a second simulation. tests/test_sizing.py::test_pin_energy_matches_a_ring compares the chain's pin reading with the total energy per stage of a four-stage ring with no probes, within 2%, at the chosen widths, typical corner, 10 MHz and alternating data.
   * - E3
     - Ten fF of capacitance besides the next stage's gate puts about 11 fF on an output in the rule's checks, above the max_capacitance that Liberty states.
     - low
     - Kept, because the error is on the safe side, and stated in doc/sizing.rst.
   * - E4
     - At the slow corner, 100 MHz and 10 fF, the chain settles into an odd and even pattern: stages 1, 3 and 5 read 5.82, 5.63 and 5.62 fJ and stages 2 and 4 read 4.67 and 4.69 fJ. At the typical corner with 2 fF the spread is under 1%.
     - low
     - The study reports energy only at the typical corner with 2 fF. The chain test of R6 (pending row ``plan:test:stage_energy``) must compare stages at that load or stages of equal parity.
   * - E5
     - The own-source reading is wrong even at fanout 1 when the driver or receiver differs from the stage under test: with a receiver whose function NMOS is 1.0 um it read -0.427 fJ against 0.400 fJ from the pins.
     - low
     - The own-source reading is kept in every run as a diagnostic and nothing reads it.
   * - E6
     - The change did not say how the fanouts of the counter's buffers are weighted.
     - low
     - The study weights the fanout-1 and fanout-2 figures by the number of buffers with each in pfal_counter4 (7 and 5 of 12).
   * - E7
     - A wrong sign of the VDD tie term would not show in the energy, because the term is under 0.01 fJ.
     - low
     - tests/test_sizing.py::test_chain_deck holds the expression and the orientation of the tie source.

Review of the counter's chains
------------------------------

To size pfal_nand2_1 and pfal_ha_1, the study's chain became a slice of the counter's ring (each cell's sizing file names its driver and its receiver, every neighbour at its own chosen widths), side inputs were held, and outputs besides the chained pair were judged, forced and read for the residue. The sweep also stopped simulating the energy of refused sizings. These changes were given to one fresh reviewer with the requirements of the logic-cell issue and the plan. The reviewer ran chains of both cells at their first trial widths and reported eight cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - Outcome
   * - C1
     - The held input B was driven by an ideal source outside the pin reading, so energy that the DUT returned through B counted as lost. With a probe at B the NAND2 at its trial widths read 2.85 fJ instead of 10.40 fJ (constant data), and the half adder 7.02 fJ instead of 16.96 fJ. The ring of the second simulation refused held inputs, so it could not catch this.
     - high
     - Fixed before the sweeps. Held pins of the DUT have probes that join the pin reading, the ring counts the power of its held sources, and tests/test_sizing.py::test_pin_energy_matches_a_ring now also holds the NAND2's pin reading to its ring (constant data) within 2%.
   * - C2
     - In the counter the NAND2's A comes from the half adder's S, not from a buffer, and pfal_buf_1 drives a buffer on one phase and the half adder on the next, which one driver and one receiver per cell cannot describe. With the ring's real order the NAND2's forced high rail changed from 1.023 V to 1.032 V.
     - high
     - The issue names pfal_buf_1 as the driver of both cells, and the NAND2 is sized so. Sizing the three cells in their ring positions, in turn until their widths settle, is pending (row ``plan:sizing:ring``).
   * - C3
     - The half adder's A input is three series gates and its B input likewise, about 13 fF at series devices of 4 um, more at the widths the rule needs. A pfal_buf_1 drives A and a half adder's CO drives the next B, so both nets exceed the 10 fF max_capacitance of their drivers.
     - high
     - Open. At the chosen widths A takes about 38 fF (one schematic run, typical corner, PC low, B high). The rule's checks load every output with max_capacitance as the plan states, and the carry gets its receiver in the energy runs only. The counter cannot pass its max_capacitance check until a stronger driver or a lighter half adder exists (row ``plan:case:ha_input_load``).
   * - C4
     - The first grid of the half adder lay below every sizing that could pass, so the sweep would refuse all and the CI check would fail.
     - medium
     - The grid was moved after probes, and doc/sizing.rst gives the result.
   * - C5
     - An ideal held B at full VDD, with B_N at 0 V, is stronger than the carry of the bit before, which it stands for in the half adder.
     - medium
     - Reasoning only, not run. Pending with C2 (row ``plan:sizing:ring``).
   * - C6
     - The carry's energy receiver is driven on A, while in the counter the carry drives B. Bit 3's carry drives nothing. With B held high the carry toggles in every cycle of alternating data, while in the counter it is mostly 0.
     - medium
     - A and B present the same gate widths, so the load is the same. The carry's activity and bit 3's missing receiver are left as they are, which overstates the half adder's energy. Pending with C2.
   * - C7
     - The last stage's extra receiver is a copy of itself, and every stage's low rail is judged against the DUT's residue, not its own.
     - low
     - Kept. Low rails stayed under 0.08 V in every probe, far from any residue.
   * - C8
     - doc/sizing.rst quotes the energy of a refused buffer sizing, which a sweep no longer computes.
     - low
     - The buffer's table was made before the change, and doc/sizing.rst says so.

Review of the interface cells
-----------------------------

The study was extended to a cell with a static CMOS input for cmos2pfal_1, the sense latch pfal2cmos_dlat_1 got a sizing of its own, and both cells got their first benches. One fresh reviewer was given the requirements of the interface-cell issue and this plan, ran the study's own decks with changed receivers, strobes and input edges, and reported six cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - Outcome
   * - I1
     - A converter's input NMOS stays on through recover, so its falling rail goes to 0 V with PC and its residue is 6 to 16 mV. The rule's low-rail limit then became a few millivolts, which no receiver can tell from 0 V. A sizing with 0.3 um latch NMOS failed the forced case only because its low rail reached 28 mV in hold, and the pfal_buf_1 stages behind the converter were held to the same limit.
     - medium
     - Fixed. A converter's low rails are judged against the worst residue of its receiver stage, read in the same slow runs, and the forced level stays at the converter's own residue plus 0.2 V. PFAL cells keep their own residue as the limit. tests/test_sizing.py holds both limits, either side of the receiver's residue.
   * - I2
     - The converter's chain had pfal_buf_1 receivers, while the hit converter drives B and B_N of the half adder of bit 0 (21 um and 17 um of function NMOS). A sizing that passed with the buffer (function 0.5 um, latch 0.5 um) left the high rail at 0.924 V in the slow check and 0.741 V in the forced case with the half adder behind it.
     - high
     - Fixed. The converter is studied with pfal_ha_1 as its receiver, driven on A, whose pair carries the same gate width as B. The clear converter's NAND2 and buffer are lighter, so the hit converter's load stands for both. The grid was moved up to function NMOS of 2 to 3 um.
   * - I3
     - The latch's strobe is the middle half of the hold interval, which is 125 ps at 1 GHz. The latch at its trial widths never wrote at 1 GHz, and at 100 MHz it needed a strobe of 0.5 to 0.7 ns at 10 fF.
     - medium
     - The strobe width that the chosen latch needs is measured in absolute time and given in doc/sizing.rst, and the latch's 1 GHz result stands in signoff/pending.
   * - I4
     - A strobe that starts inside evaluate still writes the right value, but through a rail that is still rising, and the latch then draws crossing current from VDD. At the typical corner and 10 MHz the trial latch drew 50 fJ a cycle with EN T/8 early and 178 fJ with EN 3T/16 early, against 12.7 fJ. A late strobe cost nothing up to 3T/16 into recover.
     - low
     - doc/layout.rst states that EN must not start before the driving phase holds. The cost of an early strobe at the chosen widths is measured in doc/sizing.rst.
   * - I5
     - A bench whose figures come from measures at fixed instants prints a value and exits with 0 for a cell that does not work, and a strobe in every cycle does not show that Q holds.
     - high
     - The benches' figures have bounds in their TOML files, which the runner enforces, and the number of wrong cycles must be 0. The converter's data holds and flips in both directions and the buffer behind it is judged too. Q is judged from each strobe to the next. A cycle with EN held low while D changes is not in the bench.
   * - I6
     - The study weighs constant and alternating data equally, while the counter's converters see constant data for long stretches.
     - low
     - Kept, as for every cell. doc/sizing.rst gives the constant-data figure beside the pick.

Review of the discharge network
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - Outcome
   * - D1
     - Held function and latch widths cost two to three times the energy of narrower sizings that pass the rule.
     - high
     - Listed as plan:miss:held_widths. The bench's low-rail limit, CI crossings, fault cases and stale texts were fixed.

Correction of the documents
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - Outcome
   * - X1
     - S2's figures came from the study deck's latch and inverter devices of 0.5 um, not from the built cmos2pfal_1.
     - medium
     - doc/cells.rst names the study's widths and quotes no figure. It also states the operating range and the power-up order.
