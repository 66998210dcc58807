VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADROOM_CORNERS := ss_cold ss_hot
START_CORNERS := tt ss_cold ff_hot

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup run test pytest signoff tables headroom headroom-deck plots start-record layout layout-plot clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# WHOLE OSCILLATOR AT TYPICAL
run: setup
	$(SIGNOFF) sim signoff/duftia.toml oscillator --corner tt
	$(SIGNOFF) sim signoff/duftia.toml loop --corner tt --samples 0

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# DESIGN AIDS
tables: setup
	$(PYTHON) -m duftia.tables build/tables

# Regenerate after a device is added, renamed or removed in a cell.
headroom-deck: setup
	$(PYTHON) -m duftia.headroom deck > benches/headroom.spice

headroom: setup
	@set -e; mkdir -p build/headroom; for corner in $(HEADROOM_CORNERS); do \
	  $(SIGNOFF) sim signoff/duftia_schematic.toml headroom --corner $$corner; \
	  rm -rf build/headroom/$$corner; cp -r build/signoff/duftia_schematic.sim.headroom/spec/headroom/$$corner build/headroom/; \
	done
	$(PYTHON) -m duftia.headroom table $(addprefix build/headroom/,$(HEADROOM_CORNERS)) > build/headroom/table.md
	@echo "wrote build/headroom/table.md"

# Committed PNGs in doc/plots come from this target.
plots: setup
	@set -e; mkdir -p build/plots; for bench in tia loop oscillator; do \
	  $(SIGNOFF) sim signoff/duftia.toml $$bench --corner tt --samples 0; \
	  rm -rf build/plots/$$bench; cp -r build/signoff/duftia.sim.$$bench/spec/$$bench/tt build/plots/$$bench; \
	done
	$(PYTHON) -m duftia.plots build/plots/tia build/plots/loop build/plots/oscillator doc/plots

# RECORDS OUTSIDE CI
comma := ,
empty :=
space := $(empty) $(empty)

# About 35 minutes of one core a corner, two corners at a time.
start-record: setup layout
	$(SIGNOFF) sim records/start.toml start_ramp -j 2 --out build/start \
	  --corner $(subst $(space),$(comma),$(START_CORNERS))
	$(PYTHON) -m duftia.start table $(addprefix build/start/spec/start_ramp/,$(START_CORNERS)) > build/start/table.md
	@echo "wrote build/start/table.md"

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: setup
	@mkdir -p build/gds
	cd build/gds && $(MAGIC) $(CURDIR)/layout/devices.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/duftia_core.py

# Committed like the datasheet plots.
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/duftia_core.gds doc/plots/layout.png

clean:
	rm -rf build
