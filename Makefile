# ---------------------------------------------------------------------------
# Makefile   Stages of impact-scan
# ---------------------------------------------------------------------------
PYTHON  ?= python3.11
CORNER  ?= typ_1p20V_25C
VENV    := .venv
SCAN    := $(VENV)/bin/impact-scan
STAMP   := $(VENV)/installed

.PHONY: lib kit arcs grids test benchmark signoff signoff-pending clean

lib: arcs
	$(SCAN) lib --corner $(CORNER)

kit: $(STAMP)
	$(SCAN) kit --corner $(CORNER)

arcs: kit
	$(SCAN) arcs --corner $(CORNER)

# Midpoint refinement of the index grids. It runs only in the full build,
# and its results are committed under grids/.
grids: arcs
	$(SCAN) grids --corner $(CORNER)

test: $(STAMP)
	$(VENV)/bin/pytest -q

benchmark: arcs
	$(SCAN) bench --corner $(CORNER) --cell sg13g2_a21oi_1 > reports/benchmark.md

signoff: lib
	signoff run signoff/impact_scan.toml

$(STAMP): pyproject.toml requirements.lock
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.lock
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

clean:
	rm -rf build
