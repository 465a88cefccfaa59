# ==========================================================================
# config.mk   Divider through the stock OpenROAD flow, sky130hd
# ==========================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = divider
export DESIGN_NICKNAME = divider
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/divider.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

# The product runs at 1.62 to 1.98 V and 0 to 70 C. The slow view is below
# both ends, with the kit's longest flip-flop delay at 1.60 V. The fast view
# is the kit's fastest, 0.03 V short of 1.98 V, which the SDC's 5 % early
# derate is meant to cover.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

# A core wide enough for the stock grid's met4 and met5 straps
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88

export PLACE_DENSITY = 0.30

# Kit cells of the RTL stay as written, but for the clock pins in CTS
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/hooks/floorplan.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)/hooks/cts_before.tcl

# The tree's buffers are simulated in every channel transient. clkbuf_8,
# the flow's own choice, made those runs 45 % slower than clkbuf_1 for two
# sinks at a 2.5 us period.
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_1
export POST_CTS_TCL      = $(FLOW_DIR)/hooks/cts_after.tcl

# The four LO drivers are already the output buffers
export DONT_BUFFER_PORTS = 1

export NUM_CORES = 2
