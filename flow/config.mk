export DESIGN_NAME = aurvo_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/aurvo_counter.sv
export SDC_FILE = $(COUNTER_ROOT)/flow/constraint.sdc
export COUNTER_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 6667

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_ROOT)/flow/post_cts.tcl
