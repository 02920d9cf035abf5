# hagstone-sram
PYTHON ?= python3
CORNER ?= tt

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout

.PHONY: all netlists rtl layout picture build test function signoff check clean

all: build

netlists:
	$(PYTHON) tools/make_netlists.py
	git diff --exit-code -- cells/sram_row.spice cells/canary_row.spice cells/decoder.spice cells/sram_macro.spice

rtl: build/rtl/cal_bench.vvp

build/rtl/cal_bench.vvp: rtl/cal_ctrl.sv benches/cal_bench_top.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cal_bench_top -o $@ rtl/cal_ctrl.sv benches/cal_bench_top.sv

layout: build/gds/sram_row.gds

build/gds/sram_row.gds: layout/sram_row.tcl layout/placement.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sram_row.tcl </dev/null
	test -s $@

picture: doc/sram_row.png

doc/sram_row.png: build/gds/sram_row.gds doc/draw_layout.py
	$(KLAYOUT) -zz -r doc/draw_layout.py -rd gds=build/gds/sram_row.gds -rd png=$@

build: netlists rtl layout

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
