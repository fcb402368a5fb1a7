# ----------------------------------------------------------------------------
# Makefile    build and sign-off of the sigmoid neuron
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV     = build/venv
AWAGM    = $(VENV)/bin/awagm
DESIGN   = design/sigmoid_neuron.toml
SOURCES  = $(wildcard awagm/*.py awagm/layout/*.py) pyproject.toml
LIMITS   = signoff/sigmoid_neuron.limits.toml
TABLES   = build/tables/built

.PHONY: design install tables plots size netlist layout views test clean

design: tables plots size netlist layout

# package in a venv that sees the system's klayout and numpy
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# every flavour at every corner of the limits file
tables: $(TABLES)

$(TABLES): awagm/tables.py $(LIMITS) $(VENV)/installed
	$(AWAGM) tables --limits $(LIMITS)
	touch $@

plots: tables
	$(AWAGM) plots

# sizes from the targets, then operating points, R_AB, headroom and noise at every corner
size: tables
	$(AWAGM) --design $(DESIGN) size --limits $(LIMITS)

netlist: size
	$(AWAGM) --design $(DESIGN) netlist

layout: size
	$(AWAGM) --design $(DESIGN) layout

# committed copies of the small views
views: design
	mkdir -p cells/sigmoid_stage cells/sigmoid_neuron cells/primitive_samples
	cp build/netlist/sigmoid_stage.spice cells/sigmoid_stage/sigmoid_stage.spice
	cp build/netlist/sigmoid_neuron.spice cells/sigmoid_neuron/sigmoid_neuron.spice
	cp build/netlist/primitive_samples.spice cells/primitive_samples/primitive_samples.spice
	cp build/benches/sigmoid_stage_dc.sp benches/sigmoid_stage_dc.sp
	cp build/benches/dc.sp benches/dc.sp
	cp build/benches/noise.sp benches/noise.sp

test: design
	$(VENV)/bin/python -m pytest -q tests
	signoff run signoff/sigmoid_neuron.toml

clean:
	rm -rf build
