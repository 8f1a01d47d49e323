export DESIGN_NAME     = hb_ctrl
export DESIGN_NICKNAME = hb_ctrl
export PLATFORM        = sky130hd

CTRL_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(CTRL_DIR)../../logic/hb_ctrl.sv)
export SDC_FILE      = $(CTRL_DIR)constraint.sdc

# corners
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 10 10 60 60
export PLACE_DENSITY = 0.5
