# ==========================================================================
# Makefile   Tests, typical-corner demonstration and sign-off
# ==========================================================================

CONFIG := signoff/primereceiver.toml
PYTHON ?= python3

.PHONY: setup test demo signoff electrode layout plots clean

# Python packages the measurement code and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Electrode admittance at 10 kHz, typical corner, against its analytic value
demo: setup
	signoff sim $(CONFIG) admittance --corner tt --samples 0

signoff: layout
	signoff run $(CONFIG)

# --------------------------------------------------------------------------
# Layout from the Magic scripts, GDS under build/layout
# --------------------------------------------------------------------------

MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no GDS written for $*"; exit 1; }

# Layout pictures for the datasheet, committed with their script
plots: layout
	for block in $(LAYOUT_BLOCKS); do \
	  klayout -zz -rd gds=build/layout/$$block.gds -rd png=doc/plots/layout_$$block.png \
	    -r doc/plots/layout_png.py || exit 1; \
	done

# Regenerate the bench's Randles cell from the Python constants
electrode:
	$(PYTHON) -m primereceiver.electrode > benches/electrode.sp

clean:
	rm -rf build spec
