SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/mixer.toml
KLAYOUT ?= klayout
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all model gds layout-plot conversion quadrature signoff test plots crossings two_tone attribution budget clean

all: gds model

# compiled verilog-a model of the rings, loaded by the model bench
model: build/model/hohlweg_mixer.osdi

build/model/hohlweg_mixer.osdi: model/hohlweg_mixer.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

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

# redraws every datasheet plot whose runs exist, from the last whole sign-off run and the sweeps
SIGNOFF_RUN ?= build/signoff/mixer
plots:
	$(PYTHON) scripts/plots.py --signoff-run $(SIGNOFF_RUN) --sweeps build/sweeps --output doc/plots

# datasheet sweeps at tt, one run folder per point; not part of the sign-off
# rows missed away from the nominal LO are no error here, but a point that gives no figure fails the target after every run
RANGES := high_linearity:1:6 low_power:0:0
LO_POWERS := -3 -1.5 0 1.5 3 4.5 6 7.5 9
LO_FREQUENCIES := 23.5 23.625 23.75 23.875 24 24.125 24.25 24.375 24.5
SWEEP_JOBS := 3
.PHONY: sweep-lo-power sweep-lo-frequency
SWEEP_POINT = out=$$0; mkdir -p $$out && $(SIGNOFF) sim $(CONFIG) "$$@" --corner tt --samples 0 -j 1 --out $$out > $$out.log 2>&1; \
	set -- $$out/spec/*/*/; [ $$\# -eq 1 ] && $(PYTHON) benches/measure.py $$(basename $$(dirname $$1)) $$1 > /dev/null \
	    || { echo "$$out gave no figure, see $$out.log"; exit 1; }

sweep-lo-power: gds
	rm -rf build/sweeps/lo_power
	for entry in $(RANGES); do \
	    range=$${entry%%:*}; hl=$$(echo $$entry | cut -d: -f2); \
	    for dbm in $(LO_POWERS); do \
	        echo build/sweeps/lo_power/$$range/lo_dbm_$$dbm conversion --at hl=$$hl --at lo_dbm=$$dbm; \
	    done; \
	done | xargs -L 1 -P $(SWEEP_JOBS) sh -c '$(SWEEP_POINT)'

# the conversion window is one IF period and must hold whole RF periods, and the deck writes flo and frf
# with six digits, so each point takes flo = k fif and frf = (k + 1) fif with fif on a 100 kHz grid:
# the IF stays within 1.2 MHz of 240 MHz and flo within 4 MHz of the point
# temp and vdd are given again because the vce_max row sweeps them
sweep-lo-frequency: gds
	rm -rf build/sweeps/lo_frequency
	for entry in $(RANGES); do \
	    range=$${entry%%:*}; hl=$$(echo $$entry | cut -d: -f2); dbm=$${entry##*:}; \
	    for ghz in $(LO_FREQUENCIES); do \
	        point=$$(awk -v ghz=$$ghz 'BEGIN { k = int(ghz / 0.24 + 0.5); fif = int(ghz * 1e4 / k + 0.5) * 1e5; \
	            printf "%.0f %.0f", k * fif, (k + 1) * fif }'); \
	        flo=$${point% *}; frf=$${point#* }; \
	        fixed="--at hl=$$hl --at lo_dbm=$$dbm --at flo=$$flo"; \
	        echo build/sweeps/lo_frequency/$$range/conversion_$$ghz conversion $$fixed --at frf=$$frf; \
	        echo build/sweeps/lo_frequency/$$range/quadrature_$$ghz quadrature $$fixed --at temp=27 --at vdd=1.2; \
	    done; \
	done | xargs -L 1 -P $(SWEEP_JOBS) sh -c '$(SWEEP_POINT)'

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

# full two-tone runs on the extracted core at tt, high linearity, one level a run, set beside the intercept
# of the model fitted at tt; not part of the sign-off
TWO_TONE_DBM := -12 -8 -4
two_tone: gds model
	rm -rf build/two_tone
	status=0; \
	printf '%s\n' $(TWO_TONE_DBM) | xargs -P 3 -I{} $(SIGNOFF) sim design/two_tone.toml two_tone --corner tt --samples 0 \
	    -j 1 --at rf_dbm={} --out build/two_tone/transistor_{} || status=1; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/two_tone/model_run || status=1; \
	$(PYTHON) benches/model.py collect build/two_tone build/two_tone/model_run/spec/model/tt/model_two_tone_high_linearity.csv \
	    $$(dirname build/two_tone/transistor_*/spec/two_tone/*/two_tone.csv) || status=1; \
	exit $$status

# i/q phase spread by device group, same seeds; not part of the sign-off
attribution: gds
	$(PYTHON) design/attribute.py 4

# i/q balance budget at 23.5 ghz, one device instance at a time moved by one sigma of its draw; not part of the sign-off
BUDGET_CORNERS := tt slow_cold fast_hot
budget: gds
	status=0; for corner in $(BUDGET_CORNERS); do \
	    for entry in $(RANGES); do \
	        range=$${entry%%:*}; hl=$$(echo $$entry | cut -d: -f2); dbm=$${entry##*:}; \
	        $(SIGNOFF) sim design/budget.toml budget --corner $$corner --samples 0 --at flo=23.5e9 \
	            --at hl=$$hl --at lo_dbm=$$dbm -j 2 --out build/budget/$$corner-$$range || status=1; \
	    done; \
	done; exit $$status

clean:
	rm -rf build
