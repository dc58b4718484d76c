BLOCK_BIND = bind_kit.sv
include $(dir $(lastword $(MAKEFILE_LIST)))design.mk

# PLATFORM_DIR is left unset, so ORFS uses the kit's own platform in $FLOW_HOME/platforms with its default
# FILL_CELLS.

# FLOORPLAN
# The kit's power ring needs a core of at least 100 um with about 20 um of die around it, so the core is
# fixed here instead of following CORE_UTILIZATION.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
