PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES = tuning states pushing startup system noise digitizer varactor
TYPICAL = tt_1v20_27c

.PHONY: all rtl lint banks typical test test-measure signoff clean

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

test-measure:
	$(PYTHON) -m pytest -q tests

signoff: rtl banks
	signoff run signoff/dco.toml -j $(JOBS)

test: test-measure rtl lint banks signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
