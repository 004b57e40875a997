# parade-tap

PYTHON ?= python3
CONFIG := signoff/parade_tap.toml

.PHONY: all install test signoff tables rtl-synth rtl-package sim-tuning sim-loop sim-divider sim-model sim-logic sim-reset flow study-wire crossings noise clean

all: test

# Install the Python packages the benches import
install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Run the project's own tests
test: install rtl-synth
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: install
	signoff run $(CONFIG)

# Sweep the kit tables into doc/kit_tables
tables:
	$(PYTHON) tools/kit_tables.py

# Synthesise pt_ctrl and fail on a latch or a check warning
rtl-synth:
	tools/rtl_synth.sh

# Generate the logic's package from the control table
rtl-package:
	$(PYTHON) tools/ctrl_pkg.py

# Run one bench at the typical corner
sim-tuning sim-loop sim-divider sim-model sim-logic sim-reset:
	signoff sim $(CONFIG) $(@:sim-%=%) --corner tt

# Route pt_ctrl and time it at the slow and the fast corner
flow:
	$(PYTHON) benches/flow.py $(or $(FLOW_DIR),/tmp/parade-tap-flow)

# Run every bench with wire loads at wire = 2, and compare its margins with a run at wire = 1
JOBS ?= 2
WIRE_DIR ?= build/wire_study
WIRE1_VALUES ?= build/signoff/parade_tap/spec/values.csv
WIRE1_RUN ?= the last make signoff of this checkout
WIRE2_RUN ?= make study-wire of this checkout
study-wire: install
	$(PYTHON) tools/wire_study.py run --out $(WIRE_DIR) -j $(JOBS)
	$(PYTHON) tools/wire_study.py report --base $(WIRE1_VALUES) --base-run "$(WIRE1_RUN)" \
		--doubled $(WIRE_DIR)/spec/values.csv --doubled-run "$(WIRE2_RUN)" \
		--doc doc/wire_study.md --plot doc/plots/wire_study.png

# Run each block's shortest bench at the corner crossings, and write the tables into doc/crossings.md
CROSSINGS_DIR ?= build/crossings
CROSSINGS_REFERENCE ?= build/signoff/parade_tap/spec/values.csv
crossings: install
	$(PYTHON) tools/crossings.py $(CROSSINGS_DIR) -j $(JOBS) --reference $(CROSSINGS_REFERENCE)

# Estimate random jitter at tt from kick sensitivities and .noise
NOISE_DIR ?= build/noise
noise: install
	rm -rf $(NOISE_DIR)/tt
	signoff sim tools/noise.toml noise --corner tt --at fin_ghz=2.4,3.2 -j 1 --out $(NOISE_DIR)/tt
	$(PYTHON) tools/noise_estimate.py report $(NOISE_DIR)/tt --command "make noise"

clean:
	rm -rf build
