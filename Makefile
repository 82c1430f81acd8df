# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off of the Dayvar oscillator
# ------------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/lcosc.toml
DAYVAR  = $(PYTHON) -m dayvar

# Each stage of make test logs its wall and CPU seconds here
STAGES  = build/stages.txt
STAGE   = $(PYTHON) -m dayvar.stages run $(STAGES)

export PDK_ROOT ?= /opt/pdk

.PHONY: all install size netlist tables layout sizing build test stages-reset pytest tables-check oxide signoff \
        frequency-check

all: install size netlist tables layout

# Python packages the project imports
install: build/.installed
build/.installed: pyproject.toml
	$(STAGE) install -- $(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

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
sizing: install
	$(STAGE) sizing -- $(DAYVAR) size $(SPEC) --out build/design --scratch build/size

build: sizing
	$(STAGE) build -- sh -c '$(DAYVAR) netlist $(SPEC) --sizes build/design/sizes.toml --out build/cells --models build/models && $(DAYVAR) layout $(SPEC) --sizes build/design/sizes.toml --out build/gds'

# A fresh stage log for each make test
stages-reset:
	mkdir -p build
	rm -f $(STAGES)

pytest: install
	$(STAGE) pytest -- $(PYTHON) -m pytest -q --durations=25

# Tables rebuilt apart and held to the committed ones within a tolerance
tables-check: install
	$(STAGE) tables-check -- sh -c '$(DAYVAR) characterise $(SPEC) --out build/tables --scratch build/characterise && $(DAYVAR) compare-tables tables build/tables'

# Gate-oxide voltages of the rebuilt top schematic at the highest supply
oxide: build
	$(STAGE) oxide -- $(DAYVAR) oxide $(SPEC) --netlist build/cells/lcosc.spice --library build/cells,build/models --scratch build/oxide

signoff: build
	$(KEEP_GOING)$(STAGE) signoff -- signoff run signoff/lcosc.toml

# Predicted f27 at each corner's tap against the tc bench of that run
frequency-check: signoff
	$(STAGE) frequency-check -- $(DAYVAR) check-frequency

# make test goes on past a failed signoff so that the frequency check still
# reads its run; the stage table then fails on the signoff line's status
test: KEEP_GOING = -
test: stages-reset pytest tables-check oxide signoff frequency-check
	@echo "Stage times (build/stages.txt):"
	@$(PYTHON) -m dayvar.stages table $(STAGES) --expect sizing,build,pytest,tables-check,oxide,signoff,frequency-check
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
