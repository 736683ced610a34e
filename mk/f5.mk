# ============================================================================
# f5.mk    Trim runs with the untrimmed centre at 82 and 120 kHz
# ============================================================================

.PHONY: f5

f5: counter
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/f5_trim.py
