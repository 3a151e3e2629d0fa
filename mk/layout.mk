PDK_ROOT     ?= /opt/pdk
PYTHON_EXE   ?= python3
LAYOUT_BUILD := build/layout
CORE_GDS     := $(LAYOUT_BUILD)/joitap_core.gds
CORE_PNG     := doc/core.png
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout core-png

layout: $(CORE_GDS)

$(LAYOUT_BUILD):
	mkdir -p $@

# Magic returns 0 even when the script stops on an error, so the GDS is removed
# first and must exist afterwards.
$(CORE_GDS): layout/core.tcl mk/layout.mk | $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	    < /dev/null > $(LAYOUT_BUILD)/core.log 2>&1
	@test -s $@ || { tail -n 20 $(LAYOUT_BUILD)/core.log; echo "layout/core.tcl wrote no $@" >&2; exit 1; }

core-png: $(CORE_PNG)

$(CORE_PNG): $(CORE_GDS) scripts/core_png.py
	$(PYTHON_EXE) scripts/core_png.py $(CORE_GDS) $@
