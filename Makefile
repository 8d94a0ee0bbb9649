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

# each bench at each corner on its own, one core a run, with its CPU time (build/corners/*.time)
corners: rtl banks
	mkdir -p build/corners
	for bench in $(BENCHES); do for corner in $(CORNERS); do echo $$bench $$corner; done; done | \
	xargs -P $(JOBS) -n 2 sh -c '/usr/bin/time -f "%e s wall %U s user" -o build/corners/$$0-$$1.time \
	    signoff sim signoff/dco.toml $$0 --corner $$1 --samples 0 -j 1 --out build/corners/$$0-$$1 \
	    > build/corners/$$0-$$1.log 2>&1 || echo "$$0 at $$1 did not run: build/corners/$$0-$$1.log"'
	@cat build/corners/*.log | grep -E '^row ' | sort

test-measure:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the limits files are only included
CONFIGS = $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

signoff: rtl banks
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

test: test-measure rtl lint banks signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# results table of the locked rows from make corners and the mismatch run of tuning
results:
	$(PYTHON) benches/results_table.py

# the drawn core into build/layout, and its picture in doc/
.PHONY: layout layout-png
PDK_ROOT ?= /opt/pdk

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dco_core.py
	$(PYTHON) layout/check_rules.py build/layout/dco_core.gds --cell dco_core --report build/layout/dco_core_rules.txt

layout-png: layout
	$(PYTHON) layout/plot_core.py

# design runs outside CI, with generated configurations in build/
.PHONY: results pushing-split crossings
SPLIT_CORNERS = tt_1v20_27c,ff_1v32_m40c
CROSSING_BENCHES = digitizer,varactor,cml,ctrl,startup,amplitude_loop

# pushing with one supply group stepped at a time
pushing-split: banks
	$(PYTHON) benches/split_supplies.py --corners $(SPLIT_CORNERS) --jobs $(JOBS)

# each block's shortest bench at the corner crossings
crossings: rtl banks
	$(PYTHON) benches/crossings.py --benches $(CROSSING_BENCHES) --jobs $(JOBS)

clean:
	rm -rf build
