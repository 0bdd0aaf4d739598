PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	for kit in $(KITS); do $(PY) -m bodweigh build $$kit || exit 1; done

test: $(VENV)/installed
	$(PY) -m pytest -q

.PHONY: all cells test
