# GATE LIST
# The gate-to-channel lines of every MOSFET of joitap_analog, included by the
# power-down decks (benches/pdown_*.sp). Regenerate after any change to
# cells/, as the test fails until then.

GATE_STRESS ?= benches/gate_stress.inc

.PHONY: gate-list gate-list-test pad-force

gate-list:
	tclsh scripts/gate_list.tcl --netlist "$(sort $(wildcard cells/*.spice))" --top joitap_analog \
	    --nets "k0 k1 vddio vcore 0 pad in_a in_b" --instance xpath --extracted joitap_core --out $(GATE_STRESS)

gate-list-test:
	tclsh tests/gate_list.test.tcl

# PAD FORCE
# The tester's +100 uA force on an unpowered part, swept towards 8 V at the
# hot and the cold end. Outside CI, under a minute a corner. The deck is no
# bench of signoff/joitap.toml, so it runs from a configuration written here.
# Where ngspice stops at the throws' snap back, signoff reports an error,
# so the target fails only when a run printed no reading.

PAD_FORCE_CORNERS ?= ff_hot_5v5 ss_cold_3v0
PAD_FORCE_DIR := build/pad_force

pad-force: build
	@mkdir -p $(PAD_FORCE_DIR)
	@printf '%s\n' 'include = "signoff/joitap.toml"' '' '[[bench]]' 'name = "pad_force"' \
	    'deck = "benches/pad_force.sp"' 'minutes = 20' > $(PAD_FORCE_DIR)/pad_force.toml
	@for corner in $(PAD_FORCE_CORNERS); do \
	    signoff sim $(PAD_FORCE_DIR)/pad_force.toml pad_force --corner $$corner --schematic \
	        --out $(PAD_FORCE_DIR)/$$corner > $(PAD_FORCE_DIR)/$$corner.log 2>&1; \
	    log=$(PAD_FORCE_DIR)/$$corner/spec/pad_force/$$corner/run.log; \
	    grep -q '^pad_force: compliance 8.0' $$log || { echo "pad-force: no reading at $$corner, see $$log"; exit 1; }; \
	    echo "$$corner"; grep '^pad_force:' $$log; \
	done
