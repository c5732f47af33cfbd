# ============================================================================
# config.mk -- ribit_ctrl on the ORFS ihp-sg13g2 platform
# ============================================================================

RIBIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RIBIT_ROOT := $(abspath $(RIBIT_FLOW)/../..)

# design
export DESIGN_NAME        = ribit_ctrl
export DESIGN_NICKNAME    = ribit_ctrl
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RIBIT_ROOT)/rtl/ribit_ctrl.sv \
                            $(RIBIT_ROOT)/rtl/ribit_ripple_counter.sv \
                            $(RIBIT_ROOT)/rtl/ribit_clock_gate.sv
export SDC_FILE           = $(RIBIT_FLOW)/constraint.sdc

# Synthesis would otherwise take the 20 us reference period for its target.
export ABC_CLOCK_PERIOD_IN_PS = 5481

# timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(RIBIT_FLOW)/make_tracks.tcl

# clock tree
# Trees are built on the two input clocks only. Each ripple stage's net
# carries a generated clock to one clock pin and data to two more pins, and
# the tree builder would otherwise put six buffers on every stage.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS         = -sink_clustering_enable -repair_clock_nets \
                          -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                          -distance_between_buffers $(CTS_BUF_DISTANCE) \
                          -clk_nets {cco_clk clk_ref}

# routing and fill
export FASTROUTE_TCL = $(RIBIT_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
