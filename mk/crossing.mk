# ============================================================================
# crossing.mk    Short benches once at the crossing corners
# ============================================================================

CROSSING_CONFIG  := crossing/crossing.toml
CROSSING_BUILD   := build/crossing
CROSSING_CORNERS := cross_slow_cold cross_fast_hot_low cross_fast_cap_high cross_slow_cap_low
CROSSING_BENCHES := ac power startup stability comparator
CROSSING_LOGS    := $(CROSSING_BENCHES:%=$(CROSSING_BUILD)/%.txt)

.PHONY: crossing crossing_always

# ----------------------------------------------------------------------------
# Every printed figure, failures too, in bench order
# ----------------------------------------------------------------------------
crossing: $(CROSSING_LOGS)
	cat $(CROSSING_LOGS) > $(CROSSING_BUILD)/results.txt
	@echo "crossing: $(CROSSING_BUILD)/results.txt"

# ----------------------------------------------------------------------------
# One bench at every crossing corner
# ----------------------------------------------------------------------------
# Each bench has its own sign-off folder, so make -j3 crossing runs three
# benches at once. Exit code 2 is a configuration error (a bench the design
# does not have yet), which is recorded once and ends that bench's loop.
# --samples 0 must stay: without it, sim runs the 30 mismatch samples of the
# ac bench's mismatch row at every corner.
$(CROSSING_LOGS): $(CROSSING_BUILD)/%.txt: crossing_always
	@mkdir -p $(@D)
	@for corner in $(CROSSING_CORNERS); do \
	    start=$$(date +%s); \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0 > $@.run 2>&1; \
	    status=$$?; \
	    echo "== $* at $$corner (exit $$status, $$(( $$(date +%s) - start )) s)"; \
	    cat $@.run; \
	    echo; \
	    test $$status -ne 2 || break; \
	done > $@; \
	rm -f $@.run
