# welkin-regfile

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
# One sign-off slot a core, and no more than the memory holds at 4 GB a slot.
# A whole-circuit run peaks at 3.4 GB and the read-path benches at about 1.5 GB.
JOBS ?= $(shell cores=$$(nproc); gigabytes=$$(awk '/MemTotal/ {print int($$2 / 4194304)}' /proc/meminfo); \
	[ $$gigabytes -lt $$cores ] && cores=$$gigabytes; [ $$cores -lt 1 ] && cores=1; echo $$cores)
PYTHON ?= python3
HIGH_PS ?= 4500
TRIM ?= 3
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG = signoff/regfile.toml
ARRAY = signoff/rf_array.toml
SENSE = signoff/rf_sense.toml
GDS = build/layout/rf_array.gds

.PHONY: sim power timing model trimscan decision drawn_sense layout extract bist test pytest generated signoff pending clean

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
	mkdir -p build/timing
	$(PYTHON) benches/gen_pattern.py --clock-high-ps $(HIGH_PS) --dir build/timing
	signoff sim $(CONFIG) rw_high --corner ss --at temp=-40,85 --at trim0=1 --at trim1=1 --at trim2=1 \
		-j $(JOBS) --out build/timing/code7
	signoff sim $(CONFIG) rw_high --corner ss --at temp=-40,85 -j $(JOBS) --out build/timing/code4

# Production test mode: the BIST RTL in d_cosim runs March C- on the whole
# register file with the extracted array, at trim code TRIM. The two data
# backgrounds run side by side as two halves. The clock gate's model gets
# 100 ps of delay, so that the gated registers are clocked after the ungated
# ones as in the routed block.
BIST_SOURCES = $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v rtl/rf_bist.sv tb/bist_cosim.sv
bist: layout
	mkdir -p build/bist
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s bist_cosim -o build/bist/bist_first.vvp $(BIST_SOURCES)
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s bist_cosim -Pbist_cosim.SECOND_HALF=1 \
		-o build/bist/bist_second.vvp $(BIST_SOURCES)
	signoff sim $(CONFIG) bist_first bist_second --corner $(CORNER) --at trim0=$$(( $(TRIM) % 2 )) \
		--at trim1=$$(( $(TRIM) / 2 % 2 )) --at trim2=$$(( $(TRIM) / 4 % 2 )) -j 2 --out build/bist/trim$(TRIM)
	$(PYTHON) tb/bist_result.py build/bist/trim$(TRIM)/spec

# The read-margin model at the five corners: the swing against the column's
# transient, margins and read errors against trim code, the 256-bit scan, and
# the offset beside the offset row's
model: layout
	signoff sim $(CONFIG) model margin --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/model
	$(PYTHON) -m regfile.model.report build/model/spec/margin/*/fits.json
	$(PYTHON) -m regfile.model.agreement build/model/spec/margin build/signoff/regfile/spec/values.csv

# The trim scan at 1.62 V and CORNER: the model's tables and the code to program
trimscan: layout
	signoff sim $(CONFIG) margin --corner $(CORNER) --at vdd=1.62 --out build/trimscan/$(CORNER)
	$(PYTHON) -m regfile.model.report build/trimscan/$(CORNER)/spec/margin/*/fits.json
	@grep -h "trim_code =" build/trimscan/$(CORNER)/spec/margin/*/command.log

# The VREF shift at which each read of the critical column flips, at code 4
decision: layout
	signoff sim $(CONFIG) decision --corner tt,ss -j $(JOBS) --out build/decision
	@grep -h "decision_" build/decision/spec/decision/*/command.log

# Benches on the drawn sense column: BENCHES at CORNERS through a
# configuration that adds the column's layout key to the register file's.
# CI keeps the schematic column (pending row sense_layout_power).
BENCHES ?= sense rw_short
CORNERS ?= tt,ss,ff,sf,fs
DRAWN = build/drawn_sense.toml
drawn_sense: layout
	printf '%s\n' 'include = "signoff/regfile.toml"' '[[cell]]' 'name = "rf_sense"' \
		'layout = "build/layout/rf_sense.gds"' 'parasitics = "c"' > $(DRAWN)
	signoff sim $(DRAWN) $(BENCHES) --corner $(CORNERS) -j $(JOBS) --out build/drawn_sense

# The array and the sense column drawn, written to build/layout
layout:
	$(PYTHON) layout/rf_array.py
	$(PYTHON) layout/rf_sense.py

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
	signoff run $(SENSE) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
