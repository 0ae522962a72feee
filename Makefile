PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ACCEL_G ?= -1.5
# runs at once for `signoff run`: two over the cores, so the eight loop runs and the power bench
# share the machine in one round
JOBS ?= $(shell echo $$(( $$(nproc) + 2 )))

.PHONY: all deps build unit signoff test loop crossed flow model trim clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

build: build/mems_sensor.osdi build/sequencer.so build/sequencer_cells.sp

build/mems_sensor.osdi: benches/mems_sensor.va
	@mkdir -p build
	openvaf $< -o $@

# the loop's cosimulation model, by Verilator through ngspice's own script, which wants .v names;
# the wrapper splits the output vector into ports that the shim can read
build/sequencer.so: rtl/sequencer.sv rtl/pins.py benches/cosim_wrapper.py
	@rm -rf build/verilator && mkdir -p build/verilator
	cp rtl/sequencer.sv build/verilator/sequencer.v
	$(PYTHON) benches/cosim_wrapper.py build/verilator/sequencer_cosim.v
	cd build/verilator && ngspice vlnggen -- --top-module sequencer_cosim sequencer_cosim.v sequencer.v \
	  > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	cp build/verilator/sequencer_cosim_obj_dir/inputs.h build/sequencer_inputs.h
	cp build/verilator/sequencer_cosim_obj_dir/outputs.h build/sequencer_outputs.h
	cp build/verilator/sequencer_cosim.so $@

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
	  signoff run $(if $(JOBS),-j $(JOBS)) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: deps build unit signoff

# the main job runs longer than the loop bench's limit in the sign-off run
loop: deps build
	sed '/^name = "loop"/,/^minutes/ s/^minutes = .*/minutes = 180/' signoff/dilate_loop.toml > build/loop.toml
	signoff sim build/loop.toml loop --corner tt --samples 0 --at accel_g=$(ACCEL_G) --out build/loop
	@cp build/loop/spec/loop/tt*/loop.png build/loop.png && echo "plot: build/loop.png"

# the loop model at nominal settings: densities over -2 to +2 g, noise at 0 g and run times
model: deps
	$(PYTHON) model/run.py --out build/model_runs

# the trim of the 5 by 5 spread on the loop model, held codes checked at the three rails
trim: deps
	$(PYTHON) -m trim spread --out build/trim

# each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.rst
crossed: deps build
	$(PYTHON) benches/crossed.py

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/flow.py

clean:
	rm -rf build
