# ---------------------------------------------------------------------------
# Makefile   Stages of impact-scan
# ---------------------------------------------------------------------------
PYTHON  ?= python3.11
CORNER  ?= typ_1p20V_25C
CORNERS ?= typ_1p20V_25C
VENV    := .venv
SCAN    := $(VENV)/bin/impact-scan
STAMP   := $(VENV)/installed

SAMPLE  := liberty/impact_scan_typ_1p20V_25C.lib

# The editable install names this checkout's sources by absolute path, so a
# copy of the project (a planted-fault run) would import the original's.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all lib kit arcs grids map direct direct-full path path-report peer peer-venv sample test benchmark \
        signoff signoff-full compare clean

# The CI sample at one corner
lib: arcs
	$(SCAN) lib --corner $(CORNER)

# Every cell of the full build at every corner built so far
all: $(STAMP)
	for corner in $(CORNERS); do \
	    $(SCAN) kit --corner $$corner && $(SCAN) arcs --corner $$corner && \
	    $(SCAN) lib --set full --corner $$corner || exit 1; \
	done

kit: $(STAMP)
	$(SCAN) kit --corner $(CORNER)

arcs: kit
	$(SCAN) arcs --corner $(CORNER)

# Every written library must map the small designs with Yosys and ABC
map: $(STAMP)
	$(SCAN) map $(wildcard build/lib/*/*.lib build/full/*/*.lib)

# signoff loads a three-state output at its full index, so the written
# three-state tables are checked against direct runs at their external loads
direct: $(STAMP)
	$(SCAN) direct --corner $(CORNER)

direct-full: $(STAMP)
	for corner in $(CORNERS); do \
	    $(SCAN) direct --set full --corner $$corner || exit 1; \
	done

# OpenSTA's worst path of a small design against a transistor-level run. CI
# times one design on the CI sample; the report covers every design on the
# CI sample and the full build, and ranks the input capacitance definitions.
PATH_DESIGN ?= designs/add4sel.v

path: $(STAMP)
	$(SCAN) path --corner $(CORNER) --sets sample --designs $(PATH_DESIGN)

path-report: all lib
	$(SCAN) path --corner typ_1p20V_25C --sets sample full --report reports/path_typ_1p20V_25C.md

# CharLib on the full build's combinational cells at one corner, in an
# environment of its own (it needs numpy<2 and an older liberty-parser)
PEER_CORNER := typ_1p20V_25C
PEER_VENV   := build/peer/venv
PEER_STAMP  := $(PEER_VENV)/installed

peer: $(PEER_STAMP)
	$(MAKE) all CORNERS=$(PEER_CORNER)
	$(SCAN) peer --corner $(PEER_CORNER) --report reports/charlib_$(PEER_CORNER).md

peer-venv: $(PEER_STAMP)

$(PEER_STAMP): requirements-peer.lock
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install --quiet --no-deps -r requirements-peer.lock
	touch $@

# Midpoint refinement of the index grids. It runs only in the full build,
# and its results are committed under grids/.
grids: arcs
	$(SCAN) grids --corner $(CORNER)

# The committed Liberty sample is a copy of the typ_1p20V_25C build.
sample:
	$(MAKE) lib CORNER=typ_1p20V_25C
	cp build/lib/typ_1p20V_25C/impact_scan_typ_1p20V_25C.lib $(SAMPLE)

test: $(STAMP)
	$(VENV)/bin/pytest -q

# The paired figures against CharLib are rows of a whole-process timing run,
# kept in reports/benchmark_charlib.txt with the run that made them
benchmark: arcs
	$(SCAN) bench --corner typ_1p20V_25C --cell sg13g2_a21oi_1 --paired reports/benchmark_charlib.txt \
	    > reports/benchmark.md

signoff: lib
	$(MAKE) direct
	signoff run signoff/impact_scan.toml

# Outside CI: sign off the full build and write the kit error per arc class
signoff-full: all
	$(MAKE) direct-full
	signoff run signoff/impact_scan_full.toml
	$(SCAN) pending --config signoff/impact_scan_full.toml
	$(MAKE) compare

compare: $(STAMP)
	for corner in $(CORNERS); do \
	    $(SCAN) compare --corner $$corner --config signoff/impact_scan_full.toml --out reports || exit 1; \
	done

$(STAMP): pyproject.toml requirements.lock
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.lock
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

clean:
	rm -rf build
