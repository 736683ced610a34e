# ============================================================================
# layout.mk    Core layout build from the kit's PCells
# ============================================================================

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

LAYOUT_SCRIPT := layout/core.py
LAYOUT_GDS    := build/gds/integrator.gds build/gds/gain_cell.gds

.PHONY: layout plots

# ----------------------------------------------------------------------------
# GDS of the integrator and the gain cell
# ----------------------------------------------------------------------------
layout: $(LAYOUT_GDS)

# one run writes both cells
$(LAYOUT_GDS) &: $(LAYOUT_SCRIPT)
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) $(LAYOUT_SCRIPT) build/gds

# ----------------------------------------------------------------------------
# Datasheet plots from the last sign-off run, the core layout among them
# ----------------------------------------------------------------------------
plots: $(LAYOUT_GDS)
	PYTHON_EXE=$(LAYOUT_PYTHON) $(PYTHON) doc/plots.py
