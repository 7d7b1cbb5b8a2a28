# hagstone-sizer

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP = build/.installed

.PHONY: all install tables design netlist layout test check clean

all: install tables design netlist layout

# The steps of all run one after the other; only the table runs share the cores.
.NOTPARALLEL: all

install: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# One ngspice run per device and corner, so make -j runs them side by side
TABLE_DEVICES = nfet_g5v0d10v5 pfet_g5v0d10v5
TABLE_CORNERS = tt_27 ss_85 ss_m40 ff_m40 ff_85 sf_27 fs_27
TABLE_FILES = $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),build/tables/$(device)_$(corner).npz))

tables: $(TABLE_FILES)
	$(PYTHON) -m hagstone.tables total $(TABLE_FILES)

build/tables/%.npz: hagstone/tables.py | $(STAMP)
	$(PYTHON) -m hagstone.tables run $*

design: $(STAMP)
	$(PYTHON) -m hagstone design

netlist: $(STAMP)
	$(PYTHON) -m hagstone netlist

layout: $(STAMP)
	$(PYTHON) -m hagstone layout

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run signoff/gilbert.toml

clean:
	rm -rf build
