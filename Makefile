PYTHON ?= python3
CORNER ?= tt
BENCHES := vco div cp cp_mc mux loop

.PHONY: all build tables test signoff loop-behavioural $(addprefix bench-,$(BENCHES))

all: test

tables:
	$(PYTHON) -m moorclock.tables

# sizing tables rebuilt from source; signoff compares them with the committed ones
build:
	$(PYTHON) -m moorclock.tables --out build/tables

loop-behavioural:
	$(PYTHON) benches/loop.py --behavioural all --corner $(CORNER) --dir runs/loop_behavioural/$(CORNER)

$(addprefix bench-,$(BENCHES)): bench-%:
	$(PYTHON) benches/$*.py --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/moorclock.toml

# crossings: each block's bench once at the corners the CI set does not reach
CROSSING_CORNERS := ss_cold ff_hot_low ss_hot_fastpass ff_cold_slowpass
CROSSING_BENCHES := vco div cp mux bias
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),runs/crossings/$(b)/$(c)/figures.txt))

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m moorclock.crossings $(CROSSING_RUNS) > runs/crossings/table.rst
	cat runs/crossings/table.rst

runs/crossings/%/figures.txt:
	mkdir -p $(@D)
	$(PYTHON) benches/$(word 1,$(subst /, ,$*)).py --corner $(word 2,$(subst /, ,$*)) --dir $(@D) > $(@D)/stdout.txt 2>&1 \
	  && grep -E '^[a-z_0-9]+ = ' $(@D)/stdout.txt > $@ || { echo "failed: see $(@D)/stdout.txt" > $@; }
