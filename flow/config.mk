# ==========================================================================
# config.mk    OpenROAD flow settings for the sequencer
# ==========================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = labsweet_cal
export PLATFORM    = sky130hd

# ---------------------------------------------------------------- sources
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/labsweet_cal.sv
export SDC_FILE           = $(FLOW_DIR)/labsweet_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period out of the SDC as if it were in ps, and the SDC
# is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ---------------------------------------------------------------- floorplan
# 40 % leaves room for the port and hold buffers of a block this small
export CORE_UTILIZATION = 40

# ---------------------------------------------------------------- placement
# Port buffering otherwise takes the delay cell clkdlybuf4s15_1, which costs
# 0.46 ns on every output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ---------------------------------------------------------------- corners
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- repair
# The port delays count from the built tree, so timing is repaired after the
# SDC is read again in post_cts.tcl. SDC_FILE is unset in that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export LABSWEET_SDC_FILE      = $(SDC_FILE)

# covers the difference between the flow's estimate and the final extraction
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
