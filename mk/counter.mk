# ============================================================================
# counter.mk    Frequency counter build and bench targets
# ============================================================================

IVERILOG ?= $(shell command -v iverilog)

COUNTER_RTL   := rtl/freq_counter.sv
COUNTER_BUILD := build/counter
COUNTER_VVP   := $(COUNTER_BUILD)/freq_counter.vvp

.PHONY: counter counter_tb counter_flow

# ----------------------------------------------------------------------------
# Icarus image for d_cosim
# ----------------------------------------------------------------------------
counter: $(COUNTER_VVP)

$(COUNTER_VVP): $(COUNTER_RTL)
	@test -n "$(IVERILOG)" || { echo "counter.mk: iverilog not found" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ----------------------------------------------------------------------------
# Self-checking testbench
# ----------------------------------------------------------------------------
counter_tb:
	bash benches/counter_tb.sh

# ----------------------------------------------------------------------------
# Place and route on ihp-sg13g2
# ----------------------------------------------------------------------------
counter_flow:
	bash flow/counter_flow.sh
