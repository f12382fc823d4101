# wallhum-notch: third-order elliptic gm-C low-pass with a trimmed 50/60 Hz notch (IHP SG13G2)
#   make sim      the main job: the filter at typical, both ranges; writes doc/response.png
#   make test     the trim procedure's tests, then the whole sign-off run
#   make tables   regenerate the gm/ID tables (sizing/tables/) from ngspice
#   make cases    regenerate the trim tests' inputs (tests/cases/)
#   make layout   the drawn core: build/gds/cmult_l.gds and doc/cmult_l_layout.png
#   make model    the Verilog-A model, compiled by OpenVAF: build/model/wallhum_notch.osdi
#   make crossings  each block's bench at the crossing corners, outside CI: build/crossings/table.md
#   make datasheet  the datasheet's plots and figure table from the last `make test`: RUN="CI run of ..."
CONFIG := signoff/wallhum-notch.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
SHELL := /bin/bash
# KLayout's Python module, which loads IHP's PCells
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
.SHELLFLAGS := -o pipefail -c
# the benches' scripts (python3 trim/bench.py, benches/noise_top.py) run in the project's environment
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim test pytest signoff tables cases crossings datasheet layout model clean

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $(PYTHON)

sim: $(PYTHON) layout
	mkdir -p build
	signoff sim $(CONFIG) ac --corner tt --samples 0 | tee build/sim_ac.log
	signoff sim $(CONFIG) power --corner tt | tee build/sim_power.log
	$(PYTHON) doc/plot_response.py build/signoff/wallhum-notch.sim.ac/spec/ac/tt doc/response.png

test: pytest signoff

pytest: $(PYTHON) model
	$(PYTHON) -m pytest -q tests

model: build/model/wallhum_notch.osdi

build/model/wallhum_notch.osdi: model/wallhum_notch.va
	mkdir -p build/model
	openvaf $< -o $@

signoff: $(PYTHON) layout model
	signoff run signoff/cmult_l.toml
	signoff run $(CONFIG)

tables: $(PYTHON)
	$(PYTHON) sizing/gmid.py

cases: $(PYTHON)
	$(PYTHON) tests/cases/make_cases.py

# Two simulations at a time. signoff sim exits 1 on a missed row, which the table judges against
# signoff/pending, so only its other failures stop the target.
CROSSINGS := ss_cold,ff_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := ota conveyor bias buffer

crossings: $(PYTHON) layout
	rm -rf build/crossings
	mkdir -p build/crossings
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out build/crossings/blocks \
		| tee build/crossings/blocks.log || [ $$? -eq 1 ]
	signoff sim signoff/cmult_l.crossings.toml cmult_l --corner $(CROSSINGS) -j 2 --out build/crossings/cmult_l \
		| tee build/crossings/cmult_l.log || [ $$? -eq 1 ]
	$(PYTHON) doc/crossings.py signoff/crossings.toml build/crossings/blocks "$(CROSSING_BENCHES)" \
		signoff/cmult_l.crossings.toml build/crossings/cmult_l cmult_l | tee build/crossings/table.md

RUN ?= the last make test
datasheet: $(PYTHON)
	$(PYTHON) doc/datasheet_plots.py build/signoff/wallhum-notch/spec "$(RUN)"
	$(PYTHON) doc/datasheet_table.py "$(RUN)" $(CONFIG) build/signoff/wallhum-notch \
		signoff/cmult_l.toml build/signoff/cmult_l

layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/cmult_l.py build/gds/cmult_l.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/cmult_l.gds doc/cmult_l_layout.png 1000

clean:
	rm -rf build
