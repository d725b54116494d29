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

test: unit tmc layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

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
