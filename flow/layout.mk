# ----------------------------------------------------------------------------
# layout.mk    Mirror array layout in Magic
# ----------------------------------------------------------------------------
# Paths are relative to the project root. PDK_ROOT comes from the environment.

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR   := build/layout

.PHONY: layout layout-clean

layout: $(LAYOUT_DIR)/valsink_array.gds

# ============================================================================
# Array
# ============================================================================
# The folder is emptied first, because Magic would load a stale cell of the
# same name in place of drawing it afresh.
$(LAYOUT_DIR)/valsink_array.gds: layout/valsink_array.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    ../../layout/valsink_array.tcl > magic.log 2>&1
	@grep -q "^SAVED valsink_array" $(LAYOUT_DIR)/magic.log || \
	    { tail -20 $(LAYOUT_DIR)/magic.log; echo "layout: Magic did not finish"; exit 1; }

layout-clean:
	rm -rf $(LAYOUT_DIR)

# ============================================================================
# Picture for the documents
# ============================================================================
PYTHON_EXE ?= python3

.PHONY: layout-plot

layout-plot: $(LAYOUT_DIR)/valsink_array.gds
	$(PYTHON_EXE) layout/plot_layout.py --gds $< --png doc/valsink_array.png
