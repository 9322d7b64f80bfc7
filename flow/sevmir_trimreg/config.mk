# sevmir_trimreg on sky130hd, for the stock OpenROAD flow

export DESIGN_NAME = sevmir_trimreg
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/sevmir_trimreg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# timing corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The die is sized for the stock power grid rather than the cells. Its VSS and VDD stripes on
# met4 and met5 lie 13.6 and 27.2 um into the core and are the block's power pins, so the core
# must reach beyond both.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Hold is repaired with 0.1 ns to spare, to cover the 5% derate of the figures' timing.
export HOLD_SLACK_MARGIN = 0.1
