export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Sign-off corners
# The kit has no Liberty at 1.62 V, 1.98 V or 105 C, so we take the nearest files that bound the
# range. ss at 1.60 V and -40 C lies just below the lowest supply, and its flip-flops are slower
# than at 100 C while its delay gates are faster, which makes it the worse of the two slow files
# for the same-edge outputs (OpenSTA, 0.1 ns input slew: dfrtp_1 clock to Q 0.708 against
# 0.678 ns, four dlygate4sd3_1 3.977 against 4.113 ns). ff at 1.95 V and -40 C is the fastest
# file the kit has, so it bounds hold, although it stops 30 mV short of 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ABC reads the period in ps, and the SDC sets it through a variable that the flow does not parse
export ABC_CLOCK_PERIOD_IN_PS = 100000
