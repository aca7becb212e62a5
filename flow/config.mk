# ORFS design configuration for bgr_cal on sky130hd
export DESIGN_NAME = bgr_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/bgr_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# Timing corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
