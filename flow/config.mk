# ------------------------------------------------------------------------------
# config.mk  --  OpenROAD flow settings for the sinc3 decimator
# ------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Design
export DESIGN_NAME        = sinc3
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sinc3.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Both corners are cold. At 1.6 V this library's slow view is slower at -40 C
# than at 100 C, and its fast view at -40 C is the quicker one at light loads.
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The 50 ns clock leaves ample slack, so the gates are mapped for area.
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 40

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Run
export OR_SEED   = 42
export NUM_CORES = 2
