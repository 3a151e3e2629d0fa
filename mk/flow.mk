FLOW_WORK   := build/flow
FLOW_CONFIG := flow/config.mk
FLOW_MAKE    = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
               DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(abspath $(FLOW_WORK))

.PHONY: flow flow-clean flow-bench flow-test

flow:
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
	$(FLOW_MAKE) finish

flow-clean:
	rm -rf $(FLOW_WORK)

# Each corner is timed in its own session with only its own Liberty loaded.
flow-bench: flow-clean
	@test -n "$(FLOW_HOME)" || { echo "flow-bench: FLOW_HOME is not set" >&2; exit 1; }
	@mkdir -p $(FLOW_WORK)
	@$(FLOW_MAKE) finish > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -n 30 $(FLOW_WORK)/flow.log >&2; echo "flow-bench: the flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@corners=$$($(FLOW_MAKE) print-CORNERS | sed -n 's/^CORNERS: *//p'); \
	test -n "$$corners" || { echo "flow-bench: the flow has no CORNERS" >&2; exit 1; }; \
	timing=; \
	for corner in $$corners; do \
	    out=$(abspath $(FLOW_WORK))/timing_$$corner.txt; \
	    FLOW_CORNER=$$corner FLOW_TIMING_OUT=$$out $(FLOW_MAKE) run \
	        RUN_SCRIPT=$(abspath scripts/flow_timing.tcl) RUN_LOG_NAME_STEM=timing_$$corner \
	        > $(FLOW_WORK)/timing_$$corner.log 2>&1 \
	        || { tail -n 20 $(FLOW_WORK)/timing_$$corner.log >&2; exit 1; }; \
	    timing="$$timing $$out"; \
	done; \
	tclsh scripts/flow_figures.tcl --corners "$$corners" \
	    $(FLOW_WORK)/reports/sky130hd/joitap_ctrl/base/5_route_drc.rpt $$timing

flow-test:
	tclsh tests/flow_figures.test.tcl
