# parade-tap

PYTHON ?= python3
CONFIG := signoff/parade_tap.toml

.PHONY: all install test signoff tables rtl-synth rtl-package sim-tuning sim-loop sim-divider sim-model sim-logic sim-reset flow clean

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

clean:
	rm -rf build
