# =============================================================================
# Makefile    sizing tables, benches, tests and sign-off of drumcp
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all packages sizing stimulus sim layout lvs-kit test unit signoff inl-tight mismatch-300 crossings \
        model-wide trim power-split charge-zero-mc datasheet datasheet-build clean

CROSSING_CORNERS := slow_cold_high slow_hot_low fast_hot_low fast_cold_high \
                    typical_wcs typical_bcs slow_bcs fast_wcs
CROSSING_BENCHES := buffer regulator startup drive wide inl blind

all: sizing stimulus

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------

PACKAGES := numpy pytest klayout gdstk matplotlib

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $(PACKAGES)

# -----------------------------------------------------------------------------
# Generated inputs
# -----------------------------------------------------------------------------

# The generated inputs wait for the packages, so every target built on them
# runs alone on a fresh clone, under make -j as well.
sizing: packages
	$(PYTHON) -m sizing.sweep

stimulus: packages
	$(PYTHON) -m benches.stimulus
	git diff --exit-code -- benches/stimulus.spice

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

sim: packages stimulus layout
	signoff sim signoff/drumcp.toml lock --corner tt

inl-tight: stimulus
	$(PYTHON) -m benches.tight

mismatch-300:
	signoff sim signoff/drumcp.toml mismatch --corner tt --samples 300 | tee build/mismatch-300.log

# Each block's shortest bench at the crossings of the ranges, outside CI;
# make -j2 crossings runs two benches side by side.
crossings: $(addprefix crossings-,$(CROSSING_BENCHES))
	$(PYTHON) doc/crossings_table.py $(CROSSING_BENCHES)

crossings-%: stimulus
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		echo "signoff sim crossings/drumcp.toml $* --corner $$corner"; \
		rm -f build/crossings/$*.$$corner.csv; \
		signoff sim crossings/drumcp.toml $* --corner $$corner > build/crossings/$*.$$corner.log 2>&1; \
		cp build/signoff/crossings.sim.$*/spec/values.csv build/crossings/$*.$$corner.csv || echo "no values at $$corner"; \
	done

# Long sweeps of the model and the transistors, outside CI
SWEEP_CORNERS := tt slow fast

model-wide: stimulus
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
		echo "signoff sim signoff/drumcp.toml model --corner $$corner"; \
		signoff sim signoff/drumcp.toml model --corner $$corner > build/sweeps/model.$$corner.log 2>&1; \
		cp build/signoff/drumcp.sim.model/spec/model/$$corner/model.json build/sweeps/model.$$corner.json || exit 1; \
		echo "signoff sim signoff/drumcp.toml wide --corner $$corner"; \
		signoff sim signoff/drumcp.toml wide --corner $$corner > build/sweeps/wide.$$corner.log 2>&1; \
		cp build/signoff/drumcp.sim.wide/spec/wide/$$corner/wide.dat build/sweeps/wide.$$corner.dat || exit 1; \
	done
	$(PYTHON) -m model.wide build/sweeps | tee build/sweeps/model-wide.md

trim: stimulus
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
		echo "signoff sim sweeps/drumcp.toml trim --corner $$corner"; \
		signoff sim sweeps/drumcp.toml trim --corner $$corner | tee build/sweeps/trim.$$corner.log; \
	done

# Supply power of each block at typical
power-split: stimulus
	@mkdir -p build/sweeps
	signoff sim sweeps/drumcp.toml power_split --corner tt | tee build/sweeps/power_split.tt.log

# Charge at zero phase over 40 mismatch samples at typical, two at a time.
# signoff draws every sample from the kit's mismatch models with its own
# fixed seed (1 to 40), and applies it to each transistor of the drawn core
# as extracted by Magic (capacitance only) and of bias, buf and lf on their
# schematics.
charge-zero-mc: stimulus layout
	@mkdir -p build/sweeps
	signoff sim sweeps/drumcp.toml charge_zero --corner tt --samples 40 -j 2 \
		--out build/sweeps/charge_zero_mc | tee build/sweeps/charge_zero_mc.log
	$(PYTHON) -m measure.samples build/sweeps/charge_zero_mc/spec/charge_zero tt 40 \
		charge_zero_fc settle_fc > build/sweeps/charge_zero_mc.txt
	cat build/sweeps/charge_zero_mc.txt

# The datasheet comes from the last `signoff run signoff/drumcp.toml`; CI
# writes it under build/, and `make datasheet` writes the committed one.
datasheet:
	$(PYTHON) -m model.datasheet --out doc --commit $$(git rev-parse --short HEAD) --sweeps build/sweeps

datasheet-build:
	$(PYTHON) -m model.datasheet --out build/datasheet --commit $$(git rev-parse --short HEAD)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

layout: packages
	$(PYTHON) -m layout.core --png
	$(PYTHON) -m layout.rules build/layout/core.gds

# The kit's script exits 0 on a mismatch, so its summary is read.
lvs-kit: layout
	$(PYTHON) -m layout.cdl build/layout/core.cdl
	rm -rf build/layout/lvs
	$(PYTHON_EXE) $(KIT_LVS) --layout=build/layout/core.gds --netlist=build/layout/core.cdl \
		--topcell=core --run_dir=build/layout/lvs > build/layout/lvs-kit.log 2>&1
	grep -q "PASS (netlists match)" build/layout/lvs-kit.log

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: packages sizing unit lvs-kit signoff datasheet-build

unit: stimulus
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
