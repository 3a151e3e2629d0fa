# MODEL RECORDS
# On-resistance in 1 mV steps, insertion loss and isolation from 1 kHz to
# 100 MHz, per corner, from the Verilog-A model. Outside CI: under a minute.
# Without MODEL_RUN the model bench is run first at every corner; with it,
# the parameters are read from that run's logs (for example
# MODEL_RUN=build/signoff/joitap after a sign-off run).

MODEL_BUILD   := build/model
MODEL_RECORDS := $(MODEL_BUILD)/records

.PHONY: model-records model-test

model-records: build
	@if [ -z "$(MODEL_RUN)" ]; then \
	    rm -rf $(MODEL_BUILD)/run; \
	    signoff sim signoff/joitap.toml model -j 1 --out $(MODEL_BUILD)/run || exit 1; \
	fi
	rm -rf $(MODEL_RECORDS)
	tclsh scripts/model_records.tcl $(or $(MODEL_RUN),$(MODEL_BUILD)/run) $(MODEL_RECORDS)
	@cat $(MODEL_RECORDS)/summary.md

model-test:
	tclsh tests/model_fit.test.tcl
