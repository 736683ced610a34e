# ============================================================================
# Makefile    Build, tests and sign-off of the log-domain biquad
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/biquad.toml
CORE    := signoff/core.toml

include mk/counter.mk
include mk/layout.mk
include mk/crossing.mk
include mk/f5.mk
include mk/model.mk

.PHONY: all typical test pytest signoff clean

all: counter layout

# ----------------------------------------------------------------------------
# Main job at the typical corner: the three-tone function bench
# ----------------------------------------------------------------------------
typical: counter
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# ----------------------------------------------------------------------------
# Everything CI runs
# ----------------------------------------------------------------------------
test: counter pytest signoff

pytest: counter
	$(PYTHON) -m pytest -q

signoff: counter layout
	cat signoff/pending
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
