# welkin-regfile

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
# One sign-off slot a core, and no more than the memory holds at about 5 GB
# for a whole-circuit run
JOBS ?= $(shell cores=$$(nproc); gigabytes=$$(awk '/MemTotal/ {print int($$2 / 5242880)}' /proc/meminfo); \
	[ $$gigabytes -lt $$cores ] && cores=$$gigabytes; [ $$cores -lt 1 ] && cores=1; echo $$cores)
PYTHON ?= python3
HIGH_PS ?= 4500
CONFIG = signoff/regfile.toml
ARRAY = signoff/rf_array.toml
GDS = build/layout/rf_array.gds

.PHONY: sim power timing layout extract test pytest generated signoff pending clean

# Whole register file, rw_full pattern, at one set of conditions
sim: layout
	signoff sim $(CONFIG) rw_full --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) \
		--out build/sim/$(CORNER)_$(TEMP)C_$(VDD)V

# Energy of each block over the rw_full pattern, at the typical corner
power: layout
	signoff sim $(CONFIG) power_blocks --corner tt --out build/power

# rw_short with CLK high for HIGH_PS of each cycle, at the slow corner cold
# and hot, at trim codes 7 and 4
timing: layout
	$(PYTHON) benches/gen_pattern.py --clock-high-ps $(HIGH_PS) --dir build/timing
	signoff sim $(CONFIG) rw_high --corner ss --at temp=-40,85 --at trim0=1 --at trim1=1 --at trim2=1 \
		-j $(JOBS) --out build/timing/code7
	signoff sim $(CONFIG) rw_high --corner ss --at temp=-40,85 -j $(JOBS) --out build/timing/code4

# The array drawn, written to build/layout
layout:
	$(PYTHON) layout/rf_array.py

# The drawn array signed off alone, then the critical row and column
# simulated again on its extracted netlist at the slow corner
extract: layout
	signoff run $(ARRAY) -j $(JOBS)
	signoff extract $(ARRAY) rf_array
	$(PYTHON) layout/coupling.py build/extracted/rf_array.spice RBL7
	signoff sim $(CONFIG) rw_short sense --corner ss -j $(JOBS) --out build/extract
	@grep -h "rbl_cap_ff =" build/signoff/rf_array/spec/rbl_cap/*/run.log

# Everything that CI runs
test: layout pytest generated signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Generated netlists and stimuli must match their generators
generated:
	$(PYTHON) circuits/gen_array.py --check
	$(PYTHON) benches/gen_pattern.py --check
	$(PYTHON) benches/gen_metered.py --check

signoff:
	signoff run $(ARRAY) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
