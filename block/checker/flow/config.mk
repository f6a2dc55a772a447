FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../../..)

# DESIGN
CHECKER_NETLIST ?= $(PROJECT_DIR)/block/checker/checker.v
CHECKER_SDC     ?= $(PROJECT_DIR)/block/checker/checker.sdc

# Find the top module once. A recursive variable here would start Python
# again for every shell call of the ORFS Makefile, which exports DESIGN_NAME.
ifeq ($(origin CHECKER_TOP),undefined)
  CHECKER_TOP := $(shell python3 $(FLOW_DIR)/structural.py $(CHECKER_NETLIST))
endif
ifeq ($(CHECKER_TOP),)
  $(error no top module found in $(CHECKER_NETLIST))
endif

export DESIGN_NAME     = $(CHECKER_TOP)
export DESIGN_NICKNAME = $(CHECKER_TOP)
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(CHECKER_NETLIST)
export SDC_FILE        = $(CHECKER_SDC)

# Take the structural RTL as the synthesised netlist, so Yosys never sees it
export SYNTH_NETLIST_FILES = $(CHECKER_NETLIST)

# FINEDELAY VIEWS
# Take one GDS per committed LEF, so that a stray layout in build/gds never
# reaches the merged block. The platform reads only the typical Liberty.
FINEDELAY_CELLS := $(basename $(notdir $(sort $(wildcard $(PROJECT_DIR)/lef/fd_*.lef))))
export ADDITIONAL_LEFS      = $(foreach cell,$(FINEDELAY_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(FINEDELAY_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(PROJECT_DIR)/lib/finedelay_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/finedelay_slow_1p08V_125C.lib

# NETLIST AS WRITTEN
# Floorplan's setup repair and placement's repair_design have no switch in
# ORFS. The hook's dont_touch leaves them nothing to change.
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/keep_netlist.tcl
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1

# No timing-driven placement
export GPL_TIMING_DRIVEN = 0

# No timing repair
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# No antenna diodes
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# CLOCK TREE
# No variable skips clock_tree_synthesis, so we name the clock port as its
# only root. The port drives one buffer of the RTL's tree, and CTS leaves a
# net with one sink alone.
CHECKER_CLOCK_PORT ?= CLK
export CTS_ARGS = -clk_nets $(CHECKER_CLOCK_PORT)

# FLOORPLAN AND PLACEMENT
CHECKER_UTILIZATION ?= 40
export CORE_UTILIZATION = $(CHECKER_UTILIZATION)
export PLACE_DENSITY    = 0.60

# Fill cells without devices, since the kit's decaps break M1.b
# beside our cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
