# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off of the Dayvar oscillator
# ------------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/lcosc.toml
DAYVAR  = $(PYTHON) -m dayvar

export PDK_ROOT ?= /opt/pdk

.PHONY: all install netlist tables layout build test pytest tables-check signoff

all: install netlist tables layout

# Python packages the project imports
install: build/.installed
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

netlist: install
	$(DAYVAR) netlist $(SPEC)

# Varactor, gm/ID and window tables; the window reads the core netlist
tables: install netlist
	$(DAYVAR) characterise $(SPEC)

layout: install
	$(DAYVAR) layout $(SPEC)

# Fresh views for sign-off; the committed netlist is compared with build/cells
build: install
	$(DAYVAR) netlist $(SPEC) --out build/cells
	$(DAYVAR) layout $(SPEC) --out build/gds

pytest: install
	$(PYTHON) -m pytest -q

# Tables rebuilt apart and held to the committed ones within a tolerance
tables-check: install
	$(DAYVAR) characterise $(SPEC) --out build/tables --scratch build/characterise
	$(DAYVAR) compare-tables tables build/tables

signoff: build
	signoff run signoff/lcosc.toml

test: pytest tables-check signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
