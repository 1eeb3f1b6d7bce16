# ---------------------------------------------------------------------------
# Makefile   Stages of impact-scan
# ---------------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
SCAN    := $(VENV)/bin/impact-scan
STAMP   := $(VENV)/installed

# Corners of the full build and its direct-run check: every corner of the
# specification, or names given on the command line. The kit error per arc
# class is written at the corners with a kit Liberty.
CORNERS ?= shipped low_power_cold low_power_hot

SAMPLE  := liberty/impact_scan_typ_1p20V_25C.lib

# Workers of every pool: one per processor that the run may use, or JOBS
JOBS    ?=
WORKERS := $(if $(JOBS),--jobs $(JOBS))

# The editable install names this checkout's sources by absolute path, so a
# copy of the project (a planted-fault run) would import the original's.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all lib kit arcs grids map direct direct-full path path-report peer peer-venv sample test benchmark \
        path-cold-report sweep fit fit-report inversion inversion-report corners-report mc mc-report signoff \
        signoff-full compare clean

# The CI samples: four cells at every shipped corner and the five-cell
# sample with the three-state cell at typ_1p20V_25C, in one pool
lib: arcs
	$(SCAN) lib --sets sample threestate $(WORKERS)

# Every cell of the full build at its corners, and the Monte Carlo of
# every arc of the study cells
all: arcs
	$(SCAN) lib --sets full --corners $(CORNERS) $(WORKERS)
	$(SCAN) mc --set full $(WORKERS)

kit: $(STAMP)
	$(SCAN) kit --corners shipped low_power_cold low_power_hot

arcs: kit
	$(SCAN) arcs --corner typ_1p20V_25C

# Every written library must map the small designs with Yosys and ABC
map: $(STAMP)
	$(SCAN) map $(wildcard build/lib/*/*.lib build/threestate/*/*.lib build/full/*/*.lib)

# signoff loads a three-state output at its full index, so the written
# three-state tables are checked against direct runs at their external loads
direct: $(STAMP)
	$(SCAN) direct --set threestate --corners typ_1p20V_25C $(WORKERS)

direct-full: $(STAMP)
	$(SCAN) direct --set full --corners $(CORNERS) $(WORKERS)

# OpenSTA's worst path of each small design against a transistor-level run,
# with the SDF round trip. CI times the designs on the CI sample at
# typ_1p20V_25C and at low_power_cold; the reports cover the CI sample and the
# full build, and rank the input capacitance definitions.
path: $(STAMP)
	$(SCAN) path --corner typ_1p20V_25C --sets sample $(WORKERS)
	$(SCAN) path --corner low_power_cold --sets sample $(WORKERS)

path-cold-report: all lib
	$(SCAN) path --corner low_power_cold --sets sample full --report reports/path_low_power_cold.md $(WORKERS)

path-report: all lib
	$(SCAN) path --corner typ_1p20V_25C --sets sample full --report reports/path_typ_1p20V_25C.md \
	    $(WORKERS)

# CharLib on the full build's combinational cells at one corner, in an
# environment of its own (it needs numpy<2 and an older liberty-parser)
PEER_CORNER := typ_1p20V_25C
PEER_VENV   := build/peer/venv
PEER_STAMP  := $(PEER_VENV)/installed

peer: $(PEER_STAMP)
	$(MAKE) all CORNERS=$(PEER_CORNER)
	$(SCAN) peer --corner $(PEER_CORNER) --report reports/charlib_$(PEER_CORNER).md $(WORKERS)

peer-venv: $(PEER_STAMP)

$(PEER_STAMP): requirements-peer.lock
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install --quiet --no-deps -r requirements-peer.lock
	touch $@

# Supply and temperature sweep of the CI sample's arcs, the delay fit and
# the inversion supply. The reports run every cell of the full build.
sweep: arcs
	$(SCAN) sweep --set sample $(WORKERS)

fit: sweep
	$(SCAN) fit --set sample

# make fit-report also chooses m on the full build's fitted points and writes
# data/fit_m.toml, which every other fit reads
fit-report: arcs
	$(SCAN) sweep --set full $(WORKERS)
	$(SCAN) fit --set full --choose-m --report reports/fit.md $(WORKERS)

inversion: fit
	$(SCAN) inversion --set sample $(WORKERS)

# The fit is stored again from the committed m without writing its report,
# so that this report's run leaves the fit's report as committed
inversion-report: arcs
	$(SCAN) sweep --set full $(WORKERS)
	$(SCAN) fit --set full
	$(SCAN) inversion --set full --report reports/inversion.md $(WORKERS)

# The worst reduced-supply corner per arc of the full build, and each arc's
# delay at every corner
corners-report: all
	$(SCAN) corners --set full --report reports/corners.md $(WORKERS)

# Monte Carlo at the lightest grid point, global and local, two seeds. CI
# runs the CI sample's arcs; the report runs every cell of the full build.
mc: arcs
	$(SCAN) mc --set sample $(WORKERS)

mc-report: all
	$(SCAN) mc --set full --report reports/mc.md $(WORKERS)

# Midpoint refinement of the index grids. It runs only in the full build,
# and its results are committed under grids/.
grids: arcs
	$(SCAN) grids --corners $(CORNERS) $(WORKERS)

# The committed Liberty sample is a copy of the five-cell typ_1p20V_25C build.
sample: arcs
	$(SCAN) lib --sets threestate $(WORKERS)
	cp build/threestate/typ_1p20V_25C/impact_scan_typ_1p20V_25C.lib $(SAMPLE)

test: $(STAMP)
	$(VENV)/bin/pytest -q

# The paired figures against CharLib are rows of a whole-process timing run,
# kept in reports/benchmark_charlib.txt with the run that made them
benchmark: arcs
	$(SCAN) bench --corners shipped --cell sg13g2_a21oi_1 --build $(WORKERS) \
	    --paired reports/benchmark_charlib.txt > reports/benchmark.md

signoff: lib
	$(MAKE) direct
	signoff run signoff/impact_scan.toml
	signoff run signoff/impact_scan_threestate.toml

# Outside CI: sign off the full build and write the kit error per arc class
signoff-full: all
	$(MAKE) direct-full
	signoff run signoff/impact_scan_full.toml
	$(SCAN) pending --config signoff/impact_scan_full.toml
	$(MAKE) compare

compare: $(STAMP)
	$(SCAN) compare --corners shipped --config signoff/impact_scan_full.toml --out reports

$(STAMP): pyproject.toml requirements.lock
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.lock
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

clean:
	rm -rf build
