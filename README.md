# GLACE

GLACE is a quasi-adiabatic cell library for IHP SG13G2. Its cells are dual-rail Positive Feedback Adiabatic Logic (PFAL) gates, powered by a four-phase trapezoidal power clock that takes charge back, and drawn in the 3.78 um row template of sg13g2_stdcell so that they abut the kit's cells and are placed and routed by OpenROAD. The library is built to answer one question with measured figures: does a PFAL hit counter that really places and routes save energy against the same counter synthesised from sg13g2_stdcell?

## Setup and test

On a fresh machine, from a clone of this repository:

    python3 -m venv .venv && .venv/bin/pip install -e ".[test]"
    make test

`make` builds the layout and LEF of every cell under cells/. `make test` runs pytest, the sizing rule at the chosen widths of every sized cell (`make sizing-check`) and on the extracted PFAL cells (`make sizing-check-extracted`), the interface benches (`make benches`), the cells at the crossings that CI runs (`make crossings-check`), and then `signoff run signoff/glace.toml`, and fails when any of them fails. `.ci/run` does the same from nothing, installing the Debian packages and the venv first, and prints signoff/pending and the wall time of each step.

## Tools

The project needs these tools on PATH: KLayout, Magic, Netgen and ngspice, the IHP SG13G2 process kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command of this machine. `signoff` judges what the project builds (DRC, abutment, LVS, extraction, LEF, originality, and later the models, the routed block and the specification rows). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason. The Makefile exports PDK=ihp-sg13g2 because the machine's environment may name another kit.

The Python packages come from PyPI: lclayout 0.0.18, klayout, numpy and pytest, as the plan names them.

## Sizing

Each PFAL cell is sized by the study of doc/sizing.rst, and the sense latch pfal2cmos_dlat_1 by a bench of its own in the same document. Its parameterised schematic and its sizing file are under benches/sizing/.

| Target | Runs | In CI |
| --- | --- | --- |
| `make sizing-check` | the sizing rule at the chosen widths of every sized cell; a failing check passes only while signoff/pending lists it | yes |
| `make sizing-sweep CELL=pfal_buf_1` | the rule of every sizing of the grid and the energy of the allowed ones, written to doc/sizing/ | no |
| `make sizing-fmax CELL=pfal_buf_1` | the highest working frequency of the chosen widths | no |
| `make sizing-extracted CELL=pfal_buf_1` | the chosen widths' energy from the schematic and from the extracted cell | no |
| `make sizing-check-extracted` | the sizing rule on every sized PFAL cell as `signoff extract` gives it; a failing check passes only while signoff/pending lists it | yes |

`JOBS` sets the number of ngspice runs at once (default: the number of cores). Every run has its own folder under build/sizing/ with its own copy of the kit's .spiceinit.

## Interface benches

The interface cells are checked at transistor level by hand-written ngspice decks under benches/interface/, at the typical corner (mos_tt, 25 C, 1.20 V) and 10 MHz, on the cells that `signoff extract` writes to build/extracted/. Each deck prints its figures as `name = number`, and the toml file beside it lists the figures that it must print and their bounds.

| Bench | Circuit | Figures |
| --- | --- | --- |
| cmos2pfal_1.sp | the converter on pc0, whose A changes with 50 ps edges in the middle of the wait of pc0, drives a pfal_buf_1 on pc1 (itself loaded by one on pc2), with 2 fF of wire on every rail | wrong cycles, least high and greatest low rail in hold of the converter and of the buffer, energy per cycle |
| pfal2cmos_dlat_1.sp | the latch takes D, D_N from a pfal_buf_1 on pc0 and is strobed from T/4 + T/16 to T/2 - T/16, with 2 fF on Q | wrong cycles, least Q holding a 1 and greatest Q holding a 0 from one strobe to the next, delay from EN to Q for a rise and a fall, energy per cycle from VDD |

