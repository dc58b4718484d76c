BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_HOME := $(patsubst %/,%,$(dir $(BLOCK_HOME)))

export DESIGN_NAME = cistack_ctrl
# PLATFORM names the kit only so that ORFS finds the kit's GDS layer map. Every view comes from PLATFORM_DIR.
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(PROJECT_HOME)/build/platform

export VERILOG_FILES = $(BLOCK_HOME)/cistack_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk '$$1 == "set" && $$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# PLACE AND ROUTE
export PLACE_DENSITY = 0.60
export OR_SEED = 42
