# ==========================================================================
# Makefile   Tests, typical-corner demonstration and sign-off
# ==========================================================================

CONFIG := signoff/primereceiver.toml
PYTHON ?= python3

.PHONY: setup test demo signoff electrode clean

# Python packages the measurement code and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Electrode admittance at 10 kHz, typical corner, against its analytic value
demo: setup
	signoff sim $(CONFIG) admittance --corner tt --samples 0

signoff:
	signoff run $(CONFIG)

# Regenerate the bench's Randles cell from the Python constants
electrode:
	$(PYTHON) -m primereceiver.electrode > benches/electrode.sp

clean:
	rm -rf build spec
