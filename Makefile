# wallhum-notch: third-order elliptic gm-C low-pass with a trimmed 50/60 Hz notch (IHP SG13G2)
#   make sim      the main job: the filter at typical, both ranges; notch, depth, ripple, gain, power;
#                 writes docs/response.png
#   make test     the trim procedure's tests, then the whole sign-off run
#   make tables   regenerate the gm/ID tables (sizing/tables/) from ngspice
#   make cases    regenerate the trim tests' inputs (tests/cases/)
CONFIG := signoff/wallhum-notch.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff tables cases clean

sim:
	mkdir -p build
	signoff sim $(CONFIG) ac --corner tt --samples 0 | tee build/sim_ac.log
	signoff sim $(CONFIG) power --corner tt | tee build/sim_power.log
	$(PYTHON) docs/plot_response.py build/signoff/wallhum-notch.sim.ac/spec/ac/tt docs/response.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

tables:
	$(PYTHON) sizing/gmid.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
