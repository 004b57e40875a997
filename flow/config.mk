# pt_ctrl on asap7

export PLATFORM    = asap7
export DESIGN_NAME = pt_ctrl

# Sources
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export FLOW_ROOT
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/pt_ctrl_pkg.sv $(FLOW_ROOT)/rtl/pt_lane_dec.sv $(FLOW_ROOT)/rtl/pt_ctrl.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/pt_ctrl.sdc

# Synthesis maps to the slow corner, for area, since setup holds with a wide margin at 400 MHz
export CORNER   = WC
export ABC_AREA = 1

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Padding between cells clears pin access on M1 and M2, which shortens detailed routing by a fifth
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
