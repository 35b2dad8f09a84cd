export DESIGN_NAME = sagpulse_seq
export DESIGN_NICKNAME = sagpulse_seq
export PLATFORM = ihp-sg13g2

# SOURCES
# SEQUENCER_ROOT is the project's root, exported by flow/logic_flow.sh.
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sagpulse_seq.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/orfs/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/orfs/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/orfs/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the tree too. Timing is repaired after the tree
# with the SDC sourced again, because the port budgets count from the built tree. The flow's
# arguments are given whole so that the tree gets no dummy loads, whose outputs the simulated
# netlist could not connect.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
    -sink_clustering_size 8 -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/orfs/post_cts.tcl

# FILL
# Decap cells stay out of the fill, because their gate leakage would count in power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(SEQUENCER_ROOT)/flow/orfs/final_checks.tcl
