PYTHON ?= python3
CONFIG := signoff/ennead_front.toml
RUNDIR := build/runs

# drawn cells, the two leaves and the macro's top cell, each with its own configuration signoff/CELL.toml
DRAWN := lna_core gain_switch lna_macro

.PHONY: all check deps test signoff runs crossings compression-extracted wire-loads clean

all: check

deps:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

test: touchstone
	$(PYTHON) -m pytest -q tests

# the models configuration runs beside the drawn cells' own, which run one after another; their
# logs are printed after its own, and any one's failure fails the target
signoff: extracted
	mkdir -p build
	{ status=0; for cell in $(DRAWN); do \
	    signoff run signoff/$$cell.toml > build/signoff_$$cell.log 2>&1 || status=1; done; \
	  exit $$status; } & drawn=$$!; \
	  status=0; signoff run $(CONFIG) || status=1; \
	  wait $$drawn || status=1; \
	  for cell in $(DRAWN); do cat build/signoff_$$cell.log; done; exit $$status

# the tests run beside the sign-off once the layout is built, because make touchstone simulates
# the extracted netlists. -o keeps both from building it again, and the tests' log follows the sign-off's.
check: model-test extracted
	mkdir -p build
	$(MAKE) --no-print-directory -o extracted test > build/test.log 2>&1 & tests=$$!; \
	  status=0; $(MAKE) --no-print-directory -o extracted signoff || status=1; \
	  wait $$tests || status=1; cat build/test.log; exit $$status

# recorded runs, too long or too specific for ci
runs: runs/calc_first_cut.txt runs/calc_k_sweep.txt runs/emitter_impedance.txt runs/signoff_extracted.csv runs/signoff_drawn.csv

runs/calc_first_cut.txt: calc/tfd.py
	{ echo "# $(PYTHON) -m calc.tfd first-cut"; $(PYTHON) -m calc.tfd first-cut; } > $@

# the feedback that the match needs at each k of the recorded sweep, with the first cut's device and bias
runs/calc_k_sweep.txt: calc/tfd.py
	{ echo "# $(PYTHON) -m calc.tfd sweep --k 0.3 0.4 0.5 0.6 0.7 0.8 0.9"; \
	  $(PYTHON) -m calc.tfd sweep --k 0.3 0.4 0.5 0.6 0.7 0.8 0.9; } > $@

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
	$(PYTHON) runs/crossings.py --jobs 2

# wire loads of the drawn leaves' schematic-only wrappers from their extraction, and the gap
# that remains on the core
wire-loads: extracted
	$(PYTHON) -m layout.wire_loads lna_core
	$(PYTHON) -m layout.wire_loads gain_switch
	$(PYTHON) runs/wire_load_gap.py

# the compression sweep on the extracted core at tt, recorded with its failures
compression-extracted: layout
	$(PYTHON) runs/compression_extracted.py

runs/signoff_extracted.csv: build/signoff/ennead_front/spec/values.csv
	{ echo "# copied from build/signoff/ennead_front/spec/values.csv of the last 'signoff run $(CONFIG)': the core through its reduced extraction and the gain switch through signoff's extraction (netlist 'configured'); the model rows iip3 and model_s21 come from the model fitted on the schematic with estimated wire loads, model_s21 against the configured netlists"; cat $<; } > $@

# the drawn cells' figures and verdicts from the last 'signoff run signoff/CELL.toml' of each
runs/signoff_drawn.csv: runs/drawn_figures.py $(foreach cell,$(DRAWN),build/signoff/$(cell)/report.json)
	$(PYTHON) runs/drawn_figures.py $(DRAWN) > $@.new && mv $@.new $@

clean:
	rm -rf build .pytest_cache

# s-parameters of the macro from 0.1 to 20 GHz at every corner in both modes, with the sp bench's
# s21 at the same corners for the tests. It runs two simulations at a time because ci runs it
# beside the sign-off, and a missed row of the sp bench fails it as well.
TOUCHSTONE := build/touchstone

.PHONY: touchstone
touchstone: extracted
	rm -rf $(TOUCHSTONE)
	corners=$$($(PYTHON) -m measure.touchstone corners $(CONFIG)) || exit 1; \
	  command="signoff sim $(CONFIG) sp touchstone --corner $$corners --samples 0 -j 2 --out $(TOUCHSTONE)/runs"; \
	  $$command && $(PYTHON) -m measure.touchstone write $(CONFIG) --runs $(TOUCHSTONE)/runs \
	    --output $(TOUCHSTONE) --command "$$command"

# the match redesigned over k on the wired schematic at tt, three simulations at a time
.PHONY: k-sweep
k-sweep:
	$(PYTHON) runs/k_sweep.py

# the drawn blocks, each from the kit's pcells, and the macro's top cell from the two leaves
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-plot routes

# the kit's pcell library writes its preprocessed modules under fixed names in the temporary
# folder and deletes them after loading, so each klayout gets its own folder to avoid a race
# between builds that run side by side (signoff's fault builds)
layout:
	for script in lna_core gain_switch lna_macro; do \
	  folder=$$(mktemp -d) && TMPDIR=$$folder klayout -zz -r layout/$$script.py; status=$$?; rm -rf $$folder; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# the rf routes' series inductance and resistance, drawn by the layout build, kept in cells/
routes: layout
	cp build/routes/lna_core_routes.spice cells/lna_core_routes.spice
	cp build/routes/gain_switch_routes.spice cells/gain_switch_routes.spice
	cp build/routes/lna_macro_routes.spice cells/lna_macro_routes.spice

