# every target builds from the sources in this tree; results go to build/

SIGNOFF ?= signoff
CONFIG := signoff/wake.toml
VENV := build/venv
# the layout scripts need the klayout module, which the machine's own python has and build/venv lacks
PYTHON_EXE ?= /opt/eda/bin/python3

# the post scripts that signoff runs find this python first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl model setup test layout picture flow signoff pulse crossings review-r1 review-r4 review-r8 review-p1 hold-sweep wake-samples crossings-wake datasheet model-defaults clean

all: setup rtl model layout

setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy pytest
	touch $@

rtl: build/wake_seq.vvp build/wake_seq_bench.so build/wake_seq_reset.vvp

build/wake_seq.vvp: rtl/wake_seq.sv tb/wake_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ tb/wake_seq_cosim.sv rtl/wake_seq.sv

# the sequencer and its scoreboard for d_cosim; vlnggen names its library after a .v file, so with
# only .sv sources it writes .so, which is renamed
SEQ_BENCH_SOURCES := tb/wake_seq_bench.sv tb/wake_seq_checker.sv rtl/wake_seq.sv
build/wake_seq_bench.so: $(SEQ_BENCH_SOURCES)
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cd build/vlnggen && ngspice -b vlnggen -- --top-module wake_seq_bench --build-jobs 2 \
	  $(addprefix ../../,$(SEQ_BENCH_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/vlnggen/.so || { cat build/vlnggen/vlnggen.log; exit 1; }
	mv build/vlnggen/.so $@

build/wake_seq_reset.vvp: tb/wake_seq_reset.sv rtl/wake_seq.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ tb/wake_seq_reset.sv rtl/wake_seq.sv

# the channel's Verilog-A model, loaded by ngspice as OSDI
model: build/model/wake_tia.osdi

build/model/wake_tia.osdi: model/wake_tia.va
	mkdir -p build/model
	openvaf $< -o $@

# the model's defaults from a model bench run at tt; the sequencer's bench runs the model at them
model-defaults: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/signoff/model-defaults
	$(VENV)/bin/python -m model.defaults build/signoff/model-defaults/spec/model/tt/command.log

test: setup
	$(VENV)/bin/python -m pytest -q tests

# the conveyor core, with cbuf and vbuf also written as cells of their own
layout: build/layout/vcii.gds

build/layout/vcii.gds: layout/vcii.py
	$(PYTHON_EXE) layout/vcii.py

build/layout/cbuf.gds build/layout/vbuf.gds: build/layout/vcii.gds

picture: doc/vcii.png

doc/vcii.png: build/layout/vcii.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py build/layout/vcii.gds vcii $@

# the sequencer through the stock OpenROAD flow, as the seq_flow bench runs it
flow: setup
	bash flow/run.sh build/flow

# the main job: the duty-cycled pulse through the whole channel at the typical corner
pulse: all
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

signoff: all
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  bash -c 'TIMEFORMAT="$$0: %R s wall, %U s user, %S s system"; time $(SIGNOFF) run "$$0"' $$config || status=1; \
	done; exit $$status

# each block's bench once at the crossings of the ranges, outside CI; misses are kept in the table
# cbuf_op probes devices by name, which only the schematic keeps, so it runs apart on the schematic
CROSSINGS := ss_cold_rc_low,ss_hot_rc_low,ff_hot_1v62_rc_low,ff_hot_1v62_rc_high,tt_cold_1v98
CROSSING_BENCHES := rgc_loop follower_loop vcm_loop tz_dc tz_ac z_swing wake supply pulse
crossings: all
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/signoff/crossings | tee build/signoff/crossings.log
	$(SIGNOFF) sim benches/crossings.toml cbuf_op --corner $(CROSSINGS) --schematic -j 4 \
	  --out build/signoff/crossings-schematic | tee -a build/signoff/crossings.log
	python3 doc/crossings_table.py build/signoff/crossings/spec/values.csv \
	  build/signoff/crossings-schematic/spec/values.csv > doc/crossings.rst

# the wake at the crossings of the ranges, at 20 and 25 uA, outside CI; misses are kept in the table
crossings-wake: all
	$(SIGNOFF) sim benches/crossings.toml wake --corner $(CROSSINGS) --samples 0 --at level=2e-5,2.5e-5 -j 4 \
	  --out build/signoff/crossings-wake | tee build/signoff/crossings-wake.log
	python3 doc/crossings_wake_table.py build/signoff/crossings-wake/spec > doc/crossings_wake.rst

# the datasheet's table and curves, from the run folder that make signoff leaves
RUN := build/signoff/wake/spec
datasheet: setup
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	$(VENV)/bin/python doc/results_table.py rst $(RUN)/values.csv > doc/results.rst
	$(VENV)/bin/python doc/curves.py $(RUN) doc

# the wake and the supply rejection over 10 fixed-seed samples at the slow corners, outside CI
wake-samples: all
	$(SIGNOFF) sim $(CONFIG) wake psrr --corner ss_cold,ss_hot --samples 10 -j 4 \
	  --out build/signoff/wake-samples | tee build/signoff/wake-samples.log
	python3 doc/samples_table.py build/signoff/wake-samples/spec > doc/results_samples.rst

# wake against the hold count at every corner, outside CI, for the datasheet
HOLD_COUNTS := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
hold-sweep: all
	$(SIGNOFF) sim $(CONFIG) wake --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at hold_count=$(HOLD_COUNTS) \
	  --at level=2e-5 --samples 0 -j 4 --out build/signoff/hold-sweep | tee build/signoff/hold-sweep.log
	python3 doc/hold_sweep_table.py build/signoff/hold-sweep/spec > doc/hold_sweep.rst

# design review R1: current buffer operating point at the slow corners, on the schematic, whose
# devices keep their names; the capacitance-only extraction leaves the operating point unchanged
review-r1: all
	$(SIGNOFF) sim $(CONFIG) cbuf_op --corner ss_cold,ss_hot --schematic

# design review R4: bandwidth with 1 pF more on X at the slow corners
review-r4: all
	$(SIGNOFF) sim $(CONFIG) tz_ac --corner ss_hot --at extra_x_cap=1e-12
	$(SIGNOFF) sim $(CONFIG) tz_ac --corner ss_cold --at extra_x_cap=1e-12

# design review R8: the enable request 5 ns before a clock edge (the bench default is 5 ns after)
review-r8: all
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --at treq=4.96e-7
	$(SIGNOFF) sim $(CONFIG) wake --corner ss_cold --at treq=4.96e-7

# design review P1: OUT - VCM against a signal on each block's supply pin alone (core, mid-rail
# driver, bias with ladder, logic) and on all four joined, at 12.5 uA on the schematic
review-p1: all
	$(SIGNOFF) sim $(CONFIG) psrr_paths --corner tt,ss_cold,ss_hot --schematic --samples 0 -j 2 \
	  --out build/signoff/review-p1
	python3 doc/paths_table.py build/signoff/review-p1/spec > doc/psrr_paths.rst

clean:
	rm -rf build
