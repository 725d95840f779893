export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan on the site grid
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.06 5.44 74.98 73.44
export PLACE_DENSITY = 0.4

# final slack at each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
