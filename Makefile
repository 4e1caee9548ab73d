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

# redraws the datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) scripts/plots.py build/signoff/mixer/spec/conversion/tt build/signoff/mixer/spec/quadrature/tt doc/plots

clean:
	rm -rf build
