FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = napec_ctrl

export VERILOG_FILES      := $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE           := $(FLOW_DIR)/constraint.sdc

# The platform's default corner is the fast one, so synthesis maps at the slow Liberty and every
# repair step sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ps, as the Liberty
export HOLD_SLACK_MARGIN = 20

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60
