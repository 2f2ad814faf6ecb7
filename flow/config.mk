# ============================================================================
# config.mk : ORFS settings of the self-test, sky130hd
# ============================================================================

SELFTEST_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = selftest
export DESIGN_NICKNAME    = selftest
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SELFTEST_ROOT)/rtl/selftest.sv
export SDC_FILE           = $(SELFTEST_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named here. The two
# Liberty corners lie outside the 1.71 V to 1.89 V control supply and the
# 0 C to 85 C range, and run.sh times the routed block with the same files.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
