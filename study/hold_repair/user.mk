export DESIGN_NAME     = holdpipe
export DESIGN_NICKNAME = holdpipe
export PLATFORM        = ihp-sg13g2

STUDY_DIR   := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(STUDY_DIR)/../..)

export VERILOG_FILES = $(STUDY_DIR)/holdpipe.v
export SDC_FILE      = $(STUDY_DIR)/holdpipe.sdc

# FINEDELAY VIEWS
# The study passes its snapshot of lef/ and lib/ here, so that a view
# rewritten during the study reaches no run. The platform reads only the
# typical Liberty.
HOLD_LEF_DIR ?= $(PROJECT_DIR)/lef
HOLD_TYP_LIB ?= $(PROJECT_DIR)/lib/finedelay_typ_1p20V_25C.lib
FINEDELAY_CELLS := $(basename $(notdir $(sort $(wildcard $(HOLD_LEF_DIR)/fd_*.lef))))
export ADDITIONAL_LEFS     = $(foreach cell,$(FINEDELAY_CELLS),$(HOLD_LEF_DIR)/$(cell).lef)
export ADDITIONAL_GDS      = $(foreach cell,$(FINEDELAY_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(HOLD_TYP_LIB)

# Kit cells withheld on top of the platform's list
HOLD_EXTRA_DONT_USE ?=
export DONT_USE_CELLS += $(HOLD_EXTRA_DONT_USE)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CLOCK TREE AND GLOBAL ROUTE
# Write the database between clock-tree synthesis and its timing repair,
# so that the cells of each can be told apart
export CTS_SNAPSHOTS        = 1
export PRE_CTS_TCL          = $(STUDY_DIR)/buffer_cap.tcl
export PRE_GLOBAL_ROUTE_TCL = $(STUDY_DIR)/buffer_cap.tcl
