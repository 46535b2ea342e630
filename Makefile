# bridgepads: every view of every cell, the tests and the sign-off
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export BRIDGEPADS_JOBS ?= $(shell nproc)

CELLS := bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard
CORNERS := typ_1p20V_3p30V_25C typ_1p20V_1p60V_25C slow_1p08V_1p60V_125C slow_1p08V_3p00V_125C fast_1p32V_3p60V_m40C
CONFIG := signoff/bridgepads.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/bridgepads_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)
LAYOUT_SOURCES := $(wildcard bridgepads/cells/*.py) $(addprefix bridgepads/,layout.py gds.py ports.py template.py frame.py)

.PHONY: all venv gds lef extract lib benches upset corners verilog datasheets views hardening signoff test unit clean bench-values tristate compare compare-check
all: gds lef extract lib benches upset verilog datasheets

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

gds: $(GDS)
build/gds/%.gds: $(LAYOUT_SOURCES) | venv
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

# the library's own benches, on the extracted netlists at every corner
OWN_BENCHES := level_up level_up_powerup level_down nonoverlap
BENCH_CELL_level_up := bp_level_up
BENCH_CELL_level_up_powerup := bp_level_up
BENCH_CELL_level_down := bp_level_down
BENCH_CELL_nonoverlap := bp_nonoverlap

benches: $(OWN_BENCHES:%=build/benches/%.csv)
.SECONDEXPANSION:
build/benches/%.csv: benches/%.sp build/extracted/$$(BENCH_CELL_$$*).spice bridgepads/bench.py bridgepads/spice.py | venv
	$(PY) -m bridgepads.bench $*

# the upset study on each leaf at the corners of its locked row, and its report
UPSET_CELLS := bp_schmitt bp_level_up bp_level_down bp_nonoverlap
UPSET_CORNERS := typ_1p20V_1p60V_25C slow_1p08V_1p60V_125C
UPSET_TABLES := $(foreach cell,$(UPSET_CELLS),$(foreach corner,$(UPSET_CORNERS),build/upset/$(cell)/$(corner)/upset_$(cell).csv))
define upset_run
build/upset/$(1)/$(2)/upset_$(1).csv: build/extracted/$(1).spice bridgepads/upset.py | venv
	$$(PY) -m bridgepads.upset $(1) --netlist build/extracted/$(1).spice --corner $(2) --work build/upset/$(1)/$(2) --jobs $$(BRIDGEPADS_JOBS)
endef
$(foreach cell,$(UPSET_CELLS),$(foreach corner,$(UPSET_CORNERS),$(eval $(call upset_run,$(cell),$(corner)))))

upset: build/doc/upset.rst
build/doc/upset.rst: $(UPSET_TABLES) $(GDS) bridgepads/upset_report.py bridgepads/spacing.py | venv
	$(PY) -m bridgepads.upset_report

# the upset benches of signoff at every -40 C and 125 C corner of the lock, outside CI
HOT_AND_COLD = $(shell $(PY) -c "from bridgepads import corners; print(','.join(c.name for c in corners.load() if c.temp in (-40, 125)))")
corners: extract | venv
	signoff sim $(CONFIG) upset_schmitt upset_level_up upset_level_down upset_nonoverlap --corner $(HOT_AND_COLD) --out build/signoff/corners

verilog: $(VERILOG)
build/verilog/%.v: $(LIBS) bridgepads/verilog.py | venv
	$(PY) -m bridgepads.verilog $*

# the bench of each cell's specification rows, run by signoff on the extracted netlist at every corner
BENCH_bp_schmitt := schmitt
# The pad's bench costs about half an hour of CPU over its 28 points, so its datasheet reads a
# committed copy of its values (make bench-values), and make test compares that copy with the
# sign-off run's own values instead of running the bench a second time.
VALUES_bp_pad_out_standard := doc/reports/out_standard_values.csv
COMPARE_bp_pad_out_standard := doc/reports/compare_bp_pad_out_standard.csv
BENCH_VALUES := out_standard
OWN_BENCHES_bp_level_up := level_up level_up_powerup
OWN_BENCHES_bp_level_down := level_down
OWN_BENCHES_bp_nonoverlap := nonoverlap
bench_files = $(patsubst %,build/benches/%.csv,$(1))

datasheets: $(DATASHEETS)
build/datasheets/%.rst: $(LIBS) build/extracted/%.spice bridgepads/datasheet.py \
		$$(call bench_files,$$(OWN_BENCHES_$$*)) $$(VALUES_$$*) $$(COMPARE_$$*) $$(if $$(COMPARE_$$*),bridgepads/compare.py) | venv
	$(if $(BENCH_$*),signoff sim $(CONFIG) $(BENCH_$*))
	$(PY) -m bridgepads.datasheet $* $(if $(BENCH_$*),--values build/signoff/bridgepads.sim.$(BENCH_$*)/spec/values.csv) \
		$(if $(VALUES_$*),--values $(VALUES_$*)) $(if $(COMPARE_$*),--compare $(COMPARE_$*))

# the committed values of the benches that the datasheets read without running them; a point that
# gave no value is missing from the copy as it is from the run, and signoff sim lists it
bench-values: extract | venv
	$(foreach bench,$(BENCH_VALUES),signoff sim $(CONFIG) $(bench); \
		{ echo "# made by: signoff sim $(CONFIG) $(bench)"; cat build/signoff/bridgepads.sim.$(bench)/spec/values.csv; } \
		> doc/reports/$(bench)_values.csv.part && mv doc/reports/$(bench)_values.csv.part doc/reports/$(bench)_values.csv;)

# copy the rebuilt views over the committed ones
views: lef lib verilog datasheets upset
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done
	cp build/datasheets/*.rst doc/datasheets/
	cp build/doc/upset.rst doc/upset.rst

hardening: gds
	$(PY) -m bridgepads.hardening $(CELLS)

# drive, level and float of each three-state pad; it stands in for signoff's logic check on pads
TRISTATE_CELLS := bp_pad_out_standard
tristate: $(TRISTATE_CELLS:%=build/extracted/%.spice) | venv
	$(foreach cell,$(TRISTATE_CELLS),$(PY) -m bridgepads.tristate $(cell) &&) true

# each pad's bench on our extracted pad and on the nearest kit cells; make test runs two corners again
COMPARE_CELLS := bp_pad_out_standard
compare: $(COMPARE_CELLS:%=build/extracted/%.spice) | venv
	$(foreach cell,$(COMPARE_CELLS),$(PY) -m bridgepads.compare $(cell) &&) true

compare-check: $(COMPARE_CELLS:%=build/extracted/%.spice) | venv
	$(foreach cell,$(COMPARE_CELLS),$(PY) -m bridgepads.compare $(cell) --check doc/reports/compare_$(cell).csv &&) true

# CI sets STAGE to a timer that prints each stage's wall and CPU time
TIMED = $(if $(STAGE),$(STAGE) $(1))

unit: | venv
	$(call TIMED,unit) $(PY) -m pytest -q

signoff: all
	signoff run $(CONFIG)

test: | venv
	$(call TIMED,unit) $(PY) -m pytest -q
	$(call TIMED,views) $(MAKE) --no-print-directory all
	$(call TIMED,hardening) $(MAKE) --no-print-directory hardening
	$(call TIMED,tristate) $(MAKE) --no-print-directory tristate
	$(call TIMED,compare) $(MAKE) --no-print-directory compare-check
	mkdir -p build
	$(call TIMED,signoff) signoff run $(CONFIG) | tee build/signoff.out; exit $${PIPESTATUS[0]}
	$(foreach bench,$(BENCH_VALUES),$(PY) -m bridgepads.values doc/reports/$(bench)_values.csv build/signoff/bridgepads/spec/values.csv --bench $(bench) &&) true
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
