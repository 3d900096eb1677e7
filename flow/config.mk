# ----------------------------------------------------------------------------
# config.mk  --  ORFS configuration of sar_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------------
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The kit's own views, the same that the final timing reads.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.65
export MAKE_TRACKS       = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree too, at the leaves and the root.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# ---------------------------------------------------------------- repair
# The final timing adds a 5% derate that the flow does not see, so hold is
# repaired with a margin.
export HOLD_SLACK_MARGIN = 0.15

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
