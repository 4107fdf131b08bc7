# HERD build

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_BENCHES = loop cmstep step powerup release_low system
CROSSING_CORES = 3

.PHONY: all deps build sweeps sizing cosim system logic plots crossings layout rules layout-png test check signoff clean

all: deps build system

deps:
	bash .ci/install.sh

build: sizing cosim

# sg13_lv sweeps for the sizing table
sweeps: build/sweeps/.done

build/sweeps/.done: sizing/sweep.sp sizing/.spiceinit
	mkdir -p build/sweeps
	cp sizing/.spiceinit .spiceinit
	ngspice -b sizing/sweep.sp > build/sweeps/sweep.log 2>&1 || (cat build/sweeps/sweep.log; rm -f .spiceinit; exit 1)
	rm -f .spiceinit
	grep -q "swept L = 8u" build/sweeps/sweep.log
	touch $@

sizing: build/sweeps/.done
	$(PYTHON) sizing/gmid.py --sweeps build/sweeps --devices sizing/devices.csv --out doc/sizing.rst

# Verilator library of the trim SAR for d_cosim
cosim:
	bash logic/build.sh

# OTA core layout from its netlists
OTA_CIRCUITS := $(addprefix circuits/,herd_ota.sp herd_stage1.sp herd_stage2.sp herd_cmfb.sp)

layout: build/layout/herd_ota.gds

build/layout/herd_ota.gds: layout/herd_ota.py $(OTA_CIRCUITS)
	$(LAYOUT_PYTHON) layout/herd_ota.py --circuits circuits --gds $@

# own measurement of LU.b and the wide-metal spacing
rules: build/layout/herd_ota.gds
	$(LAYOUT_PYTHON) layout/check_rules.py $<

# picture of the layout for the documents
layout-png: build/layout/herd_ota.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/herd_ota_layout.png

# whole-IP system bench at the typical corner
system: cosim
	$(SIGNOFF) sim signoff/herd.toml system --corner tt

# self-checking trim search bench around the model, and the reset test, in Icarus
logic:
	$(SIGNOFF) sim signoff/herd.toml logic

# datasheet curves from the step and loop benches at tt
# A missed row (a0 is on the pending list) ends signoff sim with an error, so only a missing
# data file stops the plots.
plots:
	$(SIGNOFF) sim signoff/herd.toml step --corner tt --samples 0 || test -s build/signoff/herd.sim.step/spec/step/tt/step_response.dat
	$(SIGNOFF) sim signoff/herd.toml loop --corner tt --samples 0 || test -s build/signoff/herd.sim.loop/spec/loop/tt/loop_gain.dat
	$(PYTHON) doc/plot_curves.py

# shortest benches at the corner crossings, outside CI, three runs at a time
crossings: cosim layout
	$(PYTHON) doc/crossings.py --signoff $(SIGNOFF) --cores $(CROSSING_CORES) --out doc/crossings.rst $(CROSSING_BENCHES)

test:
	$(PYTHON) -m pytest -v tests

check: deps test

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

clean:
	rm -rf build
