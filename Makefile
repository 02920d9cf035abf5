# hagstone-sram
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists rtl build test function signoff check clean

all: build

netlists:
	$(PYTHON) tools/make_netlists.py
	git diff --exit-code -- cells/sram_row.spice cells/canary_row.spice cells/decoder.spice cells/sram_macro.spice

rtl: build/rtl/cal_bench.vvp

build/rtl/cal_bench.vvp: rtl/cal_ctrl.sv benches/cal_bench_top.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cal_bench_top -o $@ rtl/cal_ctrl.sv benches/cal_bench_top.sv

build: netlists rtl

test:
	$(PYTHON) -m pytest -q tests

function:
	signoff sim signoff/sram.toml function --corner $(CORNER)

signoff:
	status=0; \
	signoff run signoff/sram.toml || status=1; \
	signoff run signoff/row.toml || status=1; \
	exit $$status

check: build test signoff

clean:
	rm -rf build tests/cases/*.txt
