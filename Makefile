# ==============================================================================
# Makefile  Build, test and sign off the Gulrow blocks
# ==============================================================================

export PDK      = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV   = .venv
PYTHON = $(VENV)/bin/python

# The virtual environment is made on first use, so that a fresh machine needs
# only make and make test. PYTHON=python3 on the command line skips it.
ifeq ($(PYTHON),$(VENV)/bin/python)
SETUP = $(VENV)/installed
endif

.PHONY: all setup netlist test check-structure signoff sizes mc bitcell-mc sizing crossings compare compare-bitcell column coupling clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

all: $(SETUP)
	$(PYTHON) -m gulrow.build --out build
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit benches/.spiceinit

netlist: all
	cp build/netlist/*.spice netlist/

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --editable ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# The guard ring and dummy check covers the cells with a ring and a matched
# pair. The bitcell has neither, because its ties are rows that the array
# repeats along each column.
STRUCTURED = build/gds/sense_amp.gds

test: all
	$(PYTHON) -m gulrow.checks.structure $(STRUCTURED)
	$(PYTHON) -m pytest -q tests

check-structure: $(SETUP)
	$(PYTHON) -m gulrow.checks.structure $(STRUCTURED)

signoff:
	signoff run signoff/sense_amp.toml
	signoff run signoff/bitcell.toml
	signoff run signoff/array8x8.toml

JOBS ?= 2
sizes: all
	$(PYTHON) -m gulrow.sizes --jobs $(JOBS)

RUNS ?= 40
SEED ?= 0
mc: all
	$(PYTHON) -m gulrow.mc --runs $(RUNS) --seed $(SEED) $(if $(SCHEMATIC),--schematic) $(if $(NOMINAL),--nominal)

bitcell-mc: all
	$(PYTHON) -m gulrow.bitcell_mc --runs $(RUNS) --seed $(SEED)

sizing: all
	$(PYTHON) -m gulrow.sizing $(if $(PARTS),--parts $(PARTS)) $(if $(WORKERS),--workers $(WORKERS))

crossings: all
	$(PYTHON) -m gulrow.crossings $(if $(PARTS),--parts $(PARTS))

compare: all
	$(PYTHON) -m gulrow.compare

compare-bitcell: all
	$(PYTHON) -m gulrow.peer_bitcell --jobs $(JOBS)

column: all
	$(PYTHON) -m gulrow.column --jobs $(JOBS) $(if $(SCHEMATIC),--schematic)

coupling: all
	$(PYTHON) -m gulrow.coupling

clean:
	rm -rf build
