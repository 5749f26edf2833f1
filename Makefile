PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/sram16x16.toml

# signoff shares its jobs out among the [[fault]] entries, and the pull-up fault reruns its
# 40 wlvm samples while the other faults end in seconds. With as many jobs per core as there
# are fault entries, that fault still gets a job per core (runs 2026-12-24-ci-phases and
# 2026-12-24-array-core).
FAULTS := $(shell grep -c '^\[\[fault\]\]' $(CONFIG))
JOBS ?= $(shell echo $$(( ($(FAULTS) > 0 ? $(FAULTS) : 1) * $$(nproc) )))

.PHONY: all cells extracted test pytest signoff pending clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(PY) -m heavel.cells.build $(BUILD)

# the slice tests simulate the extracted cells
extracted: cells
	signoff extract $(CONFIG) sram_bitcell sram_strap sram_column sram_wldriver

# signoff exits 0 on PASS and OPEN, so an open item fails nothing here but stays in pending
test: extracted pytest
	@signoff run $(CONFIG) -j $(JOBS); verdict=$$?; $(MAKE) --no-print-directory pending; exit $$verdict

# Two workers, one test file each: a file's module fixtures simulate once per worker that
# takes any of its cases, and the slice tests alone take about 26 s.
pytest: $(VENV)/installed
	$(PY) -m pytest -q -n 2 --dist loadfile

signoff: cells
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || true

clean:
	rm -rf $(BUILD)
