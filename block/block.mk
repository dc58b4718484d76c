# ROUTED BLOCK
FLOW_HOME ?= /opt/orfs/flow
BLOCK_NAME := cistack_ctrl
BLOCK_CELLS ?= $(sort $(filter-out $(SITE),$(basename $(notdir $(wildcard lef/*.lef)))))   # every cell with a LEF in lef/
BLOCK_CORES ?= $(shell nproc)
BLOCK_PLATFORM := build/platform
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK_NAME)/base
BLOCK_DESIGN := block/$(BLOCK_NAME).sv block/constraint.sdc block/design.mk
BLOCK_SOURCES := $(BLOCK_DESIGN) block/bind.sv block/config.mk
BLOCK_SCRIPTS := block/make_tracks.tcl block/tapcell.tcl block/pdn.tcl
BLOCK_LIBS := lib/cistack_typ_1p20V_25C.lib lib/cistack_slow_1p08V_125C.lib
BLOCK_FIGURES := $(BLOCK_LIBS:lib/cistack_%.lib=$(BLOCK_WORK)/figures_%.rpt)
# Transitions a period of the virtual clock, on every input
BLOCK_ACTIVITY := 0.1
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_PLATFORM_FILES := $(addprefix $(KIT_PLATFORM)/,sg13g2.lyt sg13g2.lyp setRC.tcl rcx_patterns.rules)
KIT_WORK := build/block-kit
KIT_RESULTS := $(KIT_WORK)/results/ihp-sg13g2/$(BLOCK_NAME)/base
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_FIGURES := $(KIT_WORK)/figures_typ_1p20V_25C.rpt

.PHONY: block platform block-figures block-kit block-kit-figures block-table

block: $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_FIGURES)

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

# FLOW RUN
# The run folder is removed first, because ORFS does not redo a stage when only the platform's scripts or the
# design config change. Yosys's ABC hangs where TMPDIR is long or TERM is unset, so both are set. The commit,
# command and wall time of the run are kept in run.txt, which every figure report of the run repeats.
# ORFS runs to synthesis first and then on to finish, so that $4, a command on the results folder, can stop the
# run before the floorplan.
orfs-stage = TMPDIR=/tmp TERM=$${TERM:-dumb} $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/$1 WORK_HOME=$(CURDIR)/$2 NUM_CORES=$(BLOCK_CORES) $3

define orfs-run
	rm -rf $1
	mkdir -p $1
	commit=$$(git rev-parse --short=12 HEAD) && changes=$$(git status --porcelain) && \
	{ echo "run commit $$commit$${changes:+ with uncommitted changes}"; \
	  echo "run command make $(or $(MAKECMDGOALS),all) BLOCK_CORES=$(BLOCK_CORES)"; } > $1/run.txt
	begun=$$(date +%s) && \
	$(call orfs-stage,$2,$1,synth) && \
	$(if $4,$4 &&) \
	$(call orfs-stage,$2,$1,finish) && \
	seconds=$$(($$(date +%s) - begun)) && echo "run wall_time $$seconds s" >> $1/run.txt && \
	echo "stage $3: $$seconds s"
endef

# NETLIST CHECKS
# Signoff's routed check wants an instance of every row cell, so a netlist that lacks one stops the flow after
# synthesis, before anything is placed, and again after finish. The same check refuses an _LL instance outside
# the idle part. The final netlist is checked as well, because the floorplan's timing repair in ORFS does not
# read DONT_USE_CELLS.
block-netlist-check = $(PY) -m cistack.block --netlist $1

$(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds &: $(BLOCK_PLATFORM)/config.mk $(BLOCK_SOURCES) cistack/block.py \
		$(VENV)/done
	$(call orfs-run,$(BLOCK_WORK),block/config.mk,block,$(call block-netlist-check,$(BLOCK_RESULTS)/1_2_yosys.v))
	$(call block-netlist-check,$(BLOCK_RESULTS)/6_final.v)

# The kit's run uses the kit's ORFS platform where it is installed. It stays out of 'make all'.
block-kit: $(KIT_RESULTS)/6_final.odb $(KIT_RESULTS)/6_final.gds $(KIT_FIGURES)

$(KIT_RESULTS)/6_final.odb $(KIT_RESULTS)/6_final.gds &: $(BLOCK_DESIGN) block/bind_kit.sv block/config_kit.mk
	$(call orfs-run,$(KIT_WORK),block/config_kit.mk,block-kit)

# FIGURES
# Power at BLOCK_ACTIVITY, the worst path and the slew and capacitance violations of a routed run at one corner
block-figures: $(BLOCK_FIGURES)

block-kit-figures: $(KIT_FIGURES)

# $1 is the run folder, $2 its results and $3 the Liberty of the corner
define figures-run
	BLOCK_RESULTS=$2 BLOCK_LIB=$3 BLOCK_ACTIVITY=$(BLOCK_ACTIVITY) BLOCK_RUN=$1/run.txt \
		BLOCK_REPORT=$@ openroad -no_init -no_splash -exit block/figures.tcl > $(@:.rpt=.log)
endef

$(BLOCK_WORK)/figures_%.rpt: $(BLOCK_RESULTS)/6_final.odb block/figures.tcl lib/cistack_%.lib
	$(call figures-run,$(BLOCK_WORK),$(BLOCK_RESULTS),lib/cistack_$*.lib)

$(KIT_FIGURES): $(KIT_RESULTS)/6_final.odb block/figures.tcl $(KIT_LIB)
	$(call figures-run,$(KIT_WORK),$(KIT_RESULTS),$(KIT_LIB))

# Both runs side by side, as reStructuredText for doc/block.rst
block-table: $(BLOCK_FIGURES) $(KIT_FIGURES) $(VENV)/done
	$(PY) -m cistack.block --table
