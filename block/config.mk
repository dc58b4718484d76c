BLOCK_BIND = bind.sv
include $(dir $(lastword $(MAKEFILE_LIST)))design.mk
PROJECT_HOME := $(patsubst %/,%,$(dir $(BLOCK_HOME)))

# PLATFORM names the kit only so that ORFS finds the kit's GDS layer map. Every view comes from PLATFORM_DIR.
export PLATFORM_DIR = $(PROJECT_HOME)/build/platform

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
