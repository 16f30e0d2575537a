# ------------------------------------------------------------------------------------------
# config.mk  ORFS settings of the modulator's logic on sky130hd
# ------------------------------------------------------------------------------------------
# benches/dwa_flow.py sets PROJECT_ROOT and runs the stock flow with this file as DESIGN_CONFIG.
export DESIGN_NAME     = dwa_logic
export DESIGN_NICKNAME = dwa
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dwa_logic.sv \
                       $(PROJECT_ROOT)/rtl/decision_register.sv \
                       $(PROJECT_ROOT)/rtl/dwa.sv \
                       $(PROJECT_ROOT)/rtl/ovld.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/dwa/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The kit's slowest and fastest views bracket the modulator's ss 1.7 V and ff 1.9 V corners.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