Both run the bits 0 0 and then 1 1 0 0 1 0 1 0, and judge the last eight cycles. The converter's `energy_fj` is what it takes at its pins: from PC, VDD and the A source, less what leaves through Y and Y_N. Its `pc_energy_fj` alone is negative, because the buffer's input gates hand charge back to Y and Y_N while pc1 rises.

`python -m glace.bench benches/interface/NAME.sp` runs one bench in build/benches/NAME/ and prints its figures as a table. It fails when ngspice reports an error, when a measure fails, when a figure is missing and when a figure is out of its bounds. `--schematic` takes the cells' schematics in place of the extracted cells, which is how tests/test_bench.py runs both benches.

| Target | Runs | In CI |
| --- | --- | --- |
| `make benches` | extracts every cell, then runs both benches | yes, in `make test` |
| `make bench-figures` | writes the figures of each bench to benches/interface/NAME.figures, which are committed | no |

## Crossings

Every PFAL cell and the sense latch must take and hold the right value at every crossing of process (tt, ss, ff), supply (1.08, 1.20 and 1.32 V) and temperature (-40, 25 and 125 C), at 10 and 100 MHz, with 1 fF or max_capacitance on its outputs. glace/crossings.py builds the path of the counter in front of the cell: each input pair comes from a CMOS source with 50 ps edges through sg13g2_buf_1 (read from the kit's netlist), a cmos2pfal_1 on pc0 and a pfal_buf_1 on pc1, with 2 fF of wire on their rails, and the cell sits on pc2. The sense latch takes its D pair from a pfal_buf_1 on pc0 and is strobed from 5T/16 to 7T/16. Each phase has 50 ohm in series. The inputs step through every transition. Every converter, buffer and output pair must hold its right rail through every hold after the first wave, at 90% of VDD or more, with the other rail at 10% of VDD or less, and Q must be at 90% or 10% of VDD when EN starts to fall and stay there until the next strobe. The worst residue of the run is reported beside the levels. benches/crossings.toml lists the cells, the function of each output and the crossings that CI runs.

| Target | Runs | In CI |
| --- | --- | --- |
| `make crossings-check` | the crossings that benches/crossings.toml names for CI, on the extracted cells, judged with the committed results of every crossing | yes, in `make test` |
| `make crossings` | all 108 crossings of every cell, written to doc/crossings/CELL.csv | no |

`python -m glace.crossings pfal_nand2_1 --crossing ss_1p08V_m40C_100MHz_max --schematic` runs one crossing of one cell on its schematic. The second line of each doc/crossings/CELL.csv holds a hash of every netlist of the path, and `make crossings-check` fails when the current extracted netlists differ, when a crossing is missing, and when one of its runs disagrees with the committed result, so a change to a cell needs a new `make crossings`. A crossing that fails, in a run or in the committed results, passes only while signoff/pending lists it as `plan:crossing:CELL:CROSSING`, and a row over a crossing that passes fails the check.

## Layout of the repository

| Path | Contents |
| --- | --- |
| glace/ | the Python package: template, technology file, layout finishing, LEF writer, ngspice runner, sizing study, the sense latch's sizing, the bench runner and the crossing bench |
| benches/sizing/ | parameterised schematics and sizing files of the sized cells |
| benches/interface/ | the interface benches, their bounds and their committed figures |
| benches/crossings.toml | the cells of the crossing bench and the crossings that CI runs |
| cells/CELL/ | schematic, committed LEF, and a klayout.db script where one is needed |
| signoff/ | glace.toml, the locked glace.limits.toml, and pending |
| tests/ | pytest, with tests/cases for inputs the project writes and tests/fixtures for files taken from elsewhere |
| tools/ | measure_template.py, and record_waves.py for the residue fixture |
| doc/ | template, layout, sizing, cells and the design review, in reStructuredText; doc/sizing/ holds the generated sweep tables and doc/crossings/ the results of `make crossings` |

signoff/glace.limits.toml is the specification's part of the sign-off configuration. It is a locked copy and is never edited here.
