PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/sram16x16.toml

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
	@signoff run $(CONFIG); verdict=$$?; $(MAKE) --no-print-directory pending; exit $$verdict

pytest: $(VENV)/installed
	$(PY) -m pytest -q

signoff: cells
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || true

clean:
	rm -rf $(BUILD)
