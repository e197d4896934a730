PYTHON ?= python3
VENV := .venv
RUN := $(VENV)/bin/python -m etacurve
JOBS ?= $(shell nproc)
# The CI sample, in the order etacurve's commands take by default, and the current-source models'
# configuration that signoff runs after the Liberty ones.
CI_CONFIGS := signoff/etacurve.toml signoff/etacurve-hot-cold.toml
CSM_CONFIG := signoff/csm.toml

.PHONY: study test unit lib check lut csm csm-full signoff grid floor clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Whole grid of 51 corners, one configuration per set of cells that pass the functional screen.
study: $(VENV)/installed
	$(RUN) lib $(foreach config,$(wildcard signoff/etacurve-full*.toml),--config $(config)) -j $(JOBS)
	$(RUN) lut --full -j $(JOBS)
	$(RUN) check lut --full -j $(JOBS)

# What CI runs: unit tests, the CI sample from an empty cache, our own checks and signoff on it.
# build/ci-times gets the end of each step in seconds since the epoch, for reports/cost.md.
test:
	mkdir -p build && date +"%s start" > build/ci-times
	$(MAKE) $(VENV)/installed && date +"%s installed" >> build/ci-times
	$(MAKE) unit && date +"%s unit" >> build/ci-times
	rm -rf build/cache build/lib build/runs
	$(MAKE) lib && date +"%s lib" >> build/ci-times
	$(MAKE) check && date +"%s check" >> build/ci-times
	rm -rf build/lut
	$(MAKE) lut && date +"%s lut" >> build/ci-times
	rm -rf build/csm
	$(MAKE) csm && date +"%s csm" >> build/ci-times
	$(MAKE) signoff && date +"%s signoff" >> build/ci-times

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -n $(JOBS) --dist loadfile

lib: $(VENV)/installed
	$(RUN) lib -j $(JOBS)

check: $(VENV)/installed
	$(RUN) check between -j $(JOBS)

# Device tables of the six current-source model cells' flavours and sizes and the 5 V nfet, and their check.
lut: $(VENV)/installed
	$(RUN) lut -j $(JOBS)
	$(RUN) check lut -j $(JOBS)

# Current-source models at the supplies the CI sample plays, into build/csm.
csm: $(VENV)/installed
	$(RUN) csm -j $(JOBS)

# Every never-fitted supply above each floor, for signoff/csm-full.toml; hours on 8 cores.
csm-full: $(VENV)/installed
	$(RUN) csm --full -j $(JOBS)

# Each configuration is signed off even when another fails.
signoff:
	status=0; for config in $(CI_CONFIGS) $(CSM_CONFIG); do signoff run $$config || status=1; done; exit $$status

grid: $(VENV)/installed
	$(RUN) grid -j $(JOBS)

floor: $(VENV)/installed
	$(RUN) floor -j $(JOBS)

clean:
	rm -rf build
