# Python packages live in a virtual environment of the project's own, so a
# distribution's externally managed python3 serves as well as any other
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
BENCHES := vco regulator div cp cp_mc lpf mux bias model logic loop

.PHONY: all tools results cputime setup build build-tables build-model build-logic tables test signoff loop loop-behavioural vco-whole-mux plots crossings drift swap $(addprefix bench-,$(BENCHES))

all: test

# every tool the build, the benches and the sign-off use, each with the feature they need
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PDK_MODELS := $(PDK_ROOT)/asap7/models/ngspice

tools:
	@for tool in ngspice openvaf verilator iverilog yosys openroad g++ signoff $(HOST_PYTHON); do \
	  command -v $$tool >/dev/null || { echo "tools: $$tool is not on PATH"; exit 1; }; done
	@ngspice --version | grep -q 'ngspice-45' || { echo "tools: ngspice is not version 45"; exit 1; }
	@test -f "$$(dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen" || \
	  { echo "tools: ngspice has no vlnggen script for d_cosim"; exit 1; }
	@test -f "$$(dirname $$(command -v ngspice))/../lib/ngspice/xtradev.cm" || \
	  { echo "tools: ngspice has no XSPICE code models"; exit 1; }
	@yosys -q -p 'help read_slang' >/dev/null 2>&1 || { echo "tools: yosys has no read_slang"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "tools: FLOW_HOME=$(FLOW_HOME) has no OpenROAD flow Makefile"; exit 1; }
	@$(HOST_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "tools: $(HOST_PYTHON) must be Python 3.11 or newer"; exit 1; }
	@scratch=$$(mktemp -d) && $(HOST_PYTHON) -m venv $$scratch/venv && rm -rf $$scratch || \
	  { echo "tools: $(HOST_PYTHON) cannot make a virtual environment (install python3-venv)"; exit 1; }
	@for corner in TT SS FF; do test -f "$(PDK_MODELS)/7nm_$$corner.pm" || \
	  { echo "tools: PDK_ROOT=$(PDK_ROOT) has no ASAP7 models, $(PDK_MODELS)/7nm_$$corner.pm is missing"; exit 1; }; done
	@echo "tools: every tool found"

# Python packages, once per virtual environment
setup: $(VENV)/.packages

$(VENV)/bin/python:
	$(HOST_PYTHON) -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

$(VENV)/.packages: requirements.txt $(VENV)/bin/python
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

tables: setup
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

# the controller's Icarus testbench, failing on any failed case
.PHONY: check-ctrl
check-ctrl: setup
	$(PYTHON) -m moorclock.rtl ctrl --dir build/rtl/ctrl

# the logic through the kit's stock OpenROAD flow, with route and slack figures
.PHONY: flow
flow: setup
	$(PYTHON) flow/flow.py --dir build/flow

# ---- end of build sections

# A target that runs a bench at CORNER checks the corner before the build, so a
# mistyped corner fails at once instead of after the sizing tables.
CORNER_GOALS := $(addprefix bench-,$(BENCHES)) loop-behavioural swap vco-whole-mux loop-whole loop-two-run \
  loop-frequency-step
ifneq ($(filter $(CORNER_GOALS),$(MAKECMDGOALS)),)
KNOWN_CORNERS := $(shell $(HOST_PYTHON) -c 'from moorclock import corners; print(*corners.names())')
comma := ,
ifeq ($(KNOWN_CORNERS),)
$(error cannot list the corners: $(HOST_PYTHON) did not read them from moorclock/corners.py)
endif
ifneq ($(words $(CORNER)) $(filter $(CORNER),$(KNOWN_CORNERS)),1 $(CORNER))
$(error unknown corner $(CORNER); the corners are $(subst $() ,$(comma) ,$(KNOWN_CORNERS)))
endif
endif

loop-behavioural: build
	$(PYTHON) benches/loop.py --behavioural all --corner $(CORNER) --dir runs/loop_behavioural/$(CORNER)

$(addprefix bench-,$(BENCHES)): bench-%: build
	$(PYTHON) benches/$*.py --corner $(CORNER)

bench-%:
	@echo "bench-$*: no bench named $*, the benches are: $(BENCHES)"; exit 1

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/moorclock.toml

