# ----------------------------------------------------------------------------
# Makefile    Valsink build, typical function run and checks
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all func unit layout test crossings clean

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
crossings: tmc
	$(PYTHON) bench/crossings/run_crossings.py

clean: tmc-clean layout-clean
	rm -rf build
