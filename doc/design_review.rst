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
     - The Makefile exports PDK=ihp-sg13g2. The runner's tests (an unreachable measure, PDK=nokit, a garbled .spiceinit) come with the first bench runner (pending row ``plan:test:runner``).
