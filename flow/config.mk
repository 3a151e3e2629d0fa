JOITAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = joitap_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(JOITAP_ROOT)/rtl/joitap_ctrl.sv
export SDC_FILE           = $(JOITAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# VCORE runs from 1.62 V to 1.98 V. The kit's nearest views are ss at 1.60 V
# and ff at 1.95 V, both cold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
# Hold is repaired to 100 ps so that routing leaves it positive at the fast corner.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

export NUM_CORES = 2
