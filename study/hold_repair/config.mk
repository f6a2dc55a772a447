export DESIGN_NAME     = holdpipe
export DESIGN_NICKNAME = holdpipe
export PLATFORM        = ihp-sg13g2

STUDY_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(STUDY_DIR)/holdpipe.v
export SDC_FILE      = $(STUDY_DIR)/holdpipe.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Keep the ports unbuffered, so that every hold path runs flop to flop
export DONT_BUFFER_PORTS = 1
