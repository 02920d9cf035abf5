# hagstone-sram
PYTHON ?= python3
CORNER ?= tt

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout

.PHONY: all netlists rtl layout picture plots build test function signoff check crossings vref clean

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

# Datasheet plots from the waveforms of a sign-off run, or of signoff sim runs
# given as PLOTS="--calibration build/signoff/sram.sim.calibration/spec ..."
plots:
	$(PYTHON) doc/plots.py $(PLOTS)

build: netlists rtl layout

test: rtl
	$(PYTHON) -m pytest -q tests

function:
	signoff sim signoff/sram.toml function --corner $(CORNER)

# The controller through the kit's OpenROAD flow, in build/controller_flow
.PHONY: controller_flow
controller_flow:
	$(PYTHON) flow/controller_flow.py

# Six runs at a time, since a whole-macro deck holds about 3 GB
signoff:
	status=0; \
	signoff run signoff/sram.toml -j 6 || status=1; \
	signoff run signoff/row.toml -j 6 || status=1; \
	exit $$status

check: build test signoff

# Outside CI: the shortest benches at the crossings of the specification's
# ranges, and hold_margin with VREF at both ends of its tolerance
crossings: build
	mkdir -p build/crossings
	status=0; \
	signoff run crossings/crossings.toml -j 4 > build/crossings/run.log 2>&1 || status=$$?; \
	cat build/crossings/run.log; exit $$status

vref: build
	mkdir -p build/crossings
	rm -f build/crossings/vref.log
	status=0; \
	for corner in tt ss ff sf fs; do \
	  signoff sim signoff/sram.toml hold_margin --corner $$corner --samples 0 --at vref=1.17,1.23 \
	    >> build/crossings/vref.log 2>&1 || status=1; \
	done; \
	grep -v '^Warning' build/crossings/vref.log; exit $$status

# Outside CI: the model bench at every corner, then the model's long
# records (leakage at every code, lock against the canary gap, the search)
# written to doc/model_records.rst
.PHONY: model_records
model_records: build
	rm -rf build/model_records; mkdir -p build/model_records; \
	status=0; \
	for corner in tt ss ff sf fs; do \
	  signoff sim signoff/sram.toml model --corner $$corner || status=1; \
	  cp -r build/signoff/sram.sim.model/spec/model/$$corner build/model_records/ || status=1; \
	done; \
	$(PYTHON) tools/model_records.py build/model_records || status=1; \
	exit $$status

clean:
	rm -rf build tests/cases/*.txt

# Controller RTL in Icarus: self-checking bench and reset test
.PHONY: controller
controller:
	signoff sim signoff/sram.toml controller
