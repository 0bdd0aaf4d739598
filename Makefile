PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

FITS := $(KITS:%=build/%/fit.json)

build/%/fit.json: bodweigh/kits/%.toml bodweigh/fit.py $(VENV)/installed
	$(PY) -m bodweigh fit $* --jobs 2

build/%/match.json: bodweigh/kits/%.toml bodweigh/match.py $(VENV)/installed
	$(PY) -m bodweigh match $* --jobs 2

SIZINGS := $(KITS:%=build/%/sizing.json)
# the sizer ranks its candidates by the box that the layout engine draws
ENGINE := $(wildcard bodweigh/layout/*.py) bodweigh/cells.py bodweigh/circuit.py

build/%/sizing.json: build/%/fit.json build/%/match.json bodweigh/blocks.toml bodweigh/targets.toml \
		bodweigh/sizer.py bodweigh/weight.py bodweigh/gates.py bodweigh/sizing.py $(ENGINE)
	$(PY) -m bodweigh size $* --jobs 2

WINDOWS := $(KITS:%=build/%/window.json)

# the window is simulated on the netlists, so they are built first
build/%/window.json: build/%/sizing.json bodweigh/cells.py bodweigh/netlist.py benches/weight_dc.sp \
		bodweigh/weightbench.py bodweigh/window.py
	$(PY) -m bodweigh build $*
	$(PY) -m bodweigh window $* --jobs 2

# every kit's matched groups are judged on the GDS just built, since a misplaced array is drawn, not refused, and
# the kit's own KLayout LVS deck, where its table names one, compares every layout with its netlist
cells: $(WINDOWS) build/osdi/bw_weight.osdi
	for kit in $(KITS); do $(PY) -m bodweigh build $$kit && $(PY) -m bodweigh centroid $$kit && \
		$(PY) -m bodweigh lvs $$kit && $(PY) -m bodweigh lef $$kit || exit 1; done

# the committed fit and mismatch tables, their plots and the datasheet of bw_weight come from here; the datasheet
# reads the windows of the last make and the rows of the last signoff run of each weight configuration, and sets
# the extracted rows of each kit beside the schematic runs below and the Verilog-A model beside the extracted cell
doc: $(VENV)/installed
	for kit in $(KITS); do $(PY) -m bodweigh fit $$kit --jobs 2 --doc doc || exit 1; done
	for kit in $(KITS); do $(PY) -m bodweigh match $$kit --jobs 2 --doc doc || exit 1; done
	for kit in $(KITS); do $(PY) -m bodweigh settle $$kit --jobs 2 \
		--extracted build/signoff/weight_$$kit/netlists/bw_weight.spice || exit 1; done
	for kit in $(KITS); do $(PY) -m bodweigh vamodel $$kit --jobs 2 --compare || exit 1; done
	for kit in $(KITS); do for bench in dc ac mux mc; do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/weight_$$kit.toml $$bench --schematic || exit 1; done; done
	$(PY) -m bodweigh.weightdoc doc

OPENVAF ?= openvaf

# Verilog-A models as OSDI modules for ngspice
build/osdi/%.osdi: veriloga/%.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# the crossings of the extracted bw_weight stand outside CI's gate, since the specification names the locked corners
crossings: $(VENV)/installed
	for kit in $(KITS); do PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m bodweigh crossings $$kit --jobs 2 || exit 1; done
	$(PY) -m bodweigh.crossings doc

# the Monte Carlo copies of test_mc_tran keep both cores busy, so the other tests, mostly one process at a time, run
# beside them, and the copies' report follows the others'
test: cells
	mkdir -p build/pytest
	$(PY) -m pytest -q -p no:cacheprovider tests/test_mc_tran.py > build/pytest/mc.out 2>&1 & \
	mc=$$!; $(PY) -m pytest -q --ignore=tests/test_mc_tran.py; rest=$$?; \
	wait $$mc; copies=$$?; cat build/pytest/mc.out; test $$rest -eq 0 && test $$copies -eq 0

.PHONY: all cells crossings doc test
# fit.json and match.json are reached only through pattern rules, and make must not delete them
.SECONDARY:
