# Joitap build, main job and tests

SHELL := /bin/bash
export TMPDIR := /tmp
export TERM ?= xterm

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test test-own signoff pending clean

all: build

-include mk/ctrl.mk
-include mk/layout.mk
-include mk/crossings.mk
-include mk/model.mk
-include mk/flow.mk
-include mk/datasheet.mk
-include mk/pdown.mk

# BUILD
build: ctrl layout

# MAIN JOB
# The whole mux at the typical corner, every analog block as transistors
sim: build
	signoff sim signoff/joitap.toml mux --corner tt

# TESTS
test-own: ctrl-smoke flow-test gate-list-test
	tclsh tests/transition_figures.test.tcl
	tclsh tests/model_fit.test.tcl
	tclsh tests/ctrl_proof_count.test.tcl
	tclsh tests/stress_report.test.tcl

signoff: build
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log || true; \
	    verdict=$$(tail -n 1 build/signoff-$$name.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$verdict"; status=1 ;; \
	    esac; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: build test-own
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