# results tables of the README and datasheet, from a sign-off run's figures
RESULTS_VALUES ?= build/signoff/moorclock/spec/values.csv
results: setup
	test -n "$(RESULTS_RUN)" || { echo "name the run: make results RESULTS_RUN='...'"; exit 1; }
	$(PYTHON) -m moorclock.results $(RESULTS_VALUES) --run "$(RESULTS_RUN)"

# CPU time of every bench run of a sign-off run, into doc/cpu_time.rst
SIGNOFF_DIR ?= build/signoff/moorclock
cputime: setup
	test -n "$(RESULTS_RUN)" || { echo "name the run: make cputime RESULTS_RUN='...'"; exit 1; }
	$(PYTHON) -m moorclock.cputime $(SIGNOFF_DIR) --run "$(RESULTS_RUN)"

# crossings: each block's bench once at the corners the CI set does not reach
CROSSING_CORNERS := ss_cold ff_hot_low ss_hot_fastpass ff_cold_slowpass
CROSSING_BENCHES := vco regulator div cp mux bias
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),runs/crossings/$(b)/$(c)/figures.txt))
CROSSING_INPUTS := $(wildcard blocks/*.sp) moorclock/corners.py moorclock/spice.py moorclock/measure.py

# The runs go through a sub-make held to two jobs, so a plain make runs two
# benches at once and make -jN never runs more. A failed run leaves a figures
# file that starts with "failed". It is removed first, so the run is tried again.
crossings: setup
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

swap: build
	@i=0; for step in $(SWAP_STEPS); do i=$$((i+1)); mkdir -p runs/swap/$$i; \
	  $(PYTHON) benches/loop.py --corner $(CORNER) --behavioural $$step --dir runs/swap/$$i > runs/swap/$$i/stdout.txt 2>&1; \
	  echo "step $$i behavioural [$$step]: $$(grep -E '^(locked|static_phase_error_ps|cpu_s) = ' runs/swap/$$i/stdout.txt | tr '\n' ' ')"; \
	done

# the vco bench with the whole outmux on ck, against the bench's two
# ring-clock inverters of it (doc/blocks/vco.rst)
vco-whole-mux: build
	$(PYTHON) benches/vco.py --corner $(CORNER) --whole-mux --dir runs/vco_whole_mux/$(CORNER)

# main job: the whole transistor loop at tt (fb leading, the lagging step on
# the settling run), each figure against its row, and its lock transient.
# Sign-off runs the two-run form at every corner instead (doc/loop_corners.rst).
loop: build
	$(PYTHON) benches/loop.py --corner tt --form whole --limits
	$(PYTHON) -m moorclock.plots lock runs/loop/tt/vctrl_transistor.csv runs/loop/tt/phase_error_transistor.csv \
	  --out runs/loop/tt/lock_transient.png --title "loop bench, tt, schematic (runs/loop/tt): N = 24 from preset band and vctrl"

# Committed plots, redrawn from the runs' CSV files. The run folders are the
# ones make loop, make bench-vco and make bench-model write at tt; name others
# with VCO_RUN, LOOP_RUN and MODEL_RUN, and pick plots with PLOTS. Every input
# is read before any plot is replaced.
VCO_RUN ?= runs/vco/tt
LOOP_RUN ?= runs/loop/tt
MODEL_RUN ?= runs/model/tt
NOISE_N ?= 16
PLOTS_DIR ?= doc/plots
PLOTS ?= tuning lock model noise

plots: setup
	$(PYTHON) -m moorclock.plots committed $(PLOTS) --out-dir $(PLOTS_DIR) --vco-run $(VCO_RUN) \
	  --loop-run $(LOOP_RUN) --model-run $(MODEL_RUN) --noise-n $(NOISE_N)

# loop at every corner
# The whole transistor loop at both step signs (about an hour of CPU a
# corner), and the two-run form that sign-off uses where that takes too long.
LOOP_LAGGING ?= whole

.PHONY: loop-whole loop-two-run loop-frequency-step

loop-whole: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --form whole --lagging $(LOOP_LAGGING) --dir runs/loop_whole/$(CORNER)

loop-two-run: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --form two-run --dir runs/loop_two_run/$(CORNER)

# the settling run with the reference stepped by 0.5 % in lock, against the model
loop-frequency-step: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --frequency-step only --dir runs/loop_frequency_step/$(CORNER)
