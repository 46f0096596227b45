PYTHON ?= python3
CONFIG := signoff/ennead_front.toml
CONFIGS := signoff/lna_core.toml $(CONFIG)
RUNDIR := build/runs

.PHONY: all check deps test signoff runs crossings compression-extracted wire-loads clean

all: check

deps:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# both configurations run whole, and either one's failure fails the target
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# recorded runs, too long or too specific for ci
runs: runs/calc_first_cut.txt runs/emitter_impedance.txt runs/signoff_extracted.csv

runs/calc_first_cut.txt: calc/tfd.py
	{ echo "# $(PYTHON) -m calc.tfd first-cut"; $(PYTHON) -m calc.tfd first-cut; } > $@

# ngspice needs the kit's .spiceinit beside it, so the run is made outside the sources
runs/emitter_impedance.txt: runs/emitter_impedance.spice cells/*.spice benches/supplies.spice
	mkdir -p $(RUNDIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUNDIR)/
	cd $(RUNDIR) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/runs/emitter_impedance.spice > emitter_impedance.log 2>&1
	{ echo "# ngspice -b runs/emitter_impedance.spice (tt, schematic with estimated wire loads)"; \
	  awk '/^Index|^[0-9]/' $(RUNDIR)/emitter_impedance.log; } > $@

# every bench at the crossings of the specification's ranges, on the wired schematic;
# missed rows are recorded as signoff sim words them, and a run that fails fails the target
crossings:
	$(PYTHON) runs/crossings.py --jobs 3

# wire loads of the schematic-only wrapper from the extracted core, and the gap that remains
wire-loads: layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) -m layout.wire_loads
	$(PYTHON) runs/wire_load_gap.py

# the compression sweep on the extracted core at tt, recorded with its failures
compression-extracted: layout
	$(PYTHON) runs/compression_extracted.py

runs/signoff_extracted.csv: build/signoff/ennead_front/spec/values.csv
	{ echo "# copied from the last 'signoff run $(CONFIG)', extracted core (netlist 'configured')"; cat $<; } > $@

clean:
	rm -rf build .pytest_cache

# the match redesigned over k on the wired schematic at tt, three simulations at a time
.PHONY: k-sweep
k-sweep:
	$(PYTHON) runs/k_sweep.py

# core layout, drawn from the kit's pcells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-plot

layout:
	klayout -zz -r layout/lna_core.py

layout-plot: layout
	$(PYTHON) layout/plot_layout.py
