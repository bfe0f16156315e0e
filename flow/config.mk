# hometone_ctrl on sky130hd

export DESIGN_NAME     = hometone_ctrl
export DESIGN_NICKNAME = hometone_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/hometone_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The cycle counter is an adder, so the generic synth pass runs without ABC
export SYNTH_ARGS = -noabc

# Repair at both ends of the supply and temperature range. Both corners are
# cold: at 1.6 V the ss cells are slower at -40 C than at 100 C, and the ff
# cells at 1.95 V are fastest at -40 C. 1.95 V is the kit's nearest Liberty
# below the 1.98 V maximum.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
