# Timbrel search logic through the stock OpenROAD flow, platform ihp-sg13g2.
export DESIGN_NAME     = timbrel_cal
export DESIGN_NICKNAME = timbrel_cal
export PLATFORM        = ihp-sg13g2

# TIMBREL_ROOT (the project root) and WORK_HOME: set by flow/run.tcl
export VERILOG_FILES = $(TIMBREL_ROOT)/rtl/timbrel_cal.sv
export SDC_FILE      = $(TIMBREL_ROOT)/flow/constraint.sdc

# Slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, repaired and reported together.
STDCELL_LIB    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repair aims 0.3 ns above zero: at 0.1 ns the fast corner ended at 0.087 ns after extraction.
export HOLD_SLACK_MARGIN = 0.3

# About 70 cells: a small core at 35 % utilisation, inside the platform's ring margin.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree: leaves in clusters of at most 8.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Plain fill cells (no decaps).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner, written by the final report for flow/run.tcl.
export POST_FINAL_REPORT_TCL = $(TIMBREL_ROOT)/flow/slack.tcl

# Threads for the flow's tools (the machine is shared with the analog benches).
export NUM_CORES = 2
