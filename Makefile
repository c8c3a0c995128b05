PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/comparator.toml
CORES ?= 2

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZES := design/comparator/sizes.toml
# the package is run from this tree, so a patched copy of the project builds its own views
WRASP := PYTHONPATH=$(CURDIR) $(PYTHON) -m wrasp.cli
# the command benches run python3 from the PATH, which must be the one with the package's dependencies
SIGNOFF := PATH=$(CURDIR)/$(BIN):$$PATH signoff

.PHONY: all install schematic netlist layout views rebuilt transient wiring floor floor-table grid datasheet test signoff \
	pending check lock clean

all: install views transient

install: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the folder that holds ihp-sg13g2)"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# every view is remade on each call, because each takes seconds
schematic:
	$(WRASP) schematic --sizes $(SIZES) --out design/comparator

netlist:
	scripts/netlist.sh design/comparator/comparator.sch build/netlist

# the kit's PCell library writes its modules to the temporary folder and deletes them after
# loading, so klayout runs that start together need folders of their own
layout:
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -rd sizes=$(SIZES) -rd out=build/gds/comparator.gds -r layout/comparator.py; \
	status=$$?; rm -rf $$scratch; exit $$status

views: schematic
	$(MAKE) --no-print-directory netlist layout

# schematic written afresh beside the committed one, for the rebuilt check
rebuilt:
	$(WRASP) schematic --sizes $(SIZES) --out build/design/comparator

# signoff sim exits 1 when a row is missed, which is expected of the first-cut sizes
transient:
	$(SIGNOFF) sim $(CONFIG) transient --corner tt --out build/sim/transient -j $(CORES) || [ $$? -eq 1 ]
	@cat build/sim/transient/spec/table.md

# per-net wiring of the layout as it stands, extracted as signoff extracts it
wiring: netlist layout
	$(SIGNOFF) extract $(CONFIG) comparator
	$(PYTHON) -m wrasp.wiring --nets build/extracted/comparator.spice

# the wiring floor of every net: each device drawn alone at the committed sizes and extracted as signoff extracts it
floor: install
	PYTHONPATH=$(CURDIR) $(BIN)/python -m wrasp.floor --sizes $(SIZES) -j $(CORES)

# the per-finger floor table of data/floor, 128 devices drawn alone
floor-table: install
	PYTHONPATH=$(CURDIR) $(BIN)/python -m wrasp.floor --table data/floor/floor.csv -j $(CORES)

# drc and lvs of every point of the size grid, each in its own copy of the tree, CORES at a time
grid: install
	JOBS=$(CORES) scripts/grid_signoff.sh

# the long form of the noise bench on the extracted layout at every corner of the limits, a run folder a corner and
# CORES runs at a time
DECISIONS ?= 1000
datasheet: install netlist layout
	$(SIGNOFF) extract $(CONFIG) comparator
	rm -rf build/datasheet && mkdir -p build/datasheet
	$(BIN)/python -c 'from wrasp import ngspice; print(*ngspice.corners(), sep="\n")' | \
	  xargs -P $(CORES) -I CORNER sh -c '$(BIN)/python -m wrasp.noise --netlist build/extracted/comparator.spice \
	    --corner CORNER --decisions $(DECISIONS) --folder build/datasheet/noise/CORNER > build/datasheet/noise_CORNER.txt'
	@for file in build/datasheet/noise_*.txt; do echo "$$file: $$(grep -E '^noise_(mv|error_mv|decisions) ' $$file | tr '\n' ' ')"; done

# two pytest processes, one a core, since most tests wait on ngspice; the files are split so that the two take about
# as long (doc/comparator.rst, section CI time), and each process has its own temporary folder
TESTS_A := tests/test_model.py tests/test_layout.py tests/test_devices.py tests/test_flips.py tests/test_kit.py \
	tests/test_netlist.py tests/test_netlist_reader.py tests/test_schematic.py tests/test_topology.py \
	tests/test_faults.py tests/test_wiring.py
TESTS_B := $(filter-out $(TESTS_A),$(wildcard tests/test_*.py))
PYTEST := $(BIN)/python -m pytest -q -rx -p no:cacheprovider

test: install
	@mkdir -p build
	@$(PYTEST) --basetemp=build/pytest_a $(TESTS_A) > build/pytest_a.log 2>&1 & first=$$!; \
	$(PYTEST) --basetemp=build/pytest_b $(TESTS_B) > build/pytest_b.log 2>&1; second=$$?; \
	wait $$first; first=$$?; \
	echo "pytest $(TESTS_A):"; cat build/pytest_a.log; echo "pytest $(TESTS_B):"; cat build/pytest_b.log; \
	test $$first -eq 0 && test $$second -eq 0

signoff: install
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the committed schematic is netlisted as it stands, and pending is printed even when sign-off fails
check: install
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory netlist layout rebuilt
	status=0; $(SIGNOFF) run $(CONFIG) -j $(CORES) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
