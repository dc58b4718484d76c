# ROUTED BLOCK
FLOW_HOME ?= /opt/orfs/flow
BLOCK_NAME := cistack_ctrl
BLOCK_CELLS ?= $(sort $(filter-out $(SITE),$(basename $(notdir $(wildcard lef/*.lef)))))   # every cell with a LEF in lef/
BLOCK_CORES ?= $(shell nproc)
BLOCK_PLATFORM := build/platform
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK_NAME)/base
BLOCK_SOURCES := block/$(BLOCK_NAME).sv block/constraint.sdc block/config.mk
BLOCK_SCRIPTS := block/make_tracks.tcl block/tapcell.tcl block/pdn.tcl
BLOCK_LIBS := lib/cistack_typ_1p20V_25C.lib lib/cistack_slow_1p08V_125C.lib
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_PLATFORM_FILES := $(addprefix $(KIT_PLATFORM)/,sg13g2.lyt sg13g2.lyp setRC.tcl rcx_patterns.rules)

.PHONY: block platform block-timing

block: $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds

platform: $(BLOCK_PLATFORM)/config.mk

# The cell LEFs are merged into one file, because ORFS reads SC_LEF as a single LEF.
$(BLOCK_PLATFORM)/config.mk: block/platform.mk $(BLOCK_SCRIPTS) $(KIT_TECH_LEF) $(KIT_PLATFORM_FILES) lef/$(SITE).lef \
		$(BLOCK_CELLS:%=lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_LIBS)
	rm -rf $(BLOCK_PLATFORM)
	mkdir -p $(BLOCK_PLATFORM)/lef $(BLOCK_PLATFORM)/lib $(BLOCK_PLATFORM)/gds
	cp $(KIT_TECH_LEF) $(BLOCK_PLATFORM)/lef/
	{ printf 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'; \
	  sed -e '/^#/d' -e '/^VERSION /d' -e '/^BUSBITCHARS /d' -e '/^DIVIDERCHAR /d' -e '/^END LIBRARY/d' \
	      lef/$(SITE).lef $(BLOCK_CELLS:%=lef/%.lef); \
	  echo 'END LIBRARY'; } > $(BLOCK_PLATFORM)/lef/cistack.lef
	cp $(BLOCK_LIBS) $(BLOCK_PLATFORM)/lib/
	cp $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_PLATFORM)/gds/
	cp $(KIT_PLATFORM_FILES) $(BLOCK_SCRIPTS) $(BLOCK_PLATFORM)/
	cp block/platform.mk $@

# The run folder is removed first, because ORFS does not redo a stage when only the platform's scripts or the
# design config change. Yosys's ABC hangs where TMPDIR is long, so the flow runs with TMPDIR=/tmp.
$(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds &: $(BLOCK_PLATFORM)/config.mk $(BLOCK_SOURCES)
	rm -rf $(BLOCK_WORK)
	@TIMEFORMAT="stage block: %0R s"; time TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) finish

# The flow times the typical corner only. This reports both corners on the extracted final layout.
block-timing: $(BLOCK_RESULTS)/6_final.odb
	@for lib in $(BLOCK_LIBS); do \
		echo "$$lib"; \
		BLOCK_LIB=$$lib BLOCK_RESULTS=$(BLOCK_RESULTS) openroad -no_init -no_splash -exit block/timing.tcl || exit 1; \
	done
