# nbc_logic through the stock ORFS flow on ihp-sg13g2 (flow/run.sh sets FLOW_DIR)
export DESIGN_NAME = nbc_logic
export PLATFORM    = ihp-sg13g2

# the RTL the benches simulate, less the d_cosim wrapper
export VERILOG_FILES = $(filter-out %/nbc_logic_cosim.sv,$(sort $(wildcard $(FLOW_DIR)/../rtl/nbc_logic*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/nbc_logic.sdc
export NBC_SDC_FILE = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ABC's area script leaves about 1,200 fewer buffers than its speed script, and the routed
# design still meets setup with it.
export ABC_AREA = 1


# the kit's standard-cell views; synthesis maps against the slow one
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs after the tree, once the SDC has been read again with the built tree, so
# that the port budgets count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Repair leaves 0.3 ns for the wires of the routed design and works on the worst quarter of the
# failing endpoints, which bounds its run time.
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 25

# Setup repair without its buffering move, which left chains of up to 50 single-fanout buffers
# on the filter's paths (doc/attempts/setup_slack-4.md).
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner timing reports and the power from activity for the flow bench; bench/flow.py writes
# the activity table that NBC_ACTIVITY names
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
