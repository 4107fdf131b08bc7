# HERD build

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_BENCHES = loop cmstep step powerup release_low overdrive system
CROSSING_CORES = 3

.PHONY: all deps build sweeps sizing x1 cosim system logic model model-defaults linearity plots area crossings layout rules layout-png flow test check signoff clean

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

# first-stage output conductance, device by device
x1:
	bash sizing/x1.sh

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

# trim SAR through the OpenROAD flow in a folder outside the project, and its picture
FLOW_WORK ?= /tmp/herd_flow

flow:
	bash flow/run.sh $(FLOW_WORK)
	$(LAYOUT_PYTHON) layout/plot_layout.py $(FLOW_WORK)/results/ihp-sg13g2/herd_trim_sar/base/6_final.gds doc/herd_trim_sar_layout.png --width 560

# whole-IP system bench at the typical corner
system: cosim
	$(SIGNOFF) sim signoff/herd.toml system --corner tt

# self-checking trim search bench around the model, and the reset test, in Icarus
logic:
	$(SIGNOFF) sim signoff/herd.toml logic

# model fitted from the block simulations at tt, against the transistors
model: layout
	$(SIGNOFF) sim signoff/herd.toml model --corner tt

# long linearity records on the model fitted at tt, recorded in doc/ whether they pass or not
MODEL_RUN = build/signoff/herd.sim.model/spec/model/tt

linearity: model
	$(PYTHON) model/linearity.py --params $(MODEL_RUN)/herd_params.vh --out doc/linearity.rst \
	  --run "the run of make linearity on commit $$(git rev-parse --short HEAD)"

# committed model parameters for the logic bench, from the model bench's fit at tt
model-defaults: model
	grep -q "herd_ota, extracted by Magic" $(MODEL_RUN)/cells.spice || \
	  { echo "model-defaults: herd_ota is not extracted in $(MODEL_RUN)" >&2; exit 1; }
	$(PYTHON) model/defaults.py --params $(MODEL_RUN)/herd_params.vh --out model/herd_params_tt.vh \
	  --run "the signoff sim of the model bench at tt, OTA core extracted, on commit $$(git describe --always --dirty)"

# datasheet curves from the benches at tt
# A missed row (a0 is on the pending list) ends signoff sim with an error, so only a missing
# data file stops the plots.
PLOT_CORES ?= 4

plots: cosim layout
	$(SIGNOFF) sim signoff/herd.toml step --corner tt --samples 0 || test -s build/signoff/herd.sim.step/spec/step/tt/step_response.dat
	$(SIGNOFF) sim signoff/herd.toml loop --corner tt --samples 0 || test -s build/signoff/herd.sim.loop/spec/loop/tt/loop_gain.dat
	$(SIGNOFF) sim signoff/herd.toml thd --corner tt --samples 0
	$(SIGNOFF) sim signoff/herd.toml system --corner tt --samples 20 -j $(PLOT_CORES)
	$(SIGNOFF) sim signoff/herd.toml model --corner tt
	$(PYTHON) doc/plot_curves.py

# area of the drawn core and the estimate for the rest
area: build/layout/herd_ota.gds
	$(LAYOUT_PYTHON) doc/area.py --gds $<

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
