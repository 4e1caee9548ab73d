SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/mixer.toml

.PHONY: all conversion quadrature signoff test plots clean

all:
	@echo "nothing to build yet: every block is a hand-written netlist"

conversion:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

quadrature:
	$(SIGNOFF) sim $(CONFIG) quadrature --corner tt --samples 0

signoff:
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

plots:
	$(PYTHON) scripts/plots.py build/signoff/mixer doc/plots

clean:
	rm -rf build
