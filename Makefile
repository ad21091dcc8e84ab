# ============================================================================
# Makefile    build, test and sign-off of titrate
# ============================================================================

PYTHON_BASE ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV        := .venv
PYTHON      := $(VENV)/bin/python
TARGET      := designs/wakeup_40mhz.toml
DESIGN      := designs/wakeup_40mhz.sized.toml
SIGNOFF     := signoff/wakeup_clock.toml
TEMPLATES   := $(wildcard titrate/templates/*.j2)
STAGES      := ring_stage ring_stage_high
CELLS       := $(STAGES) ring_nand_stage tap_buffer ring bias_core
NETLISTS    := $(CELLS:%=build/netlist/%.spice)
LAYOUTS     := $(STAGES:%=build/gds/%.gds)

.PHONY: all venv netlists layouts build tables check size signoff test clean

all: signoff

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

$(NETLISTS) &: $(DESIGN) $(TEMPLATES) titrate/netlist.py titrate/cli.py $(VENV)/.installed
	$(VENV)/bin/titrate netlist $(DESIGN) build/netlist

layouts: $(LAYOUTS)

$(LAYOUTS) &: $(DESIGN) titrate/layout.py titrate/netlist.py titrate/cli.py $(VENV)/.installed
	$(VENV)/bin/titrate layout $(DESIGN) build/gds

build: netlists layouts

# ----------------------------------------------------------------------------
# Device tables and the gain check
# ----------------------------------------------------------------------------

# titrate rebuilds a table that is older than titrate/tables.py or swept at
# another corner, so this target runs every time and is quick when current.
tables: $(VENV)/.installed
	$(VENV)/bin/titrate tables

check: $(VENV)/.installed
	$(VENV)/bin/titrate check $(DESIGN)

# The sized file is committed, and a test runs the sizer again against it
size: $(VENV)/.installed
	$(VENV)/bin/titrate size $(TARGET)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: build
	signoff run $(SIGNOFF)

test: signoff check
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
