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

cells: $(FITS)
	for kit in $(KITS); do $(PY) -m bodweigh build $$kit || exit 1; done

# the committed fit tables and plots in doc/ come from here
doc: $(VENV)/installed
	for kit in $(KITS); do $(PY) -m bodweigh fit $$kit --jobs 2 --doc doc || exit 1; done

test: cells
	$(PY) -m pytest -q

.PHONY: all cells doc test
