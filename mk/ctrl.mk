CTRL_BUILD   := build/ctrl
CTRL_RTL     := rtl/joitap_ctrl.sv
CTRL_NETLIST := $(CTRL_BUILD)/joitap_ctrl.v
CTRL_SPICE   := $(CTRL_BUILD)/joitap_ctrl.spice
CTRL_SMOKE   := tests/ctrl/joitap_ctrl_smoke.sv

# ABC stalls when TERM is unset or dumb and when TMPDIR is a long path.
CTRL_YOSYS_ENV := TMPDIR=/tmp TERM=xterm

.PHONY: ctrl ctrl-smoke

ctrl: $(CTRL_SPICE)

$(CTRL_BUILD):
	mkdir -p $@

$(CTRL_NETLIST): $(CTRL_RTL) scripts/synth_ctrl.tcl | $(CTRL_BUILD)
	$(CTRL_YOSYS_ENV) yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_SPICE): $(CTRL_NETLIST) scripts/ctrl_to_spice.tcl
	tclsh scripts/ctrl_to_spice.tcl $(CTRL_NETLIST) $(CTRL_SPICE)

ctrl-smoke: | $(CTRL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(CTRL_BUILD)/smoke.vvp $(CTRL_SMOKE) $(CTRL_RTL)
	vvp -n $(CTRL_BUILD)/smoke.vvp
