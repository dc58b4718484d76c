SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := INV_X1 NAND3_X1 NOR3_X1 AOI21_X1 NOR2_X2 BUF_X4 TIE TAP FILL_X1 FILL_X2 FILL_X4
LOGIC := INV_X1 NAND3_X1 NOR3_X1 AOI21_X1 NOR2_X2 BUF_X4 TIE
CORNERS := typ_1p20V_25C slow_1p08V_125C
SITE := cistack_12t
CONFIGS := signoff/devices.toml signoff/cistack.toml
SOURCES := $(wildcard cistack/*.py cistack/cells/*.py)
CHARACTERISER := $(wildcard cistack/characterise/*.py) cistack/logic.py cistack/cells/__init__.py signoff/cistack.limits.toml
SWEEP := tests/cases/device_sweep.toml
DEVICES := $(addprefix build/devices/,cistack_devices.gds cistack_devices.spice drive.sp)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/cistack_%.lib)
VERILOG := $(LOGIC:%=build/verilog/%.v)

.PHONY: all gds lef devices liberty verilog views bench check test signoff pending clean
.DELETE_ON_ERROR:

all: devices gds lef liberty verilog block

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

gds: $(GDS)

build/gds/%.gds: cells/%.spice $(SOURCES) $(VENV)/done
	$(PY) -m cistack.build --out build/gds $*

lef: $(LEF)

# The sweep's layout, its schematic and the drive bench, all from the parameter list
devices: $(DEVICES)

$(DEVICES) &: $(SWEEP) $(SOURCES) $(VENV)/done
	$(PY) -m cistack.sweep --list $(SWEEP) --out build/devices

build/lef/%.lef: build/gds/%.gds cells/%.spice cistack/lef.py $(VENV)/done
	$(PY) -m cistack.lef --gds build/gds --out build/lef $*

build/lef/$(SITE).lef: cistack/lef.py cistack/template.py $(VENV)/done
	$(PY) -m cistack.lef --out build/lef --site

# CHARACTERISATION
# Liberty comes from the netlists that signoff extracts. Only the cells whose netlists changed are simulated
# again, unless the characteriser itself changed.
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/cistack.toml $*

liberty: $(LIBS)

build/lib/characterised: $(EXTRACTED) $(CHARACTERISER) $(VENV)/done
	$(PY) -m cistack.characterise $(if $(filter-out build/extracted/%,$?),$(CELLS),$(patsubst build/extracted/%.spice,%,$?))
	touch $@

build/lib/cistack_%.lib: build/lib/characterised
	$(PY) -m cistack.characterise $(CELLS) --merge $*

# Verilog delays are read from the committed Liberty, so the rebuilt text equals the committed one
verilog: $(VERILOG)

build/verilog/%.v: lib/cistack_typ_1p20V_25C.lib cells/%.spice cistack/verilog.py cistack/cells/__init__.py $(VENV)/done
	$(PY) -m cistack.verilog $*

# Copy the rebuilt views over the committed ones after a deliberate change
views: lef liberty
	cp $(LEF) lef/
	cp $(LIBS) lib/
	$(MAKE) --no-print-directory verilog
	cp $(VERILOG) verilog/

# The threshold bench covers every logic cell of the library; it is committed, so it is written on request
bench: $(VENV)/done
	$(PY) -m cistack.threshold --deck

test: $(VENV)/done
	@TIMEFORMAT="stage test: %0R s"; time $(PY) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		TIMEFORMAT="stage signoff $$config: %0R s"; time signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all
	$(MAKE) --no-print-directory test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

include block/block.mk
