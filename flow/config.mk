export DESIGN_NAME = wake_ctrl
export DESIGN_NICKNAME = wake_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/wake_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The logic runs from the rail, which lies between 1.40 V and the limiter's 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
