PYTHON ?= python3
CORNER ?= tt
BENCHES := vco div cp cp_mc mux bias model logic loop

.PHONY: all results setup build build-tables build-model build-logic tables test signoff loop loop-behavioural plots crossings drift swap $(addprefix bench-,$(BENCHES))

all: test

# Python packages, once per machine
setup: build/.python-packages

build/.python-packages: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

tables:
	$(PYTHON) -m moorclock.tables

# everything built from source: sizing tables, the compiled oscillator model, the logic library
build: setup build-tables build-model build-logic

# sizing tables rebuilt from source; signoff compares them with the committed ones
build-tables:
	$(PYTHON) -m moorclock.tables --out build/tables

# ---- model: Verilog-A oscillator compiled by OpenVAF

build-model: build/model/vco_phase.osdi

build/model/vco_phase.osdi: model/vco_phase.va
	mkdir -p $(@D)
	openvaf $< -o $@
	test -f $@

# ---- logic: moorclock_ctrl, lint and the Verilator library for d_cosim

LOGIC_TOL ?= 8
LOGIC_WAIT ?= 75
LOGIC_SOURCES := model/logic/moorclock_cosim.v $(wildcard rtl/*.sv)
LOGIC_BUILD := build/logic/tol$(LOGIC_TOL)_wait$(LOGIC_WAIT)

.PHONY: lint

lint:
	verilator --lint-only -Wall -Irtl --top-module moorclock_ctrl rtl/*.sv
	verilator --lint-only -Wall -Irtl --top-module moorclock_cosim $(LOGIC_SOURCES)
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_slang rtl/*.sv --top moorclock_ctrl; synth -top moorclock_ctrl" > /dev/null

build-logic: lint $(LOGIC_BUILD)/moorclock_cosim.so
	cp $(LOGIC_BUILD)/moorclock_cosim.so build/logic/moorclock_cosim.so

# ngspice exits 0 when Verilator stops on a lint warning, so the library itself is the check.
$(LOGIC_BUILD)/moorclock_cosim.so: $(LOGIC_SOURCES)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -Wall --top-module moorclock_cosim \
	  -GTOL=$(LOGIC_TOL) -GWAIT=$(LOGIC_WAIT) $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -20 $(@D)/vlnggen.log; echo "build-logic: $@ was not built, see $(@D)/vlnggen.log"; exit 1; }

# ---- end of build sections

loop-behavioural:
	$(PYTHON) benches/loop.py --behavioural all --corner $(CORNER) --dir runs/loop_behavioural/$(CORNER)

$(addprefix bench-,$(BENCHES)): bench-%: build
	$(PYTHON) benches/$*.py --corner $(CORNER)

test: build
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/moorclock.toml

# results tables of the README and datasheet, from a sign-off run's figures
RESULTS_VALUES ?= build/signoff/moorclock/spec/values.csv
results:
	test -n "$(RESULTS_RUN)" || { echo "name the run: make results RESULTS_RUN='...'"; exit 1; }
	$(PYTHON) -m moorclock.results $(RESULTS_VALUES) --run "$(RESULTS_RUN)"

# crossings: each block's bench once at the corners the CI set does not reach
CROSSING_CORNERS := ss_cold ff_hot_low ss_hot_fastpass ff_cold_slowpass
CROSSING_BENCHES := vco div cp mux bias
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),runs/crossings/$(b)/$(c)/figures.txt))
CROSSING_INPUTS := $(wildcard blocks/*.sp) moorclock/corners.py moorclock/spice.py moorclock/measure.py

# The runs go through a sub-make held to two jobs, so a plain make runs two
# benches at once and make -jN never runs more. A failed run leaves a figures
# file that starts with "failed". It is removed first, so the run is tried again.
crossings:
	mkdir -p runs/crossings
	for file in $(CROSSING_RUNS); do grep -qs '^failed' $$file && rm -f $$file; done; true
	$(MAKE) -j2 crossing-runs
	$(PYTHON) -m moorclock.crossings table $(CROSSING_RUNS) > runs/crossings/table.rst; \
	  status=$$?; cat runs/crossings/table.rst; exit $$status

.PHONY: crossing-runs
crossing-runs: $(CROSSING_RUNS)

define CROSSING_RULE
runs/crossings/$(1)/%/figures.txt: benches/$(1).py $(CROSSING_INPUTS)
	$$(PYTHON) -m moorclock.crossings run $(1) $$* $$(@D)
endef
$(foreach b,$(CROSSING_BENCHES),$(eval $(call CROSSING_RULE,$(b))))

# the pump bench takes the ring's tuning from the vco bench
$(foreach c,$(CROSSING_CORNERS),runs/crossings/cp/$(c)/figures.txt): benches/vco.py

# a band calibrated at one extreme of supply and temperature, held at the other (tt process)
drift: build
	$(PYTHON) benches/vco.py --corner tt_hot_low --dir runs/drift/tt_hot_low
	$(PYTHON) benches/vco.py --corner tt_cold_high --dir runs/drift/tt_cold_high
	$(PYTHON) benches/vco.py --drift runs/drift/tt_hot_low/tuning.csv runs/drift/tt_cold_high/tuning.csv

# bring-up: the behavioural loop with one more block swapped for transistors at each step
SWAP_STEPS := all \
  pfd,cp,lpf,vco,div4,div456,outmux,outbuf \
  pfd,cp,vco,div4,div456,outmux,outbuf \
  cp,vco,div4,div456,outmux,outbuf \
  vco,div4,div456,outmux,outbuf \
  vco,div4,div456,outmux \
  vco,div4,div456 \
  vco,div4 \
  vco

swap:
	@i=0; for step in $(SWAP_STEPS); do i=$$((i+1)); mkdir -p runs/swap/$$i; \
	  $(PYTHON) benches/loop.py --corner $(CORNER) --behavioural $$step --dir runs/swap/$$i > runs/swap/$$i/stdout.txt 2>&1; \
	  echo "step $$i behavioural [$$step]: $$(grep -E '^(locked|static_phase_error_ps|cpu_s) = ' runs/swap/$$i/stdout.txt | tr '\n' ' ')"; \
	done

# main job: the transistor loop at tt, its figures and its lock transient
loop: build
	$(PYTHON) benches/loop.py --corner tt
	$(PYTHON) -m moorclock.plots lock runs/loop/tt/vctrl_transistor.csv runs/loop/tt/phase_error_transistor.csv \
	  --out runs/loop/tt/lock_transient.png --title "moorclock loop on transistors, tt, N = 24"

# committed plots, drawn from the tt runs of the vco and loop benches
plots:
	test -f runs/vco/tt/tuning.csv || $(PYTHON) benches/vco.py --corner tt
	test -f runs/loop/tt/vctrl_transistor.csv || $(PYTHON) benches/loop.py --corner tt
	mkdir -p doc/plots
	$(PYTHON) -m moorclock.plots tuning runs/vco/tt/tuning.csv --out doc/plots/tuning_tt.png \
	  --title "vco bench, tt, schematic: frequency against vctrl for each band"
	$(PYTHON) -m moorclock.plots lock runs/loop/tt/vctrl_transistor.csv runs/loop/tt/phase_error_transistor.csv \
	  --out doc/plots/lock_tt.png --title "loop bench, tt, schematic: N = 24 from preset band and vctrl"
	cp runs/loop/tt/model_vs_transistor.png doc/plots/model_vs_transistor_tt.png
