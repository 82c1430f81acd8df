# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off of the Dayvar oscillator
# ------------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/lcosc.toml
DAYVAR  = $(PYTHON) -m dayvar

export PDK_ROOT ?= /opt/pdk

.PHONY: all install netlist layout build test pytest signoff

all: install netlist layout

# Python packages the project imports
install: build/.installed
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

netlist: install
	$(DAYVAR) netlist $(SPEC)

layout: install
	$(DAYVAR) layout $(SPEC)

# Fresh views for sign-off; the committed netlist is compared with build/cells
build: install
	$(DAYVAR) netlist $(SPEC) --out build/cells
	$(DAYVAR) layout $(SPEC) --out build/gds

pytest: install
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/lcosc.toml

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
