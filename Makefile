VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADROOM_CORNERS := ss_cold ss_hot
START_CORNERS := tt ss_cold ff_hot

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup run test pytest signoff tables headroom headroom-deck plots start-record package-record layout layout-plot model model-record clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# WHOLE OSCILLATOR AT TYPICAL
run: setup layout model
	$(SIGNOFF) sim signoff/duftia.toml oscillator --corner tt
	$(SIGNOFF) sim signoff/duftia.toml loop --corner tt --samples 0

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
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

# Committed PNGs in doc/plots come from this target. Each bench's runs are copied to
# build/plots/BENCH_CORNER; the benches run three at a time.
PLOT_BENCHES := tia model loop oscillator package_start phase_noise
CORNERS_tia := tt ss_hot ff_hot
CORNERS_model := tt ss_hot ff_hot

plots: setup layout model
	@mkdir -p build/plots
	$(MAKE) -j3 $(addprefix plot-,$(PLOT_BENCHES))
	$(PYTHON) -m duftia.plots build/plots doc/plots

# signoff sim exits with 1 while a row of the bench is missed (harmonics_oscillating on
# package_start, pending), so its status is not used here; duftia.plots fails on any run
# folder that lacks its files.
plot-%:
	@set -e; for corner in $(or $(CORNERS_$*),tt); do \
	  $(SIGNOFF) sim signoff/duftia.toml $* --corner $$corner --samples 0 || true; \
	  rm -rf build/plots/$*_$$corner; cp -r build/signoff/duftia.sim.$*/spec/$*/$$corner build/plots/$*_$$corner; \
	done

# MODEL
MODEL := build/model/duftia_amp.osdi

model: $(MODEL)

$(MODEL): model/duftia_amp.va
	@mkdir -p build/model
	openvaf $< -o $@

# Outside CI: the fitted model against Rm at every trim code, one corner at a time (four
# ngspice runs at once). Results are recorded in the model note.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model-record: setup layout model
	@set -e; mkdir -p build/records; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim records/model.toml model_sweep --corner $$corner; \
	  cp build/signoff/model.sim.model_sweep/spec/model_sweep/$$corner/sweep.md build/records/model_sweep_$$corner.md; \
	done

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

# About 75 minutes of one core: the package start at tt and ff_hot at codes 00 and 11 and from
# en, three at a time, for the rows at code 11 (ff_hot) and from en (tt, ff_hot). Results are
# recorded in the package note.
package-record: setup layout model
	$(SIGNOFF) sim records/package.toml package_start -j 3 --samples 0 --out build/package_record \
	  --corner tt,ff_hot
	@echo "wrote build/package_record/spec/table.md"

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
