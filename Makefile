# hasp-lna build

PYTHON_EXE ?= /opt/eda/bin/python3

# Python packages in a virtual environment of the project's own, first on PATH, so that the benches'
# python3 is this one too. A distribution's own python3 refuses pip installs (PEP 668).
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

DRAWN := lna_core rf_detector bias_cgm test_switch
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
DIE := hasp_lna_die
LOADS := build/loads/$(DIE)_loads.spice
CONFIG := signoff/hasp-lna.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all venv netlists layout extracted cosim layout-png results check test frsnim curve crossings mismatch \
	model iip3 recentre settling trial flow datasheet views loads clean

all: netlists results

# Everything a simulation of the whole circuit needs
SIM := venv netlists layout extracted cosim $(LOADS)

# Make the virtual environment from the system's python3
venv: $(VENV)/installed

# Stamp a file of its own, because bin/python3 is a link to the system's interpreter
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Run every bench on the schematic and the extracted cells, time every sign-off, write the results table
results: $(SIM)
	$(PYTHON) tools/results.py

# Netlist the leaf cells
netlists: $(NETLISTS)

# Draw the core cells with the kit's PCells, then the die level that places them
layout: $(LAYOUTS) build/gds/$(DIE).gds

build/gds/%.gds: layout/%.py layout/common.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

build/gds/$(DIE).gds: layout/$(DIE).py layout/common.py $(LAYOUTS) spice/$(DIE).spice $(NETLISTS)
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# Extract lna_core and the die level, and merge each RF device's fingers into the schematic's instances
EXTRACTED := build/extracted_rf/lna_core.spice build/extracted_rf/$(DIE).spice

extracted: $(EXTRACTED)

build/magic/lna_core.spice: build/gds/lna_core.gds build/xschem/lna_core.spice signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core -D merged= --to build/magic --out build/magic/signoff

build/extracted_rf/lna_core.spice: build/magic/lna_core.spice build/xschem/lna_core.spice hasp_lna/fingers.py \
		| $(VENV)/installed
	$(PYTHON) -m hasp_lna.fingers build/magic/lna_core.spice build/xschem/lna_core.spice $@

# The die level as drawn, without its straps' wire loads, which LVS would refuse as ideal elements
LVS_DIE := build/lvs/$(DIE).spice

$(LVS_DIE): spice/$(DIE).spice
	@mkdir -p build/lvs
	{ echo "* spice/$(DIE).spice without its wire loads, written by make for LVS"; \
	  grep -v '^\.include $(DIE)_loads\.spice' $<; } > $@

build/magic/$(DIE).spice: build/gds/$(DIE).gds $(LVS_DIE) $(NETLISTS) signoff/$(DIE).toml
	signoff extract signoff/$(DIE).toml $(DIE) -D merged= --to build/magic --out build/magic/signoff_$(DIE)

build/extracted_rf/$(DIE).spice: build/magic/$(DIE).spice $(LVS_DIE) $(NETLISTS) hasp_lna/fingers.py \
		| $(VENV)/installed
	$(PYTHON) -m hasp_lna.fingers build/magic/$(DIE).spice $(LVS_DIE) $@ --top $(DIE) --cells $(NETLISTS)

# Extract each other drawn cell alone, for the die level's strap loads
build/magic/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* --to build/magic --out build/magic/signoff_$*

# Write the die level's strap wire loads from the extractions of the die level and its drawn cells.
# The die level's sign-off compares the committed file with the one built here.
$(LOADS): build/magic/$(DIE).spice $(DRAWN:%=build/magic/%.spice) tools/strap_loads.py | $(VENV)/installed
	@mkdir -p build/loads
	$(PYTHON) tools/strap_loads.py --out $@

loads: $(LOADS)
	cp $(LOADS) spice/$(DIE)_loads.spice

# Compile lna_ctrl for d_cosim in the function and testmode benches
COSIM := build/cosim/lna_ctrl

cosim: $(COSIM)

$(COSIM): rtl/lna_ctrl.sv spice/lna_ctrl_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ spice/lna_ctrl_cosim.sv rtl/lna_ctrl.sv

# Draw the layouts again and write their committed pictures
layout-png:
	@mkdir -p build/gds
	for cell in $(DRAWN) $(DIE); do $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds --png doc/layout_$$cell.png || exit 1; done

build/xschem/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $< build/xschem

# Run the readout tests
test: venv netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Run the tests and every sign-off configuration
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: $(SIM)
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Sweep M1 for the FRSNIM pick
frsnim: venv
	$(PYTHON) -m hasp_lna.frsnim --jobs 2

# Run the shortest benches at the crossings of the specification's ranges
crossings: $(SIM)
	$(PYTHON) tools/crossings.py

# Take the detector's conversion curve at the typical corner
curve: $(SIM)
	$(PYTHON) -m hasp_lna.curve

# Run 100 mismatch samples of the core, bias and test-path benches at typ
mismatch: $(SIM)
	$(PYTHON) -m hasp_lna.mismatch

# Run the model over supply and temperature at tt
model: $(SIM)
	$(PYTHON) -m hasp_lna.model_sweep

# Run the two-tone IIP3 and one-tone compression of the whole circuit in both gains (tools/iip3.py names the corners)
iip3: $(SIM)
	$(PYTHON) tools/iip3.py

# Sweep Lg, Ls and Cext on the extracted core at the four corners
recentre: $(SIM)
	$(PYTHON) tools/recentre.py --jobs 2

# Hold the detector's tone for 2 us at the four corners and keep how far its reading moves after 50 ns
settling: $(SIM)
	$(PYTHON) tools/settling.py

# Run the low-gain noise and match of the schematic at slow_hot, the trial that set the steering
# cascode's sizes, and keep what it printed. signoff sim exits 1 where a typ-only row is judged at
# slow_hot, so a run counts once it has printed its figures.
TRIAL := results/low_gain_trial.md

trial: venv netlists
	{ echo "# Low-gain trial on the schematic at slow_hot"; echo; \
	  echo "Written by \`make trial\`, which runs \`signoff sim $(CONFIG) BENCH --corner slow_hot --schematic\` for each bench below and keeps the line it printed."; echo; \
	  echo '```'; \
	  for bench in noise_low sp_low noise sp; do \
	      signoff sim $(CONFIG) $$bench --corner slow_hot --schematic --out build/trial/$$bench \
	          > build/trial.log 2>&1; \
	      grep -m 1 "^$$bench slow_hot: [a-z_0-9]*=" build/trial.log || { cat build/trial.log >&2; exit 1; }; \
	  done; echo '```'; } > $(TRIAL).new
	mv $(TRIAL).new $(TRIAL)
	cat $(TRIAL)

# Run the OpenROAD flow on lna_ctrl
flow:
	bash flow/run.sh

# Run the datasheet's simulations on the extracted cells and draw its plots into doc/
datasheet: $(SIM)
	$(PYTHON) tools/datasheet.py

# Write the xschem symbols and each corner's Touchstone file into build/views/
views: $(SIM)
	$(PYTHON) tools/views.py
