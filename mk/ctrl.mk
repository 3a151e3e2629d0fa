CTRL_BUILD   := build/ctrl
CTRL_RTL     := rtl/joitap_ctrl.sv
CTRL_NETLIST := $(CTRL_BUILD)/joitap_ctrl.v
CTRL_SPICE   := $(CTRL_BUILD)/joitap_ctrl.spice
CTRL_SMOKE   := tests/ctrl/joitap_ctrl_smoke.sv
CTRL_BENCH   := tests/ctrl/joitap_ctrl_tb.sv tests/ctrl/joitap_ctrl_ref.sv
CTRL_RESET   := tests/ctrl/joitap_ctrl_reset.sv
CTRL_PROOF   := tests/ctrl/joitap_ctrl.sby
CTRL_TASKS   := both_on park locked cover
CTRL_CELLS_V := $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.ref/sky130_fd_sc_hd/verilog

# Scratch goes to the signoff work folder when there is one.
CTRL_WORK = $(or $(SIGNOFF_DIR),$(CTRL_BUILD))

CTRL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

# ABC stalls when TERM is unset or dumb and when TMPDIR is a long path.
CTRL_YOSYS_ENV := TMPDIR=/tmp TERM=xterm

# Runs a compiled bench into a log, sends the log to stderr and the figure
# line alone to stdout. A bench that stops early prints no figure and fails.
define ctrl_run
vvp -n $(1) > $(2) 2>&1 || { cat $(2) >&2; echo "ctrl-check: $(1) did not finish" >&2; exit 1; }; \
grep -v -e '^$(3) = ' -e 'finish called' $(2) >&2 || true; \
grep -m 1 -E '^$(3) = [0-9]+$$' $(2) || { echo "ctrl-check: no $(3) in $(2)" >&2; exit 1; }
endef

.PHONY: ctrl ctrl-smoke ctrl-check ctrl-bench ctrl-reset ctrl-proof

ctrl: $(CTRL_SPICE)

$(CTRL_BUILD):
	mkdir -p $@

$(CTRL_NETLIST): $(CTRL_RTL) scripts/synth_ctrl.tcl | $(CTRL_BUILD)
	$(CTRL_YOSYS_ENV) yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

# The kit's SPICE sets each cell's port order, power pins included.
$(CTRL_SPICE): $(CTRL_NETLIST) scripts/ctrl_cdl.tcl
	CTRL_NETLIST=$(CTRL_NETLIST) CTRL_CDL=$@.partial \
	    openroad -exit -no_init -no_splash -threads 1 scripts/ctrl_cdl.tcl > $(CTRL_BUILD)/cdl.log 2>&1 \
	    || { tail -n 20 $(CTRL_BUILD)/cdl.log; rm -f $@.partial; exit 1; }
	mv $@.partial $@

ctrl-smoke: | $(CTRL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(CTRL_BUILD)/smoke.vvp $(CTRL_SMOKE) $(CTRL_RTL)
	vvp -n $(CTRL_BUILD)/smoke.vvp

# SELF-CHECKING BENCH, RESET TEST AND PROOF
# Every part runs even when one before it cannot, so that the figures that
# can be had are printed. The exit status still fails.
ctrl-check:
	@status=0; \
	$(MAKE) --no-print-directory ctrl-bench || status=1; \
	$(MAKE) --no-print-directory ctrl-reset || status=1; \
	$(MAKE) --no-print-directory ctrl-proof || status=1; \
	exit $$status

ctrl-bench:
	@mkdir -p $(CTRL_WORK)
	@$(CTRL_IVERILOG) -o $(CTRL_WORK)/bench.vvp $(CTRL_BENCH) $(CTRL_RTL)
	@$(call ctrl_run,$(CTRL_WORK)/bench.vvp,$(CTRL_WORK)/bench.log,failures)

# The reset test runs on the RTL and on the synthesised netlist with the kit's
# cell models, and the unknown outputs of both are added. A stale netlist is
# remade with its log on stderr, to keep stdout to figures.
ctrl-reset:
	@$(MAKE) -s --no-print-directory $(CTRL_NETLIST) >&2
	@mkdir -p $(CTRL_WORK)
	@$(CTRL_IVERILOG) -o $(CTRL_WORK)/reset_rtl.vvp $(CTRL_RESET) $(CTRL_RTL)
	@iverilog -g2012 -Wno-timescale -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 \
	    -o $(CTRL_WORK)/reset_netlist.vvp $(CTRL_RESET) $(CTRL_NETLIST) \
	    $(CTRL_CELLS_V)/primitives.v $(CTRL_CELLS_V)/sky130_fd_sc_hd.v
	@rtl=$$($(call ctrl_run,$(CTRL_WORK)/reset_rtl.vvp,$(CTRL_WORK)/reset_rtl.log,unknown_outputs)) || exit 1; \
	netlist=$$($(call ctrl_run,$(CTRL_WORK)/reset_netlist.vvp,$(CTRL_WORK)/reset_netlist.log,unknown_outputs)) || exit 1; \
	echo "unknown_outputs = $$(( $${rtl##* } + $${netlist##* } ))"

# One sby task a property. A task that ends other than PASS or FAIL, or
# leaves no status, stops the count.
ctrl-proof:
	@mkdir -p $(CTRL_WORK)
	@rm -rf $(addprefix $(CTRL_WORK)/proof_,$(CTRL_TASKS))
	@for task in $(CTRL_TASKS); do \
	    $(CTRL_YOSYS_ENV) sby -f -d $(CTRL_WORK)/proof_$$task $(CTRL_PROOF) $$task \
	        > $(CTRL_WORK)/proof_$$task.log 2>&1 || true; \
	done
	@tclsh scripts/ctrl_proof_count.tcl $(addprefix $(CTRL_WORK)/proof_,$(CTRL_TASKS))
