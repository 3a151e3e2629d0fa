# GATE LIST
# The gate-to-channel lines of every MOSFET of joitap_analog, included by the
# pdown bench. Regenerate after any change to cells/; the test fails until
# then.

GATE_STRESS ?= benches/gate_stress.inc

.PHONY: gate-list gate-list-test

gate-list:
	tclsh scripts/gate_list.tcl --netlist "$(sort $(wildcard cells/*.spice))" --top joitap_analog \
	    --nets "k0 k1 vddio vcore 0 pad in_a in_b" --instance xpath --extracted joitap_core --out $(GATE_STRESS)

gate-list-test:
	tclsh tests/gate_list.test.tcl
