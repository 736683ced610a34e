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

# One run writes both cells. The kit's PCell loader writes and deletes a
# fixed file name in the temporary folder, so every build gets its own, or
# two builds at once (the fault copies) race on it.
$(LAYOUT_GDS) &: $(LAYOUT_SCRIPT)
	@mkdir -p build/gds build/tmp
	TMPDIR=$(abspath build/tmp) $(LAYOUT_PYTHON) $(LAYOUT_SCRIPT) build/gds

# ----------------------------------------------------------------------------
# Datasheet plots from the last sign-off run, the core layout among them
# ----------------------------------------------------------------------------
plots: $(LAYOUT_GDS)
	PYTHON_EXE=$(LAYOUT_PYTHON) $(PYTHON) doc/plots.py
