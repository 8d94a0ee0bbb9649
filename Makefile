PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES = system tuning pushing startup states amplitude_loop noise digitizer varactor cml ctrl
TYPICAL = tt_1v20_27c
CORNERS = tt_1v20_27c ss_1v08_85c ss_1v08_m40c ff_1v32_m40c

.PHONY: all rtl lint banks typical corners test test-measure signoff clean

all: typical

rtl: build/rtl/dco_ctrl.vvp

build/rtl/dco_ctrl.vvp: rtl/dco_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s dco_ctrl -o $@ $<

lint:
	verilator --lint-only -Wall rtl/dco_ctrl.sv

# the generated bank must match its generator
banks:
	$(PYTHON) cells/gen_banks.py --check

typical: rtl banks
	signoff sim signoff/dco.toml $(BENCHES) --corner $(TYPICAL) --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# each bench at each corner on its own, one core a run, with its CPU time (build/corners/*.time);
# make corners VIEW=schematic runs the core's schematic in place of its extraction, into build/corners_schematic
VIEW ?= extracted
CORNERS_OUT = $(if $(filter schematic,$(VIEW)),build/corners_schematic,build/corners)
VIEW_FLAG = $(if $(filter schematic,$(VIEW)),--schematic,)

corners: rtl banks $(if $(filter schematic,$(VIEW)),,extract)
	mkdir -p $(CORNERS_OUT)
	for bench in $(BENCHES); do for corner in $(CORNERS); do echo $$bench $$corner; done; done | \
	xargs -P $(JOBS) -n 2 sh -c '/usr/bin/time -f "%e s wall %U s user" -o $(CORNERS_OUT)/$$0-$$1.time \
	    signoff sim signoff/dco.toml $$0 --corner $$1 --samples 0 -j 1 $(VIEW_FLAG) --out $(CORNERS_OUT)/$$0-$$1 \
	    > $(CORNERS_OUT)/$$0-$$1.log 2>&1 || echo "$$0 at $$1 did not run: $(CORNERS_OUT)/$$0-$$1.log"'
	@cat $(CORNERS_OUT)/*.log | grep -E '^row ' | sort

test-measure:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the limits and shared cell files are only included
CONFIGS = $(filter-out %.limits.toml %.cells.toml signoff/scratch_%,$(wildcard signoff/*.toml))

# the configurations run side by side, each printed whole once it ends
signoff: rtl banks extract
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j $(JOBS) > build/logs/signoff_$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	    wait $${run%%:*} || status=1; cat build/logs/signoff_$${run#*:}.log; \
	done; \
	exit $$status

test: test-measure rtl lint banks signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# results table of the locked rows from make corners and the mismatch run of tuning
results:
	$(PYTHON) benches/results_table.py

# the drawn core into build/layout, and its picture in doc/
.PHONY: draw layout layout-png extract
PDK_ROOT ?= /opt/pdk

draw:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dco_core.py

layout: draw
	$(PYTHON) layout/check_rules.py build/layout/dco_core.gds --cell dco_core --report build/layout/dco_core_rules.txt

# signoff's extraction of the core, then each transistor's fingers merged into one device
extract: layout
	signoff extract layout/extract.toml dco_core
	mkdir -p build/merge
	$(PYTHON) layout/merge_fingers.py build/extracted/dco_core.spice --out build/merge/dco_core.spice

layout-png: layout
	$(PYTHON) layout/plot_core.py

# design runs outside CI, with generated configurations in build/
.PHONY: results pushing-split power-split crossings
SPLIT_CORNERS = tt_1v20_27c,ff_1v32_m40c
CROSSING_BENCHES = digitizer,varactor,cml,ctrl,startup,amplitude_loop

# pushing with one supply group stepped at a time
pushing-split: banks
	$(PYTHON) benches/split_supplies.py --corners $(SPLIT_CORNERS) --jobs $(JOBS)

# each block's power in the states bench; NETLIST=extracted takes the core from build/merge/dco_core.spice
NETLIST ?= schematic
power-split: banks
	$(PYTHON) benches/power_split.py --netlist $(NETLIST) --corners $(SPLIT_CORNERS) --jobs $(JOBS)

# each block's shortest bench at the corner crossings
crossings: rtl banks
	$(PYTHON) benches/crossings.py --benches $(CROSSING_BENCHES) --jobs $(JOBS)

clean:
	rm -rf build
