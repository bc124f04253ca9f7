export DESIGN_NAME     = jv_rows
export DESIGN_NICKNAME = jv_rows
export PLATFORM        = sky130hs

# Synthesis is skipped so that nothing maps the core onto platform cells; the project's
# Makefile passes JEVRA (its root), JV_CELLS and the netlist that block/rows/netlist.py writes
export SYNTH_NETLIST_FILES = $(JV_ROWS_NETLIST)
export VERILOG_FILES       = $(JV_ROWS_NETLIST)
export SDC_FILE            = $(JEVRA)/block/rows/constraint.sdc

# The jv views: LEF and GDS as built from source, and the committed Liberty
export ADDITIONAL_LEFS = $(JV_CELLS:%=$(JEVRA)/build/lef/%.lef)
export ADDITIONAL_GDS  = $(JV_CELLS:%=$(JEVRA)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(JEVRA)/lib/jevra__tt_025C_1v80.lib

# Every hs cell but fill is kept out: the block holds jv cells, jv_tap_1 and fill alone
HS_LEF := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
export DONT_USE_CELLS = $(filter-out sky130_fd_sc_hs__fill_%,$(shell awk '$$1 == "MACRO" { print $$2 }' $(HS_LEF)))

# Name the tap in our own script: the platform's config.mk assigns TAP_CELL_NAME after this
# file, and TAPCELL_TCL with ?= (Design review of the Jevra architecture, DR3)
export TAPCELL_TCL = $(JEVRA)/block/rows/tapcell.tcl

# NO BUFFERS, TIES OR DIODES
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR    = 1
export SKIP_LAST_GASP         = 1
# Timing-driven placement and repair need a buffer, and the jv cells have none
export GPL_TIMING_DRIVEN      = 0
export PRE_RESIZE_TCL         = $(JEVRA)/block/rows/no_buffers.tcl
export PRE_CTS_TCL            = $(JEVRA)/block/rows/no_buffers.tcl

# FLOORPLAN
# The die must hold the platform's met4 and met5 straps, 27.2 um apart
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export CORE_MARGIN      = 2

export OR_SEED = 1
