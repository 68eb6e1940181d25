export DESIGN_NAME = reuband_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/reuband_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/reuband_seq.sdc

# CORNERS
# Both views are loaded so that timing repair fixes hold at the fast corner too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core is about 18% full. It is sized for the pins and the met4 and met5
# straps rather than for the few dozen cells.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.40

# TIMING REPAIR
# Hold is repaired with 100 ps to spare, because routing and the final
# extraction move it after the repair at CTS.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
