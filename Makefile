# hagstone-sizer

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP = build/.installed

.PHONY: all install tables size design netlist layout ringcheck test predict extracted check datasheet clean

all: install tables size netlist layout

# The steps of all run one after the other; only the table runs share the cores.
.NOTPARALLEL: all

install: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# One ngspice run per device and corner, so make -j runs them side by side
TABLE_DEVICES = nfet_g5v0d10v5 pfet_g5v0d10v5
TABLE_CORNERS := $(shell $(PYTHON) -m hagstone.corners tables)
TABLE_FILES = $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),build/tables/$(device)_$(corner).npz))

tables: $(TABLE_FILES)
	$(if $(TABLE_CORNERS),,$(error no table corners from $(PYTHON) -m hagstone.corners tables))
	$(PYTHON) -m hagstone.tables total $(TABLE_FILES)

build/tables/%.npz: hagstone/tables.py | $(STAMP)
	$(PYTHON) -m hagstone.tables run $*

# The sizer reads the tables of every corner and crossing and writes its design to build/size. CI compares it with
# the committed design/gilbert.json ([[rebuilt]] in signoff/gilbert.toml); make design adopts it.
size: $(STAMP) $(TABLE_FILES)
	$(PYTHON) -m hagstone size --out build/size/gilbert.json

design: size
	cp build/size/gilbert.json design/gilbert.json

netlist: $(STAMP)
	$(PYTHON) -m hagstone netlist

layout: $(STAMP)
	$(PYTHON) -m hagstone layout

# The guard ring of every group of the plan, on the GDS that make layout wrote
ringcheck: $(STAMP)
	$(PYTHON) -m hagstone.layout.ringcheck

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

predict: $(STAMP)
	$(PYTHON) -m hagstone.predict run

extracted: $(STAMP)
	$(PYTHON) -m hagstone.predict extracted

# The ring check runs before the sign-off and the extracted step after it, each even when one before it failed,
# and check fails if any fails.
check: test
	@status=0; \
	$(PYTHON) -m hagstone.layout.ringcheck || status=1; \
	$(SIGNOFF) run signoff/gilbert.toml || status=$$?; \
	$(PYTHON) -m hagstone.predict extracted || status=1; \
	exit $$status

# The datasheet from the last sign-off run, the crossings, the studies and the calibration runs under doc/studies
datasheet: $(STAMP)
	$(PYTHON) -m hagstone.datasheet

clean:
	rm -rf build
