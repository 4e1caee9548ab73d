SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/mixer.toml
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all gds layout-plot conversion quadrature signoff test plots crossings attribution clean

all: gds

# redrawn every time, so a patched script never leaves an old drawing behind
gds:
	$(KLAYOUT) -zz -r layout/core.py

layout-plot: gds
	$(KLAYOUT) -zz -r scripts/layout_plot.py

conversion: gds
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

quadrature: gds
	$(SIGNOFF) sim $(CONFIG) quadrature --corner tt --samples 0

signoff: gds
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# redraws the datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) scripts/plots.py build/signoff/mixer/spec/conversion/tt build/signoff/mixer/spec/quadrature/tt doc/plots

# shortest benches once at each crossing corner, both ranges; not part of the sign-off, and a missed row fails the target only after every run
# temp and vdd are given again because rows of the sign-off sweep them
CROSSINGS := fast_hot_low_supply:70:1.08 slow_cold_fast_passives:0:1.08 fast_hot_slow_passives:70:1.32
crossings: gds
	status=0; for entry in $(CROSSINGS); do \
	    corner=$${entry%%:*}; rest=$${entry#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	    fixed="--samples 0 --at temp=$$temp --at vdd=$$vdd --at flo=24e9"; \
	    for bench in conversion quadrature; do \
	        $(SIGNOFF) sim design/crossings.toml $$bench --corner $$corner $$fixed --at hl=1 --at lo_dbm=6 \
	            --out build/crossings/$$corner/$$bench-high-linearity || status=1; \
	        $(SIGNOFF) sim design/crossings.toml $$bench --corner $$corner $$fixed --at hl=0 --at lo_dbm=0 \
	            --out build/crossings/$$corner/$$bench-low-power || status=1; \
	    done; \
	    for hl in 0 1; do \
	        $(SIGNOFF) sim design/crossings.toml stability --corner $$corner --samples 0 --at hl=$$hl \
	            --out build/crossings/$$corner/stability-hl$$hl || status=1; \
	    done; \
	done; exit $$status

# i/q phase spread by device group, same seeds; not part of the sign-off
attribution: gds
	$(PYTHON) design/attribute.py 4

clean:
	rm -rf build
