# parade-tap

PYTHON ?= python3
CONFIG := signoff/parade_tap.toml

.PHONY: all install test signoff tables rtl-synth rtl-package sim-tuning sim-loop sim-divider sim-model sim-logic sim-reset clean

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

clean:
	rm -rf build
