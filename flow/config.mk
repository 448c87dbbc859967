# moorclock_ctrl on asap7, through the stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM     = asap7
export DESIGN_NAME  = moorclock_ctrl
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE     = $(FLOW_DIR)/constraint.sdc

# parameters as make build-logic sets them
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = TOL 8 WAIT 75

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
# The cells are spread evenly over the core, the least density the placer
# takes at 40 % utilisation. Against the kit's 0.60 this cut the detailed
# router's CPU time by about a third.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.46

# hold repair margin, in ps
export HOLD_SLACK_MARGIN = 20
