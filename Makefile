PYTHON ?= python3
CORNER ?= tt
BENCHES := vco div cp cp_mc mux loop

.PHONY: all tables test signoff $(addprefix bench-,$(BENCHES))

all: test

tables:
	$(PYTHON) -m moorclock.tables

$(addprefix bench-,$(BENCHES)): bench-%:
	$(PYTHON) benches/$*.py --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/moorclock.toml
