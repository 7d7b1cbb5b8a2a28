# hagstone-sizer

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP = build/.installed

.PHONY: all install design netlist layout test check clean

all: install design netlist layout

install: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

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
