# ==========================================================================
# Makefile   Tests, demonstration, sign-off and corner records
# ==========================================================================

CONFIG := signoff/primereceiver.toml
PYTHON ?= python3

.PHONY: setup test demo signoff electrode layout plots curves crossings tolerance clean \
        divider divider-flow divider-cells model model-plot profile power-up

# Python packages the measurement code and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Electrode admittance at 10 kHz, typical corner, against its analytic value
demo: setup layout
	signoff sim $(CONFIG) admittance --corner tt --samples 0

signoff: layout divider-flow
	signoff run $(CONFIG)

# --------------------------------------------------------------------------
# Divider logic: Icarus testbench, flow and the generated subcircuit
# --------------------------------------------------------------------------

# Testbench and reset test on the RTL, in build/divider_tb
divider:
	bash rtl/tb/run_divider.sh

# Flow, its figures and the netlist runs, in build/divider_flow. Sign-off
# compares the subcircuit written there with cells/divider.spice.
divider-flow:
	bash flow/run_flow.sh build/divider_flow/divider.spice

# Replace the committed subcircuit with the one just generated
divider-cells: divider-flow
	cp build/divider_flow/divider.spice cells/divider.spice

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

# --------------------------------------------------------------------------
# Datasheet curves at tt, ss and ff, runs under build/plots
# --------------------------------------------------------------------------

CURVES     := input_impedance input_noise compression
CURVE_SIM  := signoff sim plots/primereceiver.toml --corner tt,ss,ff --samples 0 -j 3

curves: layout
	$(CURVE_SIM) plot_input_impedance --out build/plots/input_impedance
	$(CURVE_SIM) plot_noise --out build/plots/input_noise
	$(CURVE_SIM) plot_compression --out build/plots/compression
	for curve in $(CURVES); do \
	  PYTHONPATH=. $(PYTHON) doc/plots/$$curve.py build/plots/$$curve doc/plots/$$curve.png || exit 1; \
	done

# --------------------------------------------------------------------------
# Crossings of the ranges, outside CI, runs under build/crossings
# --------------------------------------------------------------------------

CROSSINGS := ss_hot,ff_hot_low_supply,ff_cold,ss_passives_low,ff_passives_high
SKEWED    := sf_cold,sf_hot,fs_cold,fs_hot
SIM       := signoff sim --samples 0 -j 2

# Every group runs even after a failure, and the target fails at the end if
# any group did, so one record holds every crossing.
crossings: layout
	@status=0; \
	$(SIM) crossings/primereceiver.toml booster_loop input_impedance quadrature startup admittance lo_drift supply_step \
	  --corner $(CROSSINGS),$(SKEWED) --out build/crossings/channel || status=1; \
	$(SIM) crossings/primereceiver.toml devices compression \
	  --corner $(CROSSINGS) --out build/crossings/current_path || status=1; \
	$(SIM) crossings/primereceiver.toml band \
	  --corner ss_hot,ff_hot_low_supply,ff_passives_high --out build/crossings/band || status=1; \
	$(SIM) crossings/mirror.toml mirror_compression \
	  --corner $(CROSSINGS) --out build/crossings/mirror || status=1; \
	$(SIM) crossings/mixer.toml mixer_compression \
	  --corner $(CROSSINGS) --out build/crossings/mixer || status=1; \
	exit $$status

# --------------------------------------------------------------------------
# Transient benches at ten times tighter tolerances, runs under build/tolerance
# --------------------------------------------------------------------------

TIGHT_BENCHES := admittance testmode tester_sequence band retune power startup
TIGHT_DECKS   := $(TIGHT_BENCHES:%=build/tolerance/%.sp)

# The copies hold reltol, abstol, vntol and the largest step ten times smaller,
# and tighten.py refuses a deck where it finds none of them to change. The
# model bench tightens its channel deck itself (model_tight).
build/tolerance/%.sp: benches/%.sp primereceiver/tighten.py
	$(PYTHON) -m primereceiver.tighten $< $@

tolerance: layout $(TIGHT_DECKS)
	$(SIM) tolerance/primereceiver.toml $(TIGHT_BENCHES) $(TIGHT_BENCHES:%=%_tight) \
	  model model_tight --corner tt --out build/tolerance/runs

# --------------------------------------------------------------------------
# Test mode after power-up at tt, ss and ff, runs under build/power_up
# --------------------------------------------------------------------------

# Twenty-five squarer runs and ten channel runs a corner, three side by
# side in each corner's bench and the three corners at once
power-up: setup layout
	signoff sim power_up/primereceiver.toml power_up --corner tt,ss,ff --samples 0 -j 3 \
	  --out build/power_up

# --------------------------------------------------------------------------
# Cost of each channel bench at tt, one core each, runs under build/profile
# --------------------------------------------------------------------------

PROFILE_BENCHES := admittance testmode tester_sequence quadrature band compression startup \
                   startup_ramp supply_step lo_drift retune offset power model booster_loop \
                   dc_hold noise noise_front input_impedance devices

profile: setup layout
	$(PYTHON) -m primereceiver.profile $(CONFIG) build/profile $(PROFILE_BENCHES)

# --------------------------------------------------------------------------
# Model records at every corner, runs under build/model and build/model_band
# --------------------------------------------------------------------------

MODEL_CORNERS := tt,ss,ff

model: setup layout
	$(SIM) $(CONFIG) model --corner $(MODEL_CORNERS) --out build/model
	$(SIM) $(CONFIG) band --corner $(MODEL_CORNERS) --out build/model_band
	$(PYTHON) -m primereceiver.model_records build/model build/model_band doc/model_records.rst
	$(MAKE) model-plot

# Error plot from the runs that `make model` left
model-plot:
	PYTHONPATH=. $(PYTHON) doc/plots/admittance_error.py build/model build/model_band \
	  doc/plots/admittance_error.png

# Regenerate the bench's Randles cell from the Python constants
electrode:
	$(PYTHON) -m primereceiver.electrode > benches/electrode.sp

clean:
	rm -rf build spec
