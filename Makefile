PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ACCEL_G ?= -1.5

.PHONY: all deps build unit signoff test loop clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

build: build/mems_sensor.osdi build/sequencer.so build/sequencer_cells.sp

build/mems_sensor.osdi: benches/mems_sensor.va
	@mkdir -p build
	openvaf $< -o $@

# the loop's cosimulation model, by Verilator through ngspice's own script, which wants a .v name
build/sequencer.so: rtl/sequencer.sv
	@mkdir -p build/verilator
	cp $< build/verilator/sequencer.v
	cd build/verilator && ngspice vlnggen sequencer.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	cp build/verilator/sequencer.so $@

build/sequencer_gates.v: rtl/sequencer.sv rtl/synth.ys
	@mkdir -p build
	TMPDIR=/tmp yosys -q -s rtl/synth.ys

build/sequencer_cells.sp: build/sequencer_gates.v rtl/gates2spice.py
	$(PYTHON) rtl/gates2spice.py $< $@

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: deps build unit signoff

# the main job runs longer than the loop bench's limit in the sign-off run
loop: deps build
	sed '/^name = "loop"/,/^minutes/ s/^minutes = .*/minutes = 180/' signoff/dilate_loop.toml > build/loop.toml
	signoff sim build/loop.toml loop --corner tt --samples 0 --at accel_g=$(ACCEL_G) --out build/loop
	@cp build/loop/spec/loop/tt*/loop.png build/loop.png && echo "plot: build/loop.png"

clean:
	rm -rf build
