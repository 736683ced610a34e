# ============================================================================
# model.mk    Real-number model testbench and records
# ============================================================================

MODEL_BUILD := build/model

.PHONY: model_tb model_records

# ----------------------------------------------------------------------------
# Self-checking testbench in Icarus
# ----------------------------------------------------------------------------
model_tb:
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tb -o $(MODEL_BUILD)/biquad_model_tb.vvp \
	    model/biquad_model.sv rtl/freq_counter.sv tb/biquad_model_tb.sv
	vvp -n $(MODEL_BUILD)/biquad_model_tb.vvp | tee $(MODEL_BUILD)/biquad_model_tb.log
	@grep -q '^failures = 0$$' $(MODEL_BUILD)/biquad_model_tb.log

# ----------------------------------------------------------------------------
# Tuning sweep and dynamic-range record, outside CI
# ----------------------------------------------------------------------------
model_records: counter
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/model_records.py
