PYTHON ?= python3
VENV := .venv
RUN := $(VENV)/bin/python -m etacurve
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)

.PHONY: study test unit lib signoff grid clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Whole grid of 51 corners.
study: $(VENV)/installed
	$(RUN) lib --config signoff/etacurve-full.toml -j $(JOBS)

# What CI runs: unit tests, the CI sample from an empty cache, then signoff on it.
test: unit
	rm -rf build/cache build/lib build/runs
	$(MAKE) lib
	$(MAKE) signoff

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

lib: $(VENV)/installed
	$(RUN) lib -j $(JOBS)

signoff:
	signoff run signoff/etacurve.toml

grid: $(VENV)/installed
	$(RUN) grid -j $(JOBS)

clean:
	rm -rf build
