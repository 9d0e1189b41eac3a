# welkin-regfile

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
JOBS ?= 4
PYTHON ?= python3
CONFIG = signoff/regfile.toml

.PHONY: sim test pytest generated signoff pending clean

# Whole register file, rw_full pattern, at one set of conditions
sim:
	signoff sim $(CONFIG) rw_full --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) \
		--out build/sim/$(CORNER)_$(TEMP)C_$(VDD)V

# Everything that CI runs
test: pytest generated signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Generated netlists and stimuli must match their generators
generated:
	$(PYTHON) circuits/gen_array.py --check
	$(PYTHON) benches/gen_pattern.py --check

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
