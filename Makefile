SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/mixer.toml
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all gds layout-plot conversion quadrature signoff test plots clean

all: gds

# redrawn every time, so a patched script never leaves an old drawing behind
gds:
	$(KLAYOUT) -zz -r layout/core.py

layout-plot: gds
	$(KLAYOUT) -zz -r scripts/layout_plot.py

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