# the macro's LEF abstract, written by the layout build, kept in lef/ for an integrator
.PHONY: views
views: layout
	mkdir -p lef
	cp build/lef/lna_macro.lef lef/lna_macro.lef

layout-plot: layout
	$(PYTHON) layout/plot_layout.py


# Magic's netlist of each drawn cell with its MOS fingers merged, stamped with the hash of its GDS.
# signoff extract writes a copy of the project's netlist instead of Magic's while the cell's
# extracted key is set, so the key's variable reduced_netlist is emptied here.
# A drawing that does not match its schematic is left without a reduced netlist and the build
# goes on, so that signoff's lvs judges it (a planted layout fault's build must not fail) and
# no bench simulates an earlier drawing.
.PHONY: extracted
extracted: layout
	for cell in $(DRAWN); do \
	  rm -f build/reduced/$$cell.spice; \
	  signoff extract -D reduced_netlist= signoff/$$cell.toml $$cell > build/extract_$$cell.log 2>&1; status=$$?; \
	  cat build/extract_$$cell.log; \
	  if [ $$status -eq 0 ]; then \
	    $(PYTHON) -m layout.reduce_extraction $$cell || exit 1; \
	  elif ! grep -q "the layout does not match the schematic" build/extract_$$cell.log; then \
	    exit $$status; \
	  fi; \
	done

# sp, noise, stability, op and tran at tt and ff_hot on Magic's netlist of the core and on the
# reduced one, recorded with their wall times and failures
.PHONY: reduction-comparison
reduction-comparison: extracted
	$(PYTHON) runs/reduction_comparison.py --jobs 3

# the passband model against its testbench: the typical set must pass and the faulty sets must fail
MODEL_BUILD := build/model

.PHONY: model-test
model-test:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $(MODEL_BUILD)/lna_model_tb.vvp model/lna_model.sv model/lna_model_tb.sv
	vvp -n $(MODEL_BUILD)/lna_model_tb.vvp +params=tests/cases/model_typical.params > $(MODEL_BUILD)/model_typical.log; \
	  status=$$?; cat $(MODEL_BUILD)/model_typical.log; \
	  test $$status -eq 0 && tail -n 1 $(MODEL_BUILD)/model_typical.log | grep -qx 'lna_model_tb: PASS'
	for case in model_a3_positive model_missing_a3 model_no_low_gain; do \
	  if vvp -n $(MODEL_BUILD)/lna_model_tb.vvp +params=tests/cases/$$case.params > $(MODEL_BUILD)/$$case.log 2>&1; then \
	    echo "$$case passed and must fail"; exit 1; \
	  fi; \
	  grep '^lna_model_tb: FAIL' $(MODEL_BUILD)/$$case.log || { echo "$$case failed without a FAIL line"; exit 1; }; \
	done

# datasheet figures from the last signoff run, the curves at tt and their plots
.PHONY: corner-figures curves plots tables

corner-figures:
	$(PYTHON) runs/corner_figures.py

# the datasheet's per-corner tables, doc/tables/*.rst, from the records of one sign-off run
tables:
	$(PYTHON) doc/tables.py

# the s-parameters are read from the tt files of make touchstone, which is not a prerequisite
# because it runs every corner; runs/curves.py fails a file of another drawing
curves: layout
	$(PYTHON) runs/curves.py

plots: layout
	$(PYTHON) doc/plots.py

# two tones through the wired schematic at tt and ss_cold, beside the model's intercept
.PHONY: two-tone
two-tone:
	{ echo "# signoff sim runs/two_tone.toml two_tone --corner tt,ss_cold --schematic: schematic with estimated wire loads (cells/lna_wired.spice)"; \
	  signoff sim runs/two_tone.toml two_tone --corner tt,ss_cold --schematic --samples 0 -j 2 --out build/two_tone_record; } > runs/two_tone.txt

# the devices' dissipation at the levels around p1db_low, on the configured netlists at every corner
.PHONY: p1db-devices
p1db-devices: extracted
	$(PYTHON) runs/p1db_low_devices.py

# the match re-centred with the routes in place, from the present design, on the worst S11 over
# the configuration's corners
.PHONY: recentre
recentre:
	$(PYTHON) runs/k_sweep.py --jobs 1 --couplings 0.4 --start 0.574 0.80 --l1-bounds 0.85 1.15 \
	  --n-bounds 0.85 1.15 --evaluations 30 --corners tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_bcs_cold \
	  --output runs/k_sweep_routes_k04.csv

# the whole-circuit transient on the extracted core at slow transistors with fast passives, hot,
# a crossing that the configuration does not keep
.PHONY: tran-crossing
tran-crossing: layout
	{ echo "# signoff sim runs/tran_crossing.toml tran --corner ss_bcs_hot: extracted core"; \
	  start=$$(date +%s); signoff sim runs/tran_crossing.toml tran --corner ss_bcs_hot --samples 0 \
	    --out build/tran_crossing; status=$$?; \
	  echo "# elapsed $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status; } > runs/tran_ss_bcs_hot.txt

# rows before and after the routes, from the two recorded signoff runs
runs/route_inductance.txt: runs/signoff_extracted_before_routes.csv runs/signoff_extracted.csv cells/lna_core_routes.spice
	$(PYTHON) runs/route_inductance.py

# the low-gain topologies compared at tt on the wired schematic, through the project's benches
.PHONY: low-gain-study lmatch-sweep
low-gain-study:
	$(PYTHON) runs/low_gain_study.py

# high-gain S11, S21 and loop margin against the gain switch's permanent shunt inductor
lmatch-sweep:
	$(PYTHON) runs/lmatch_sweep.py
