export DESIGN_NAME = latchtree_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/latchtree_cal.sv \
                       $(DESIGN_DIR)/../rtl/latchtree_logic.sv
export VERILOG_TOP_PARAMS = CHANNELS 31
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The RTL uses enums, always_ff and generate blocks with local declarations, which yosys
# reads only through its built-in slang frontend.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The macro's slow corner is ss at 1.62 V from -20 to 100 C. At 1.60 V the cells are slower
# cold than hot (0.36 ns of setup slack on this design), so the slow view is ss at -40 C,
# the nearest one to the cold end. The fast view is ff at -40 C and 1.95 V, the fastest near
# the macro's ff at 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# About 260 flip-flops and 300 pins.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
