# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off of the Dayvar oscillator
# ------------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/lcosc.toml
DAYVAR  = $(PYTHON) -m dayvar

export PDK_ROOT ?= /opt/pdk

.PHONY: all install size netlist tables layout build test pytest tables-check oxide signoff

all: install size netlist tables layout

# Python packages the project imports
install: build/.installed
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

# Sizes from the committed tables, then the netlists and the window that follow them
size: install
	$(DAYVAR) size $(SPEC)

netlist: install size
	$(DAYVAR) netlist $(SPEC)

# Varactor, gm/ID and window tables; the window reads the core netlist
tables: install netlist
	$(DAYVAR) characterise $(SPEC)

layout: install size
	$(DAYVAR) layout $(SPEC)

# Fresh views for sign-off; signoff holds the committed design files and
# netlists to these
build: install
	$(DAYVAR) size $(SPEC) --out build/design --scratch build/size
	$(DAYVAR) netlist $(SPEC) --sizes build/design/sizes.toml --out build/cells --models build/models
	$(DAYVAR) layout $(SPEC) --sizes build/design/sizes.toml --out build/gds

pytest: install
	$(PYTHON) -m pytest -q

# Tables rebuilt apart and held to the committed ones within a tolerance
tables-check: install
	$(DAYVAR) characterise $(SPEC) --out build/tables --scratch build/characterise
	$(DAYVAR) compare-tables tables build/tables

# Gate-oxide voltages of the rebuilt top schematic at the highest supply
oxide: build
	$(DAYVAR) oxide $(SPEC) --netlist build/cells/lcosc.spice --library build/cells,build/models --scratch build/oxide

signoff: build
	signoff run signoff/lcosc.toml

test: pytest tables-check oxide signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
