export PROCESS = ihp-sg13g2

# VIEWS
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/cistack.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/cistack_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/cistack_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# CELL ROLES
export PLACE_SITE = cistack_12t
export FILL_CELLS ?= FILL_X4 FILL_X2 FILL_X1
# The low-leakage variants are slower on a rising output (1.8 to 6.7 times at 10 fF), so they are kept from ABC and the resizer and reach the
# block only by name in its idle part. Their names come from the GDS folder, which holds every cell with a LEF.
LOW_LEAKAGE_CELLS = $(sort $(patsubst %.gds,%,$(notdir $(wildcard $(PLATFORM_DIR)/gds/*_LL.gds))))
export DONT_USE_CELLS = TAP $(FILL_CELLS) $(LOW_LEAKAGE_CELLS)
export TIEHI_CELL_AND_PORT = TIE HI
export TIELO_CELL_AND_PORT = TIE LO
export MIN_BUF_CELL_AND_PORTS = BUF_X4 A X
export ABC_DRIVER_CELL = BUF_X4
export ABC_LOAD_IN_FF = 6.0

# FLOORPLAN
export CORE_MARGIN ?= 5.04
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

# PLACE AND ROUTE
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# SUPPLIES
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
