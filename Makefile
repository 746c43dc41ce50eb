export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

SHELL := /bin/bash
PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff

CELLS := $(sort $(notdir $(wildcard cells/*)))
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

SIZED := $(basename $(notdir $(wildcard benches/sizing/*.toml)))
CELL ?= pfal_buf_1
JOBS ?= $(shell nproc)

# the sense latch has a study of its own
LATCHES := pfal2cmos_dlat_1
sizer = $(if $(filter $(LATCHES),$(1)),glace.latch_sizing,glace.sizing)

INTERFACE := $(basename $(notdir $(wildcard benches/interface/*.sp)))
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all cells lef test pytest signoff update-lef clean sizing-check sizing-sweep sizing-fmax sizing-extracted sizing-check-extracted \
  extracted benches bench-figures crossings-check crossings
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells lef

cells: $(GDS)

lef: $(LEF)

# klayout.db drawing where the cell has one, else lclayout
build/gds/%.gds: cells/$$*/$$*.spice $(wildcard glace/*.py glace/*/*.py) $$(wildcard cells/$$*/$$*_layout.py benches/sizing/$$*.toml)
	@mkdir -p $(@D)
	if [ -f cells/$*/$*_layout.py ]; then \
	  $(PYTHON) cells/$*/$*_layout.py $@; \
	else \
	  $(PYTHON) -m glace.layout.lclayout_run $* $@; \
	fi

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice glace/layout/lef.py glace/spice.py
	@mkdir -p $(@D)
	$(PYTHON) -m glace.layout.lef $< $* $@ --schematic cells/$*/$*.spice

# copy rebuilt LEF over the committed views
update-lef: $(LEF)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

# bash's time keyword gives CI the wall time of each step
pytest: all
	time $(PYTHON) -m pytest -q

signoff: all
	time $(SIGNOFF) run signoff/glace.toml

# the sizing rule at the chosen widths of every sized cell; a check that fails passes only where
# signoff/pending lists it as a miss
sizing-check:
	time { $(foreach cell,$(SIZED),$(PYTHON) -m $(call sizer,$(cell)) check benches/sizing/$(cell).toml --jobs $(JOBS) \
	  $(if $(filter $(LATCHES),$(cell)),,--pending signoff/pending) && ) true; }

# the whole grid of one cell; not run in CI
sizing-sweep:
	$(PYTHON) -m $(call sizer,$(CELL)) sweep benches/sizing/$(CELL).toml --jobs $(JOBS) \
	  --results doc/sizing/$(CELL)_sweep.csv
	$(PYTHON) -m $(call sizer,$(CELL)) table benches/sizing/$(CELL).toml --results doc/sizing/$(CELL)_sweep.csv
	$(PYTHON) -m $(call sizer,$(CELL)) pick benches/sizing/$(CELL).toml --results doc/sizing/$(CELL)_sweep.csv

sizing-fmax:
	$(PYTHON) -m glace.sizing fmax benches/sizing/$(CELL).toml --jobs $(JOBS)

# the chosen sizing's energy from the schematic and from the cell that signoff extracts
sizing-extracted: build/gds/$(CELL).gds
	$(SIGNOFF) extract signoff/glace.toml $(CELL)
	$(PYTHON) -m glace.sizing energy benches/sizing/$(CELL).toml --jobs $(JOBS) \
	  --netlist build/extracted/$(CELL).spice

# the rule on every sized PFAL cell as extracted; a failing check passes only where signoff/pending
# lists it as a miss
SIZED_PFAL := $(filter-out $(LATCHES),$(SIZED))
sizing-check-extracted: $(SIZED_PFAL:%=build/extracted/%.spice)
	time { $(foreach cell,$(SIZED_PFAL),$(PYTHON) -m glace.sizing check benches/sizing/$(cell).toml --jobs $(JOBS) \
	  --netlist build/extracted/$(cell).spice --pending signoff/pending && ) true; }

build/extracted/%.spice: build/gds/%.gds signoff/glace.toml
	$(SIGNOFF) extract signoff/glace.toml $*

extracted: $(EXTRACTED)

# the interface benches on the extracted cells, all of them run before the verdict
benches: $(EXTRACTED)
	time ( status=0; for bench in $(INTERFACE); do \
	  $(PYTHON) -m glace.bench benches/interface/$$bench.sp || status=1; \
	done; exit $$status )

bench-figures: $(INTERFACE:%=benches/interface/%.figures)

# the crossings of benches/crossings.toml that CI runs, on the extracted cells, judged with the
# committed results of every crossing, which must come from the same netlists; a failing crossing
# passes only while signoff/pending lists it
crossings-check: $(EXTRACTED)
	time $(PYTHON) -m glace.crossings --jobs $(JOBS) --pending signoff/pending --committed doc/crossings

# every crossing of every cell, written to doc/crossings/; not run in CI
crossings: $(EXTRACTED)
	$(PYTHON) -m glace.crossings --all --jobs $(JOBS) --pending signoff/pending --results doc/crossings

benches/interface/%.figures: benches/interface/%.sp benches/interface/%.toml $(EXTRACTED) glace/bench.py glace/ngspice.py
	$(PYTHON) -m glace.bench $< --figures $@ --command "make bench-figures"

test: pytest sizing-check sizing-check-extracted benches crossings-check signoff

clean:
	rm -rf build
