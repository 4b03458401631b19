export DESIGN_NAME = durtrim_logic
export DESIGN_NICKNAME = durtrim_logic
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

# sources
export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0
export SDC_FILE = $(FLOW_DESIGN_DIR)/durtrim_logic.sdc

# The stock flow repairs one corner, so give it the slow and the fast Liberty
# that the timing figures are read at. The cells have no view at the macro's
# own extremes, 1.62 V at -40 C and 1.98 V at 125 C. Of the views near them,
# ss at -40 C and ff at -40 C time this logic slowest and fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core's edges lie on the grid of 0.46 um sites and 2.72 um rows.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# The port buffers would otherwise be clock delay cells of half a nanosecond.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing repair
# The flow repairs hold to 0.1 ns, so that the reading on the extracted layout,
# one corner at a time, stays above zero.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export DURTRIM_SDC = $(SDC_FILE)
