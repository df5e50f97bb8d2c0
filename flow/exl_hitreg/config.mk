export DESIGN_NAME = exl_hitreg
export PLATFORM = exlatch

# NETLIST AND CONSTRAINTS
# The netlist is structural, so yosys only copies it.
export SYNTH_NETLIST_FILES ?= $(DESIGN_DIR)/exl_hitreg.v
export SDC_FILE = $(DESIGN_DIR)/exl_hitreg.sdc

# FLOORPLAN AND PLACEMENT
# At 35 % (44 % once the core snaps to the rows) the rows leave gaps of every size, so all four
# fill widths are placed.
export CORE_UTILIZATION ?= 35
export CORE_ASPECT_RATIO ?= 1.0
export PLACE_DENSITY ?= 0.50

# NETLIST KEPT AS WRITTEN
# Every instance and net is dont_touch from the floorplan on, and the clock net is left out of
# CTS, so the routed block holds exactly the cells of exl_hitreg.v plus taps and fill.
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_netlist.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/skip_clock_tree.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/report_masters.tcl
