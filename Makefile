# bridgepads: every view of every cell, the tests and the sign-off
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export BRIDGEPADS_JOBS ?= $(shell nproc)

CELLS := bp_schmitt
CORNERS := typ_1p20V_3p30V_25C typ_1p20V_1p60V_25C slow_1p08V_1p60V_125C slow_1p08V_3p00V_125C fast_1p32V_3p60V_m40C
CONFIG := signoff/bridgepads.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/bridgepads_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)
SOURCES := $(wildcard bridgepads/*.py bridgepads/cells/*.py)

.PHONY: all venv gds lef extract lib verilog datasheets views signoff test unit clean
all: gds lef extract lib verilog datasheets

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

gds: $(GDS)
build/gds/%.gds: $(SOURCES) | venv
	$(PY) -m bridgepads.gds $*

lef: $(LEF)
build/lef/%.lef: build/gds/%.gds bridgepads/lef.py bridgepads/template.py | venv
	$(PY) -m bridgepads.lef $* --gds $< --out $@

extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds $(wildcard cells/*/*.spice) $(CONFIG)
	signoff extract $(CONFIG) $*

lib: $(LIBS)
$(LIBS) &: $(EXTRACTED) bridgepads/characterise.py bridgepads/liberty.py bridgepads/spice.py | venv
	$(PY) -m bridgepads.characterise $(CELLS)

verilog: $(VERILOG)
build/verilog/%.v: $(LIBS) bridgepads/verilog.py | venv
	$(PY) -m bridgepads.verilog $*

# each cell's bench, run by signoff on the extracted netlist at every corner
BENCH_bp_schmitt := schmitt

datasheets: $(DATASHEETS)
build/datasheets/%.rst: $(LIBS) build/extracted/%.spice bridgepads/datasheet.py | venv
	signoff sim $(CONFIG) $(BENCH_$*)
	$(PY) -m bridgepads.datasheet $* --values build/signoff/bridgepads.sim.$(BENCH_$*)/spec/values.csv

# copy the rebuilt views over the committed ones
views: lef lib verilog datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done
	cp build/datasheets/*.rst doc/datasheets/

# CI sets STAGE to a timer that prints each stage's wall and CPU time
TIMED = $(if $(STAGE),$(STAGE) $(1))

unit: | venv
	$(call TIMED,unit) $(PY) -m pytest -q

signoff: all
	signoff run $(CONFIG)

test: | venv
	$(call TIMED,unit) $(PY) -m pytest -q
	$(call TIMED,views) $(MAKE) --no-print-directory all
	mkdir -p build
	$(call TIMED,signoff) signoff run $(CONFIG) | tee build/signoff.out; exit $${PIPESTATUS[0]}
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
