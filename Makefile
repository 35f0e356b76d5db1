# every target builds from the sources in this tree; results go to build/

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/wake.toml

.PHONY: all rtl test signoff pulse review-r1 review-r4 review-r8 crossings clean

all: rtl

rtl: build/wake_seq.vvp

build/wake_seq.vvp: rtl/wake_seq.sv tb/wake_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ tb/wake_seq_cosim.sv rtl/wake_seq.sv

test:
	$(PYTHON) -m pytest -q tests

# the main job: the duty-cycled pulse through the whole channel at the typical corner
pulse: all
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

signoff: all
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config; \
	done

# design review R1: current buffer operating point at the slow corners
review-r1: all
	$(SIGNOFF) sim $(CONFIG) cbuf_op --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) cbuf_op --corner ss_hot

# design review R4: bandwidth with 1 pF more on X at the slow corners
review-r4: all
	$(SIGNOFF) sim $(CONFIG) tz_ac --corner ss_hot --at extra_x_cap=1e-12
	$(SIGNOFF) sim $(CONFIG) tz_ac --corner ss_cold --at extra_x_cap=1e-12

# design review R8: the enable request 5 ns before a clock edge (the bench default is 5 ns after)
review-r8: all
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --at treq=4.96e-7
	$(SIGNOFF) sim $(CONFIG) wake --corner ss_cold --at treq=4.96e-7

clean:
	rm -rf build
