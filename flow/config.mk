export DESIGN_NAME = dialrange_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dialrange_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# the stock flow repairs a single corner unless both are listed
STANDARD_CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.2 ns because the 5% derate of the final timing takes up to
# 0.07 ns off the reset removal checks at the fast corner.
export HOLD_SLACK_MARGIN = 0.2
