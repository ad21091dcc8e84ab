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
CELLS       := $(STAGES) ring_nand_stage tap_buffer nmos_bank pmos_bank ring bias_core clock_gate \
               wakeup_clock
NETLISTS    := $(CELLS:%=build/netlist/%.spice)
LAYOUTS     := $(STAGES:%=build/gds/%.gds) build/gds/ring_nand_stage.gds build/gds/tap_buffer.gds \
               build/gds/clock_gate.gds build/gds/bias_core.gds build/gds/nmos_bank.gds \
               build/gds/pmos_bank.gds build/gds/ring.gds

.PHONY: all venv netlists layouts pictures controller build tables check size rules signoff test \
        clean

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

$(LAYOUTS) &: $(DESIGN) $(wildcard titrate/layout/*.py titrate/layout/cells/*.py) \
              titrate/netlist.py titrate/cli.py $(VENV)/.installed
	$(VENV)/bin/titrate layout $(DESIGN) build/gds

pictures: $(LAYOUTS)
	$(VENV)/bin/titrate picture $(LAYOUTS) --out build/pictures

# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------

RTL := rtl/wakeup_ctrl.v

# Warnings that the synthesis check allows, by name: the two latches that
# the RTL states, and the loops of the coarse netlist that run through them
# and the asynchronous clears. The mapped netlist is checked for loops too.
YOSYS_WARNINGS := -e "Latch inferred for signal \`\\wakeup_ctrl.\\kill'" \
                  -e "Latch inferred for signal \`\\wakeup_ctrl.\\ring_on'" \
                  -e "found logic loop in module wakeup_ctrl:"

controller: build/rtl/synth.log build/rtl/wakeup_ctrl.so

build/rtl/synth.log: $(RTL) rtl/synth.ys
	mkdir -p build/rtl
	yosys -q -l $@.part -s rtl/synth.ys
	@if grep '^Warning:' $@.part | grep -v -F $(YOSYS_WARNINGS); then \
	    echo "yosys: warnings above are not listed in the Makefile" >&2; exit 1; fi
	mv $@.part $@

build/rtl/wakeup_ctrl.so: $(RTL)
	mkdir -p build/rtl
	rm -rf $@ build/rtl/wakeup_ctrl_obj_dir
	cd build/rtl && ngspice vlnggen ../../$(RTL) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@if grep -q '^%Error' build/rtl/vlnggen.log || [ ! -f $@ ]; then \
	    cat build/rtl/vlnggen.log; exit 1; fi

build: netlists layouts controller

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

# The project's own layout rules, on the built GDS of the cells that they
# cover: the guard rings of the bias core and of the ring's column of banks
# and stages, and vss between the ring's bias nets and its clock nets
rules: layouts
	$(PYTHON) -m titrate.rules guard-ring build/gds/bias_core.gds
	$(PYTHON) -m titrate.rules guard-ring build/gds/ring.gds --cell ring_column
	$(PYTHON) -m titrate.rules shielding build/gds/ring.gds

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: build
	signoff run $(SIGNOFF)

# The sign-off run starts first, and the gain check, the layout rules and the
# tests run beside it, save the tests that read its extracted netlists and
# bench waveforms, which wait for its end.
test: build
	signoff run $(SIGNOFF) > build/signoff.out 2>&1 & run=$$!; \
	$(MAKE) --no-print-directory check && \
	$(MAKE) --no-print-directory rules && $(PYTHON) -m pytest -q -m "not signoff_output"; tests=$$?; \
	wait $$run; signoff=$$?; cat build/signoff.out; \
	$(PYTHON) -m pytest -q -m signoff_output; output=$$?; \
	test $$tests -eq 0 -a $$signoff -eq 0 -a $$output -eq 0

clean:
	rm -rf build
