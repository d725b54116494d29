# ----------------------------------------------------------------------------
# Makefile    Valsink build, typical runs and checks
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all op func guess unit layout test crossings unit-sigma clean

all: op

include flow/tmc.mk
include flow/layout.mk
include flow/model.mk
include flow/plots.mk

# ============================================================================
# Typical runs
# ============================================================================
# signoff's whole output is kept in build/logs/, because it prints its reason
# for a failure there, and only the tail is shown when the run fails. Both
# channel currents come from the tt run's own log. The typical runs take the
# schematic array, which spares them the array's extraction; sign-off runs
# every whole-circuit bench on the extracted array.
define typical_run
	@mkdir -p build/logs
	@echo "$(SIGNOFF) sim signoff/valsink.toml $(1) --corner tt --schematic > build/logs/$(1)_tt.log"
	@$(SIGNOFF) sim signoff/valsink.toml $(1) --corner tt --schematic > build/logs/$(1)_tt.log 2>&1 || \
	    { tail -40 build/logs/$(1)_tt.log; echo "make: signoff sim $(1) failed, see build/logs/$(1)_tt.log"; exit 1; }
	@grep -E '^$(1) tt' build/logs/$(1)_tt.log
	@awk '/^iled_ma = / { count++; printf "LED%d current %s mA\n", count, $$3 } \
	      END { if (count != 2) { print "make: the run printed " count + 0 " channel currents, not 2"; exit 1 } }' \
	    build/signoff/valsink.sim.$(1)/spec/$(1)/tt/run.log
endef

op: tmc
	$(call typical_run,op)

func: tmc
	$(call typical_run,func)

# Operating-point guess files of the whole-circuit decks, from the op bench
# at tt on the extracted array, as sign-off simulates it, with the schematic
# array's nodes from a run on the schematic. They only speed the first Newton
# passes, so a stale file costs time, not accuracy; rerun this after a
# change of a block's nodes.
define guess_run
	$(SIGNOFF) sim signoff/valsink.toml op --corner tt $(2) --out build/signoff/guess_$(1) \
	    > build/logs/guess_$(1).log 2>&1 || { tail -40 build/logs/guess_$(1).log; exit 1; }
endef

guess: tmc layout
	@mkdir -p build/logs
	$(call guess_run,schematic,--schematic)
	$(call guess_run,extracted,)
	$(PYTHON) bench/guess.py build/signoff/guess_extracted/spec/op/tt/op_nodes.txt \
	    "$$(git rev-parse --short HEAD)" build/signoff/guess_schematic/spec/op/tt/op_nodes.txt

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
