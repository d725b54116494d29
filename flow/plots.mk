# ----------------------------------------------------------------------------
# plots.mk    datasheet plots from the model and the benches
# ----------------------------------------------------------------------------
# Paths are relative to the project root. Outside CI. matplotlib goes into a
# virtual environment under build/, never into the system's Python.

PLOT_VENV    := build/plots/venv
PLOT_PYTHON  := $(PLOT_VENV)/bin/python
PLOT_DIR     := doc/plots
MODEL_CURVES ?= build/model/curves
SIM_DIR      := build/signoff
PLOT_RUN     ?= commit $(shell git describe --always --dirty), $(shell date -u +%Y-%m-%d)

.PHONY: plots plots-model plots-benches

plots: plots-model plots-benches

$(PLOT_PYTHON):
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib

# ============================================================================
# Model curves
# ============================================================================
# model-curves is the model's own target and writes $(MODEL_CURVES).
plots-model: $(PLOT_PYTHON) model-curves
	$(PLOT_PYTHON) doc/plots.py --curves $(MODEL_CURVES) --run "$(PLOT_RUN)" --out $(PLOT_DIR)

# ============================================================================
# Loop gain, enable, soft start and open LED
# ============================================================================
# The benches run one after the other at tt, and each extracts the array
# first.
plots-benches: $(PLOT_PYTHON) tmc layout
	$(SIGNOFF) sim signoff/valsink.toml stb --corner tt
	$(SIGNOFF) sim signoff/valsink.toml enable --corner tt
	$(SIGNOFF) sim signoff/valsink.toml turnoff --corner tt
	$(SIGNOFF) sim signoff/valsink.toml ramp --corner tt
	$(SIGNOFF) sim signoff/valsink.toml open --corner tt
	$(PLOT_PYTHON) doc/plots.py --run "$(PLOT_RUN)" --out $(PLOT_DIR) \
	    --stb $(SIM_DIR)/valsink.sim.stb/spec/stb/tt \
	    --turnoff $(SIM_DIR)/valsink.sim.turnoff/spec/turnoff/tt \
	    --enable $(SIM_DIR)/valsink.sim.enable/spec/enable/tt \
	    --ramp $(SIM_DIR)/valsink.sim.ramp/spec/ramp/tt \
	    --open $(SIM_DIR)/valsink.sim.open/spec/open/tt
