BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = cistack_ctrl
export PLATFORM = ihp-sg13g2

# Each configuration names the file that binds the RTL's cell instances to its library in BLOCK_BIND
export VERILOG_FILES = $(BLOCK_HOME)/cistack_ctrl.sv $(BLOCK_HOME)/$(BLOCK_BIND)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk '$$1 == "set" && $$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))
export ABC_AREA = 1

# PLACE AND ROUTE
# The outputs leave through the RTL's X4 inverters, so only the inputs get port buffers
export BUFFER_PORTS_ARGS = -inputs
export PLACE_DENSITY = 0.60
export OR_SEED = 42
