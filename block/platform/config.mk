export PROCESS = 130

# TECHNOLOGY AND CELLS
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hs.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/nivora_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/nivora__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)
export DONT_USE_CELLS +=
export FILL_CELLS ?= nivora__fill_1

# No tie cell and no buffer yet (doc/decisions.md)
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1

# FLOORPLAN
export PLACE_SITE = nivora_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = nivora__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# PLACE
export PLACE_DENSITY ?= 0.50

# ROUTE
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# FINISH
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_buffer.tcl
