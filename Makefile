PYTHON ?= python3
CONFIG := signoff/channel.toml
CORNER ?= tt
BENCH ?= channel

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel rtl bench tables sizing plots unit signoff pending test clean crossings layout rules extract layout-plot doubled-wait flow model-curves

all: channel

channel: rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := slow_cold_high,fast_hot_low,ss_bcs,ff_wcs
crossings: rtl layout
	signoff sim bench/crossings.toml channel loop shaper_loop startup comparator baseline_shift followers --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

tables:
	$(PYTHON) model/gmid_table.py --device nmos
	$(PYTHON) model/gmid_table.py --device pmos
	$(PYTHON) model/delay_table.py

sizing:
	$(PYTHON) model/input_sizing.py

# needs doc/requirements.txt and a finished signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/channel/spec

unit: rtl
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and a failing one fails the target after the others
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

flow:
	flow/run.sh build/flow

# outside CI: the noise model's ENC against detector capacitance and code against comparator offset
model-curves: rtl layout
	signoff sim bench/model_curves.toml model_curves --corner tt,slow,fast --samples 0 -j 3 --out build/model_curves

layout: build/layout/preamp_core.gds

build/layout/preamp_core.gds: layout/preamp_core.py
	$(PYTHON) layout/preamp_core.py $@

rules: layout
	$(PYTHON) layout/rules.py build/layout/preamp_core.gds preamp_core

extract: layout
	signoff extract signoff/preamp_core.toml preamp_core

# needs doc/requirements.txt
layout-plot: layout
	$(PYTHON) doc/layout_plot.py build/layout/preamp_core.gds doc/preamp_core.png

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit pending signoff

# outside CI: calibration with the controller's waits as built and doubled, at each corner
doubled-wait:
	signoff sim bench/doubled_wait.toml doubled_wait --corner tt,slow,fast --samples 0 -j 2 --out build/doubled_wait

clean:
	rm -rf build
