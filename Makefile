export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

SHELL := /bin/bash
PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff

CELLS := $(sort $(notdir $(wildcard cells/*)))
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells lef test pytest signoff update-lef clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells lef

cells: $(GDS)

lef: $(LEF)

# klayout.db drawing where the cell has one, else lclayout
build/gds/%.gds: cells/$$*/$$*.spice $(wildcard glace/*.py glace/*/*.py) $$(wildcard cells/$$*/$$*_layout.py)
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

test: pytest signoff

clean:
	rm -rf build
