export DESIGN_NAME = heron_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/heron_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# The flow reads the period from the SDC into a variable in ps, but our SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2

# repair at both corners
# The stock flow repairs one corner unless it is given both, and its hold repair stops at zero
# slack, which a 5% derate can take back. We ask it for 100 ps of hold margin.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/tie_padding.tcl
