# swelta build and verification

# Every target runs its Python from build/venv, which the first target that needs it makes.
VENV := build/venv
ifndef VENV_PYTHON
VENV_PYTHON := $(shell command -v python3)
endif
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PYTHON ?= python3
CONFIG := signoff/swelta.toml
CORNER ?= tt
BENCH ?= channel
RTL := rtl/control.sv rtl/control_cosim.sv

GDS_PYTHON ?= $(VENV)/bin/python

.PHONY: all venv rtl gmid channel bench test unit signoff cases crossings logic-bench flow clean layout layout-png mismatch-corners startup-late

all: rtl

venv: $(VENV)/ready

$(VENV)/ready:
	$(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk
	touch $@

rtl: build/rtl/control.vvp

build/rtl/control.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/control_cosim.sv rtl/control.sv

gmid:
	$(PYTHON) scripts/gmid.py

channel: rtl layout
	signoff sim $(CONFIG) channel --corner tt

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: venv rtl
	$(PYTHON) -m pytest -q tests

# The main configuration simulates the extracted DAC, so the GDS comes first.
signoff: rtl layout
	status=0; for config in $(CONFIG) signoff/dac.toml signoff/ota_crossings.toml; do signoff run $$config || status=1; done; exit $$status

test: layout unit signoff

cases: rtl layout
	$(PYTHON) benches/cases.py

# outside CI: the shortest bench of each block at the crossings of the ranges
crossings: rtl layout
	status=0; $(PYTHON) scripts/crossings.py > build/crossings.log || status=$$?; cat build/crossings.log; exit $$status

logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/control_tb.vvp tb/control_tb.sv rtl/control.sv
	vvp -n build/logic/control_tb.vvp

flow: venv
	$(PYTHON) flow/run.py

# always redrawn: it takes a second, and a patched copy must never keep an old GDS
layout: venv
	$(GDS_PYTHON) layout/dac.py --out build/gds/dac.gds

layout-png: layout
	$(PYTHON_EXE) layout/dac_png.py --gds build/gds/dac.gds --out doc/dac_layout.png

clean:
	rm -rf build

# outside CI: the mismatch bench's 30 samples at the two outer corners, DAC extracted
mismatch-corners: rtl layout
	mkdir -p build
	signoff sim $(CONFIG) mismatch --corner ss_cold,ff_hot --out build/signoff/mismatch_corners | tee build/mismatch_corners.log

# outside CI: the start-up bench with its late-bias run at every corner, DAC extracted, for the
# reset time after IBIAS that the datasheet gives
startup-late: rtl layout
	mkdir -p build
	signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --at late=1 --out build/signoff/startup_late | tee build/startup_late.log

# model records outside CI: block runs and the cycle at each corner, kept apart because
# every signoff sim empties its run folder
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUNS := build/signoff/swelta.sim.model_cycle/spec/model_cycle
MODEL_RECORDS := build/model_records

.PHONY: model model-cycle model-parameters model-linearity model-noise model-calibration model-records model-png

model: rtl layout
	signoff sim $(CONFIG) model --corner tt

model-cycle: rtl layout
	signoff sim $(CONFIG) model_cycle --corner $(CORNER)

model-parameters: rtl layout
	status=0; for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model_cycle --corner $$corner || status=1; \
	  mkdir -p $(MODEL_RECORDS)/$$corner; \
	  cp $(MODEL_RUNS)/$$corner/model_parameters.json $(MODEL_RUNS)/$$corner/model_cycle.csv $(MODEL_RECORDS)/$$corner/ || status=1; \
	done; exit $$status

model-linearity model-noise model-calibration: model-parameters
	$(PYTHON) scripts/model_records.py $(MODEL_RECORDS) --only $(subst model-,,$@)

model-records: model-parameters
	$(PYTHON) scripts/model_records.py $(MODEL_RECORDS)

# the datasheet's cycle picture from the tt cycle table (matplotlib in build/venv)
model-png:
	$(GDS_PYTHON) scripts/model_cycle_png.py $(MODEL_RECORDS)/tt/model_cycle.csv --out doc/model_cycle.png

# datasheet plots from the run folder of a sign-off (matplotlib in build/venv)
RUN ?= build/signoff/swelta/spec
LABEL ?= $(RUN)

.PHONY: plots

plots:
	$(GDS_PYTHON) scripts/plot_channel.py $(RUN)/channel/$(CORNER)/waveform_rising.txt --run "$(LABEL), $(CORNER)"
	$(GDS_PYTHON) scripts/plot_noise.py $(RUN)/noise/$(CORNER) --run "$(LABEL), $(CORNER)"
	$(GDS_PYTHON) scripts/plot_dnl.py $(wildcard $(RUN)/dnl/*/dnl_transfer.txt) --run "$(LABEL)"
	$(GDS_PYTHON) scripts/plot_loop_gain.py $(RUN)/ota_loop/$(CORNER)/loop_gain.txt --run "$(LABEL), $(CORNER)"
