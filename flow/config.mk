# ----------------------------------------------------------------------------
# config.mk    stock-flow settings of sar_logic
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sar_logic
export DESIGN_NICKNAME    = sar_logic
export PLATFORM           = sky130hd

export PROJECT_FLOW      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT      := $(abspath $(PROJECT_FLOW)/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_FLOW)/sar_logic.sdc
export LOGIC_SDC          = $(PROJECT_FLOW)/sar_logic.sdc

# Corners
KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 10 10 90 90
export PLACE_DENSITY      = 0.55

# VALID comes from a buf_1 of the analog core, and a clkbuf_16 at the root
# of its tree added 0.2 ns of latency against these smaller buffers.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl

# Run
export NUM_CORES          = 2
export OR_SEED            = 7
