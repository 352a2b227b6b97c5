# ragscale logic, stock flow configuration

RAGSCALE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RAGSCALE_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ragscale_logic
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(RAGSCALE_ROOT)/rtl/ragscale_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RAGSCALE_ROOT)/flow/ragscale_logic.sdc
export RAGSCALE_SDC = $(SDC_FILE)

# The stock flow reads the period from the SDC and hands it to ABC as picoseconds,
# so the 200 ns period is given here in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# Timing corners
# At 1.6 V the kit's cells are slower cold than hot, so the cold library at the
# nearest supply below 1.7 V is the slow corner. The next library up, at 1.76 V,
# would miss the bottom of the supply range. The fast corner is 1.95 V and -40 C, the nearest
# supply above 1.9 V, where the flip-flops and buffers are faster than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(RAGSCALE_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(RAGSCALE_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# The logic has no constant outputs, so no conb_1 tie cells are placed and none
# needs the placement padding that keeps them clear of npc.2.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair
# Timing is repaired after the clock tree by the project's own step, which reads
# the SDC again on the propagated clock, and once more after global routing.
# Hold is repaired to 0.1 ns over zero to leave room for the routed parasitics.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAGSCALE_ROOT)/flow/post_cts.tcl

# Detailed routing
export DETAILED_ROUTE_END_ITERATION = 30

# Repeatable runs on shared cores
export OR_SEED = 42
export NUM_CORES = 2
