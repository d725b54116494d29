# ----------------------------------------------------------------------------
# Makefile    Valsink build, typical function run and checks
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all func unit layout test crossings unit-sigma clean

all: func

include flow/tmc.mk
include flow/layout.mk
include flow/model.mk
include flow/plots.mk

# ============================================================================
# Typical function run
# ============================================================================
func: tmc
	$(SIGNOFF) sim signoff/valsink.toml func --corner tt | grep -E 'iled_ma|disturb_pct|match_pct'

# ============================================================================
# Checks
# ============================================================================
unit:
	$(PYTHON) -m unittest discover -s tests -v

# The configurations run side by side: the array's DRC, LVS and extraction
# fill the cores while the whole-circuit run extracts the array on one core.
# Each run's output is printed whole when both have ended.
test: unit tmc layout
	@mkdir -p build/logs; \
	pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# ============================================================================
# Crossings of the supply and temperature ranges, outside CI
# ============================================================================
crossings: tmc layout
	$(PYTHON) bench/crossings/run_crossings.py

# ============================================================================
# Unit sigma of the array alone, schematic and extracted, outside CI
# ============================================================================
unit-sigma: layout
	mkdir -p build/unit_sigma
	$(PYTHON) bench/unit_sigma.py --netlist spice/valsink_array.spice \
	    | tee build/unit_sigma/schematic.txt
	$(SIGNOFF) extract signoff/valsink.toml valsink_array
	$(PYTHON) bench/unit_sigma.py --netlist build/extracted/valsink_array.spice \
	    | tee build/unit_sigma/extracted.txt

clean: tmc-clean layout-clean
	rm -rf build
