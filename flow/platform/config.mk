export PROCESS = 130

# TECHNOLOGY AND CELLS
# Only our own cells are listed, so no kit standard cell can reach a block.
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/exlatch_site.lef
export ADDITIONAL_LEFS += $(filter-out $(TECH_LEF) $(SC_LEF),$(sort $(wildcard $(PLATFORM_DIR)/lef/*.lef)))
export LIB_FILES = $(PLATFORM_DIR)/lib/exlatch_typ_1p20V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# PHYSICAL CELLS
export TAP_CELL_NAME = exl_tap_1
export FILL_CELLS = exl_fill_8 exl_fill_4 exl_fill_2 exl_fill_1
export DONT_USE_CELLS = exl_tap_1 exl_fill_1 exl_fill_2 exl_fill_4 exl_fill_8

# LOGIC CELLS FOR THE FLOW
export TIEHI_CELL_AND_PORT = exl_tiehi L_HI
export TIELO_CELL_AND_PORT = exl_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = exl_buf_1 A X
export ABC_DRIVER_CELL = exl_buf_1
export ABC_LOAD_IN_FF = 4.0
export CTS_BUF_LIST = exl_buf_1

# FLOORPLAN
export PLACE_SITE = ExlSite
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

# The cells' tap bands and guard stripes reach 0.39 um past the row ends and the outer rails,
# so the core never touches the die edge.
export CORE_MARGIN ?= 2.4

# ROUTING
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export ROUTING_LAYER_ADJUSTMENT ?= 0.3

# There is no antenna diode among our cells.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# PARASITICS
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# GDS MERGE
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/exlatch.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map

# POWER
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
